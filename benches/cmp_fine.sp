* damfi_cmp_fine: offset, kickback, energy and decision time on a ring load

* SUPPLY
vsupply vdd 0 {vdd}
vcm cm 0 {vdd-0.4}

* FOLDER OUTPUTS
* vdp and vdn set the static difference, vtogp and vtogn flip it between decisions.
vdp fp cm dc 0
vdn cm fn dc 0
vtogp fpt fp pulse(-0.25m 0.25m 250n 1n 1n 499n 1000n)
vtogn fn fnt pulse(-0.25m 0.25m 250n 1n 1n 499n 1000n)

* RING SECTION AROUND EACH INPUT
* rp1 and rn1 are ring nodes m and m+8, rp2 and rn2 the neighbouring pair m+1 and m+9.
xsp0 fpt rp0 0 sky130_fd_pr__res_high_po w=1 l=92
xsp1 fpt rp1 0 sky130_fd_pr__res_high_po w=1 l=92
xsp2 fpt rp2 0 sky130_fd_pr__res_high_po w=1 l=92
xgp0 rp0 rp1 0 sky130_fd_pr__res_high_po w=1 l=123
xgp1 rp1 rp2 0 sky130_fd_pr__res_high_po w=1 l=123
xcp0 rp0 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12.5
xcp1 rp1 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12.5
xcp2 rp2 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12.5

xsn0 fnt rn0 0 sky130_fd_pr__res_high_po w=1 l=92
xsn1 fnt rn1 0 sky130_fd_pr__res_high_po w=1 l=92
xsn2 fnt rn2 0 sky130_fd_pr__res_high_po w=1 l=92
xgn0 rn0 rn1 0 sky130_fd_pr__res_high_po w=1 l=123
xgn1 rn1 rn2 0 sky130_fd_pr__res_high_po w=1 l=123
xcn0 rn0 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12.5
xcn1 rn1 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12.5
xcn2 rn2 0 sky130_fd_pr__cap_mim_m3_1 w=12 l=12.5

* STROBE
vstb stbsrc 0 pulse(0 {vdd} 5n 1n 1n 29n 500n)
rstb stbsrc strobe 200
cstb strobe 0 20f

* POWER-DOWN, HELD LOW
vpd pd 0 0

* PREAMPLIFIER TAIL BIAS
* The bias block has a supply of its own, so the energy below is the comparator's alone.
vbiassupply vddbias 0 {vdd}
xbias vtail pd vddbias 0 damfi_bias

* DEVICE UNDER TEST
xdut rp1 rn1 strobe outp outn vtail pd vdd 0 damfi_cmp_fine
cout outp 0 5f
coutn outn 0 5f

.control
set num_threads=1

* OFFSET BY BINARY SEARCH
* Each step decides twice and keeps the second decision, so the pair sources start from
* where a clocked reset leaves them rather than from the operating point.
alter @vtogp[pulse] = [ 0 0 0 1n 1n 1u 2u ]
alter @vtogn[pulse] = [ 0 0 0 1n 1n 1u 2u ]
set low = -8e-3
set high = 8e-3
repeat 16
  let mid = (($low) + ($high))/2
  let halfdiff = mid/2
  set middle = "$&mid"
  set halfvalue = "$&halfdiff"
  alter vdp dc = $halfvalue
  alter vdn dc = $halfvalue
  save v(outp) v(outn)
  tran 0.2n 545n
  let decided = v(outp)[length(v(outp))-1] - v(outn)[length(v(outn))-1]
  if decided > 0
    set high = "$middle"
  else
    set low = "$middle"
  end
  destroy all
end
let offset = (($low) + ($high))/2
let offset_mv = offset*1000
let offset_abs_mv = abs(offset_mv)
echo "offset_mv = $&offset_mv"
echo "offset_abs_mv = $&offset_abs_mv"

* DECISIONS AT 0.5 MV EITHER SIDE OF THE THRESHOLD, 2 MHZ
* Kickback is the largest change of the neighbouring pair difference while the strobe is high.
let halfdiff = offset/2
set halfvalue = "$&halfdiff"
alter vdp dc = $halfvalue
alter vdn dc = $halfvalue
alter @vtogp[pulse] = [ -0.25m 0.25m 250n 1n 1n 499n 1000n ]
alter @vtogn[pulse] = [ -0.25m 0.25m 250n 1n 1n 499n 1000n ]
save v(vdd) v(strobe) v(outp) v(outn) v(rp2) v(rn2) i(vsupply)
tran 0.1n 1.6u
let half = v(vdd)[0]/2
meas tran tpos trig v(strobe) val=half rise=1 td=500n targ v(outp) val=half rise=1 td=500n
meas tran tneg trig v(strobe) val=half rise=1 td=1000n targ v(outn) val=half rise=1 td=1000n
meas tran endpos find v(outp) at=540n
meas tran endneg find v(outn) at=1040n
let errors = 0
if endpos < half
  let errors = errors + 1
end
if endneg < half
  let errors = errors + 1
end
let decision_ns = tpos*1e9
if tneg > tpos
  let decision_ns = tneg*1e9
end
echo "decision_ns = $&decision_ns"
echo "decision_errors = $&errors"

let nbdiff = v(rp2) - v(rn2)
let nbcm = (v(rp2) + v(rn2))/2
meas tran prea find nbdiff at=504n
meas tran maxa max nbdiff from=505n to=535n
meas tran mina min nbdiff from=505n to=535n
meas tran preb find nbdiff at=1004n
meas tran maxb max nbdiff from=1005n to=1035n
meas tran minb min nbdiff from=1005n to=1035n
meas tran cpre find nbcm at=504n
meas tran cmax max nbcm from=505n to=535n
meas tran cmin min nbcm from=505n to=535n
meas tran charge integ i(vsupply) from=404n to=1404n
let kick = abs(maxa - prea)
if abs(mina - prea) > kick
  let kick = abs(mina - prea)
end
if abs(maxb - preb) > kick
  let kick = abs(maxb - preb)
end
if abs(minb - preb) > kick
  let kick = abs(minb - preb)
end
let kickcm = abs(cmax - cpre)
if abs(cmin - cpre) > kickcm
  let kickcm = abs(cmin - cpre)
end
let kickback_mv = kick*1000
let kickback_cm_mv = kickcm*1000
let energy_pj = -charge*v(vdd)[0]/2*1e12
echo "kickback_mv = $&kickback_mv"
echo "kickback_cm_mv = $&kickback_cm_mv"
echo "energy_pj = $&energy_pj"
.endc

.end
