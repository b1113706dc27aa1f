DAMFI reference wake-up
* The supply and both references rise together in 1 us from 0 V, the references through their
* 100 Ohm source impedances, and every folder tap carries its decoupling.

* SUPPLY AND REFERENCES
vdd vdd 0 pwl(0 0 1u {vdd})

* POWER-DOWN, HELD LOW
vpd pd 0 0
vrefp refp 0 pwl(0 0 1u 1.4)
rrefp refp vrefp 100
vrefn refn 0 pwl(0 0 1u 0.6)
rrefn refn vrefn 100

* LADDER AND EXTENSION STRINGS
xext vrefn t72 pd vdd 0 damfi_extref
xlad vrefn vrefp t72 0 tm15 tm13 tm11 tm9 tm7 tm5 tm4 tm3 tm1 t1 t3 t4 t5 t7 t9 t11 t12 t13 t15
+ t17 t19 t20 t21 t23 t25 t27 t28 t29 t31 t33 t35 t36 t37 t39 t41 t43 t44 t45 t47 t49 t51 t52 t53
+ t55 t57 t59 t60 t61 t63 t65 t67 t68 t69 t71 damfi_ladder

.control
set num_threads=1
option klu
save v(tm15) v(tm4) v(t1) v(t17) v(t33) v(t49) v(t63) v(t68) v(t71)
tran 50n 400u 0 50n uic

* SETTLING TO 0.1 LSB
* Each tap is settled from the last time that it lies 1.25 mV from its value at 400 us.
let worst = 0
foreach tap tm15 tm4 t1 t17 t33 t49 t63 t68 t71
  let final = v($tap)[length(v($tap)) - 1]
  let distance = abs(v($tap) - final)
  meas tran settled when distance = 1.25m cross = last
  if settled > worst
    let worst = settled
  end
end
let wakeup_us = worst * 1e6
echo "wakeup_us = $&wakeup_us"
.endc
.end
