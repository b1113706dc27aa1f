* DAMFI bias and extension current start-up with the whole tail line

.param tramp=1u

* SUPPLY
vsupply vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vbiasmeter vdd vddbias 0
vextmeter vdd vddext 0

* POWER-DOWN, HELD LOW
vpd pd 0 0

* BIAS AND TAIL LINE
* Every tail drain is held at 0.3 V; the first, middle and last have their own meters.
xbias vtail pd vddbias 0 damfi_bias
cwire vtail 0 1p
.include tailload.spice
xtails vtail dfirst dmiddle dlast drest 0 damfi_tailload
vfirst dfirst 0 0.3
vmiddle dmiddle 0 0.3
vlast dlast 0 0.3
vrest drest 0 0.3

* REFERENCES
vrefnsource refnsource 0 0.6
rrefn refnsource vrefn 100
vrefpsource refpsource 0 1.4
rrefp refpsource vrefp 100

* EXTENSION CURRENT AND DUMMY STRING
xext vrefn iout pd vddext 0 damfi_extref
vextout iout ext 0
xext1 ext ext1 0 sky130_fd_pr__res_high_po w=1 l=12
xext2 ext1 ext2 0 sky130_fd_pr__res_high_po w=1 l=12
xext3 ext2 ext3 0 sky130_fd_pr__res_high_po w=1 l=12
xext4 ext3 ext4 0 sky130_fd_pr__res_high_po w=1 l=12
xext5 ext4 ext5 0 sky130_fd_pr__res_high_po w=1 l=12
xext6 ext5 ext6 0 sky130_fd_pr__res_high_po w=1 l=12
xext7 ext6 ext7 0 sky130_fd_pr__res_high_po w=1 l=12
xext8 ext7 vrefp 0 sky130_fd_pr__res_high_po w=1 l=12

* LADDER CURRENT CHECK
* One unit at VREFN/48 gives the ladder current VREFN/(48 R_unit) without a 48-unit string.
vcheck check 0 {0.6/48}
xcheck check 0 0 sky130_fd_pr__res_high_po w=1 l=12

* LIVE STATE
* The operating point starts from the running state, so a circuit that never starts still has a reference.
.nodeset v(vtail)=0.57 v(xbias.ngate)=0.52 v(xbias.pgate)={vdd-0.7} v(xbias.kick)=0
.nodeset v(xext.top)=1.2 v(xext.bottom)=0.62 v(xext.sense)=0.36 v(xext.cascbias)=0.72 v(xext.cbfoot)=0.36
.nodeset v(xext.refgate)={vdd-0.6} v(xext.feedgate)={vdd-0.6} v(xext.lvlgate)=1.0 v(xext.kick)=0

* ZERO STATE
* With uic, ngspice starts the transients from the nodesets above, a state that is half running
* before VDD has risen. Every node that has a nodeset starts from 0 V instead.
.ic v(vtail)=0 v(xbias.ngate)=0 v(xbias.pgate)=0 v(xbias.kick)=0
.ic v(xext.top)=0 v(xext.bottom)=0 v(xext.sense)=0 v(xext.cascbias)=0 v(xext.cbfoot)=0
.ic v(xext.refgate)=0 v(xext.feedgate)=0 v(xext.lvlgate)=0 v(xext.kick)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

op
let vsupply = v(vdd)
let itail_first = -i(vfirst)
let itail_middle = -i(vmiddle)
let itail_last = -i(vlast)
let iext = i(vextout)
let ibias = i(vbiasmeter)
let icheck = -i(vcheck)
wrdata startup_live.txt vsupply itail_first itail_middle itail_last iext ibias icheck

* RAMPS FROM ZERO
tran 20n 60u 0 50n uic
let vsupply = v(vdd)
let itail_first = -i(vfirst)
let itail_middle = -i(vmiddle)
let itail_last = -i(vlast)
let iext = i(vextout)
let ibias = i(vbiasmeter)
let icheck = -i(vcheck)
wrdata startup_ramp_1us.txt vsupply itail_first itail_middle itail_last iext ibias icheck

alterparam tramp=100u
reset
tran 20n 160u 0 50n uic
let vsupply = v(vdd)
let itail_first = -i(vfirst)
let itail_middle = -i(vmiddle)
let itail_last = -i(vlast)
let iext = i(vextout)
let ibias = i(vbiasmeter)
let icheck = -i(vcheck)
wrdata startup_ramp_100us.txt vsupply itail_first itail_middle itail_last iext ibias icheck
.endc

.end
