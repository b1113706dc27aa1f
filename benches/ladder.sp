DAMFI ladder and extension strings
* References through their source impedances; the upper string fed by its current copy.
vdd vdd 0 {vdd}

* POWER-DOWN, HELD LOW
vpd pd 0 0
vrefp refp 0 1.4
rrefp refp vrefp 100
vrefn refn 0 0.6
rrefn refn vrefn 100
xext vrefn t72 pd vdd 0 damfi_extref
xlad vrefn vrefp t72 0 tm15 tm13 tm11 tm9 tm7 tm5 tm4 tm3 tm1 t1 t3 t4 t5 t7 t9 t11 t12 t13 t15
+ t17 t19 t20 t21 t23 t25 t27 t28 t29 t31 t33 t35 t36 t37 t39 t41 t43 t44 t45 t47 t49 t51 t52 t53
+ t55 t57 t59 t60 t61 t63 t65 t67 t68 t69 t71 damfi_ladder

.control
set num_threads=1
op
* tap errors against the straight line through vrefn and vrefp, in LSB of that line
let lsb = (v(vrefp) - v(vrefn)) / 64
let up65 = (v(t65) - v(vrefp)) / lsb - 1
let up67 = (v(t67) - v(vrefp)) / lsb - 3
let up68 = (v(t68) - v(vrefp)) / lsb - 4
let up69 = (v(t69) - v(vrefp)) / lsb - 5
let up71 = (v(t71) - v(vrefp)) / lsb - 7
let low1 = (v(vrefn) - v(tm1)) / lsb - 1
let low4 = (v(vrefn) - v(tm4)) / lsb - 4
let low9 = (v(vrefn) - v(tm9)) / lsb - 9
let low15 = (v(vrefn) - v(tm15)) / lsb - 15
* the upper string's unit against the LSB, from its end taps
let spacing = 100 * ((v(t71) - v(vrefp)) / (7 * lsb) - 1)
* compose reads a leading minus as a subtraction, so only magnitudes go into the lists
let a65 = abs(up65)
let a67 = abs(up67)
let a68 = abs(up68)
let a69 = abs(up69)
let a71 = abs(up71)
let b1 = abs(low1)
let b4 = abs(low4)
let b9 = abs(low9)
let b15 = abs(low15)
compose ups values $&a65 $&a67 $&a68 $&a69 $&a71
compose lows values $&b1 $&b4 $&b9 $&b15
let upper = vecmax(ups)
let lower = vecmax(lows)
let spacing_abs = abs(spacing)
let headroom = v(vdd) - v(t72)
echo "upper_error_lsb = $&upper"
echo "lower_error_lsb = $&lower"
echo "upper_spacing_pct = $&spacing_abs"
echo "t72_headroom_v = $&headroom"
.endc
.end
