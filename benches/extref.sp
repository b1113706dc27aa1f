DAMFI extension-current loop, step response
* VREFN steps by 10 mV through its 100 Ohm source; the extension current feeds the upper string
* of the ladder through a meter, so the whole ladder with its decoupling is the load.

vdd vdd 0 {vdd}

* POWER-DOWN, HELD LOW
vpd pd 0 0
vrefp refp 0 1.4
rrefp refp vrefp 100
vrefn refn 0 pwl(0 0.6 20u 0.6 20.001u 0.61)
rrefn refn vrefn 100

xext vrefn iout pd vdd 0 damfi_extref
vmeter iout t72 0
xlad vrefn vrefp t72 0 tm15 tm13 tm11 tm9 tm7 tm5 tm4 tm3 tm1 t1 t3 t4 t5 t7 t9 t11 t12 t13 t15
+ t17 t19 t20 t21 t23 t25 t27 t28 t29 t31 t33 t35 t36 t37 t39 t41 t43 t44 t45 t47 t49 t51 t52 t53
+ t55 t57 t59 t60 t61 t63 t65 t67 t68 t69 t71 damfi_ladder

* LIVE STATE
* The operating point starts from the running state, so the step is taken on a live loop.
.nodeset v(xext.top)=1.2 v(xext.bottom)=0.62 v(xext.sense)=0.36 v(xext.cascbias)=0.72 v(xext.cbfoot)=0.36
.nodeset v(xext.refgate)={vdd-0.6} v(xext.feedgate)={vdd-0.6} v(xext.lvlgate)=1.0 v(xext.kick)=0

.control
set num_threads=1
option klu
save i(vmeter)
tran 2n 40u
meas tran before avg i(vmeter) from=18u to=20u
meas tran after avg i(vmeter) from=38u to=40u
let target = before + 0.9 * (after - before)
meas tran settled when i(vmeter)=$&target rise=1 td=20u
meas tran peak max i(vmeter) from=20u to=40u
let rise = 1e9 * (after - before)
let overshoot = 100 * (peak - after) / (after - before)
let current = 1e6 * before
echo "step_na = $&rise"
echo "current_ua = $&current"
let rise_ns = 1e9 * (settled - 20u)
echo "rise_ns = $&rise_ns"
echo "overshoot_pct = $&overshoot"
.endc
.end
