* DAMFI input-referred noise at typical, an estimate from small-signal .noise

* ngspice's devices are silent in transient, so every figure here comes from .noise of the
* circuit as it stands at one instant: the T/H tracking, the ring held at a fine transition and a
* fine preamplifier before its latch is strobed. None of it is a sampled-noise analysis.

* SUPPLY AND REFERENCES
vsupply vdd 0 {vdd}

* POWER-DOWN, HELD LOW
vpd pd 0 0
vrefpsource refpsource 0 1.4
rrefp refpsource vrefp 100
vrefnsource refnsource 0 0.6
rrefn refnsource vrefn 100

* T/H TRACKING
* The switch is closed from DC levels through gate resistances. Only the T/H's own capacitor
* loads vh, so the figure is a bound: the 3 pF of pair gates and comparators lowers it.
vinsource insource 0 dc 1.0 ac 1
xsource insource vin 0 sky130_fd_pr__res_high_po w=1 l=2.5
rtrack vdd track 200
rtrackb track_b 0 200
xth vin vh track track_b vdd 0 damfi_th

* FOLDERS AND RING AT A FINE TRANSITION
* vhcore is set in the control section to the crossing of n0 - n8 near tap 33.
vhcore hc 0 dc 1.0125 ac 1
xbias vtail pd vdd 0 damfi_bias
xext vrefn t72 pd vdd 0 damfi_extref
xlad vrefn vrefp t72 0 tm15 tm13 tm11 tm9 tm7 tm5 tm4 tm3 tm1 t1 t3 t4 t5 t7 t9 t11 t12 t13 t15
+ t17 t19 t20 t21 t23 t25 t27 t28 t29 t31 t33 t35 t36 t37 t39 t41 t43 t44 t45 t47 t49 t51 t52 t53
+ t55 t57 t59 t60 t61 t63 t65 t67 t68 t69 t71 damfi_ladder
xcore hc vtail vdd 0 tm15 tm13 tm11 tm9 tm7 tm5 tm3 tm1 t1 t3 t5 t7 t9 t11 t13 t15 t17 t19 t21 t23
+ t25 t27 t29 t31 t33 t35 t37 t39 t41 t43 t45 t47 t49 t51 t53 t55 t57 t59 t61 t63 t65 t67 t69 t71 n0
+ n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 damfi_core

* fine comparators as ring load, latches in reset
rstrobe strobe 0 200
xf0 n0 n8 strobe fine0 fine0_b vtail pd vdd 0 damfi_cmp_fine
xf1 n1 n9 strobe fine1 fine1_b vtail pd vdd 0 damfi_cmp_fine
xf2 n2 n10 strobe fine2 fine2_b vtail pd vdd 0 damfi_cmp_fine
xf3 n3 n11 strobe fine3 fine3_b vtail pd vdd 0 damfi_cmp_fine
xf4 n4 n12 strobe fine4 fine4_b vtail pd vdd 0 damfi_cmp_fine
xf5 n5 n13 strobe fine5 fine5_b vtail pd vdd 0 damfi_cmp_fine
xf6 n6 n14 strobe fine6 fine6_b vtail pd vdd 0 damfi_cmp_fine
xf7 n7 n15 strobe fine7 fine7_b vtail pd vdd 0 damfi_cmp_fine

* FINE PREAMPLIFIER ALONE
* Its inputs come from ideal sources at the ring's common mode, so only its own devices count.
vcm cm 0 {vdd-0.4}
vdiff cinp cm dc 0 ac 1
vzero cinn cm dc 0
vbiascmpsupply vddcmp 0 {vdd}
xbiascmp vtailcmp pd vddcmp 0 damfi_bias
xcmp cinp cinn 0 cout coutn vtailcmp pd vdd 0 damfi_cmp_fine
ccout cout 0 5f
ccoutn coutn 0 5f

* LOAD RESISTOR NOISE
* The body of res_xhigh_po is a behavioural resistor, which is silent in .noise. Each load's
* 4kT/R is put back as the open-circuit noise of an ideal resistor rx, turned into a current by
* gx (1 uS) into the load's node; rx is set to 1/(gx^2 R) once R is known from a replica.
rxp dxp 0 1e12
rxn dxn 0 1e12
gxp xcmp.ap 0 dxp 0 1e-6
gxn xcmp.an 0 dxn 0 1e-6
xreplica vdd replica 0 sky130_fd_pr__res_xhigh_po_0p69 l=480
vreplica replica 0 dc {vdd-0.25}

.control
set num_threads=1

* RING TRANSITION
* The crossing of n0 - n8 is found between taps 32.5 and 33.5, and its slope is the DC gain
* that refers the ring's noise to the held node.
alter vhcore dc = 1.00625
op
let difference = v(n0) - v(n8)
set ring_low = "$&difference"
alter vhcore dc = 1.01875
op
let difference = v(n0) - v(n8)
set ring_high = "$&difference"
let ring_gain = ($ring_high - $ring_low)/0.0125
if ($ring_low)*($ring_high) > 0
  echo "n0 - n8 does not cross zero between taps 32.5 and 33.5"
  quit 1
end
let crossing = 1.00625 - ($ring_low)/ring_gain
let crossing_lsb = (crossing - 0.6)/0.0125
set ring_gain = "$&ring_gain"
set crossing = "$&crossing"
echo "ring_gain = $ring_gain"
echo "crossing_lsb = $&crossing_lsb"
alter vhcore dc = $crossing

* PREAMPLIFIER GAIN AND LOAD
alter vdiff dc = -1m
op
let output = v(xcmp.ap) - v(xcmp.an)
set out_low = "$&output"
alter vdiff dc = 1m
op
let output = v(xcmp.ap) - v(xcmp.an)
set out_high = "$&output"
alter vdiff dc = 0
op
let level = v(xcmp.ap)
set level = "$&level"
alter vreplica dc = $level
op
let rload = (v(vdd) - v(replica))/abs(i(vreplica))
let rxvalue = 1/(1e-12*rload)
let rload_mohm = rload/1e6
set rx = "$&rxvalue"
set rload_mohm = "$&rload_mohm"
alter rxp = $rx
alter rxn = $rx

* T/H, NOISE OVER THE TRACKING BANDWIDTH
noise v(vh) vinsource dec 20 1k 10g
let total = onoise_total
set th_v = "$&total"

* RING, UP TO THE FINE STROBE
* Below 1 kHz the flicker noise is a slow drift of the transitions, not noise of a sample.
noise v(n0,n8) vhcore dec 20 1k 100meg
let total = onoise_total
set ring_v = "$&total"

* PREAMPLIFIER, OVER THE LATCH'S INTEGRATION
* The preamplifier's output pole, 1.5 MOhm on the latch pair's gates, lies far below the latch's
* bandwidth, so the latch integrates all of the output noise up to 100 MHz. Its own noise,
* divided by the preamplifier's gain, is left out.
noise v(xcmp.ap,xcmp.an) vdiff dec 20 1k 100meg
let total = onoise_total
set cmp_v = "$&total"

* INPUT-REFERRED FIGURES
let preamp_gain = ($out_high - $out_low)/2e-3
let th_uv = $th_v*1e6
let folder_uv = $ring_v/abs($ring_gain)*1e6
let comparator_own_uv = $cmp_v/preamp_gain*1e6
let comparator_uv = comparator_own_uv/abs($ring_gain)
let total_uv = sqrt(th_uv^2 + folder_uv^2 + comparator_uv^2)
let th_lsb = th_uv/12500
let folder_lsb = folder_uv/12500
let comparator_lsb = comparator_uv/12500
let total_lsb = total_uv/12500
echo "preamp_load_mohm = $rload_mohm"
echo "preamp_gain = $&preamp_gain"
echo "th_uv = $&th_uv"
echo "folder_uv = $&folder_uv"
echo "comparator_own_uv = $&comparator_own_uv"
echo "comparator_uv = $&comparator_uv"
echo "total_uv = $&total_uv"
echo "th_lsb = $&th_lsb"
echo "folder_lsb = $&folder_lsb"
echo "comparator_lsb = $&comparator_lsb"
echo "total_lsb = $&total_lsb"
.endc

.end
