* damfi_core: slowest ring time constant after a step of the held node, with the core's own
* wiring and pair drains as the only load; the converter's core bench adds the fine comparators

* SUPPLY
vsupply vdd 0 {vdd}

* TAPS
* odd taps 25 mV apart from 0.4125 V to 1.4875 V. The string is far stiffer than the ladder, about 200 Ohm
* a segment, so that the kick of the pairs on the taps dies in a few ns and the decay is the ring's own.
vbottom bottom 0 0.4
vtop top 0 1.5
rbottom bottom sb 100
xsb sb tm15 0 sky130_fd_pr__res_high_po_5p73 l=1
xs0 tm15 tm13 0 sky130_fd_pr__res_high_po_5p73 l=2
xs1 tm13 tm11 0 sky130_fd_pr__res_high_po_5p73 l=2
xs2 tm11 tm9 0 sky130_fd_pr__res_high_po_5p73 l=2
xs3 tm9 tm7 0 sky130_fd_pr__res_high_po_5p73 l=2
xs4 tm7 tm5 0 sky130_fd_pr__res_high_po_5p73 l=2
xs5 tm5 tm3 0 sky130_fd_pr__res_high_po_5p73 l=2
xs6 tm3 tm1 0 sky130_fd_pr__res_high_po_5p73 l=2
xs7 tm1 t1 0 sky130_fd_pr__res_high_po_5p73 l=2
xs8 t1 t3 0 sky130_fd_pr__res_high_po_5p73 l=2
xs9 t3 t5 0 sky130_fd_pr__res_high_po_5p73 l=2
xs10 t5 t7 0 sky130_fd_pr__res_high_po_5p73 l=2
xs11 t7 t9 0 sky130_fd_pr__res_high_po_5p73 l=2
xs12 t9 t11 0 sky130_fd_pr__res_high_po_5p73 l=2
xs13 t11 t13 0 sky130_fd_pr__res_high_po_5p73 l=2
xs14 t13 t15 0 sky130_fd_pr__res_high_po_5p73 l=2
xs15 t15 t17 0 sky130_fd_pr__res_high_po_5p73 l=2
xs16 t17 t19 0 sky130_fd_pr__res_high_po_5p73 l=2
xs17 t19 t21 0 sky130_fd_pr__res_high_po_5p73 l=2
xs18 t21 t23 0 sky130_fd_pr__res_high_po_5p73 l=2
xs19 t23 t25 0 sky130_fd_pr__res_high_po_5p73 l=2
xs20 t25 t27 0 sky130_fd_pr__res_high_po_5p73 l=2
xs21 t27 t29 0 sky130_fd_pr__res_high_po_5p73 l=2
xs22 t29 t31 0 sky130_fd_pr__res_high_po_5p73 l=2
xs23 t31 t33 0 sky130_fd_pr__res_high_po_5p73 l=2
xs24 t33 t35 0 sky130_fd_pr__res_high_po_5p73 l=2
xs25 t35 t37 0 sky130_fd_pr__res_high_po_5p73 l=2
xs26 t37 t39 0 sky130_fd_pr__res_high_po_5p73 l=2
xs27 t39 t41 0 sky130_fd_pr__res_high_po_5p73 l=2
xs28 t41 t43 0 sky130_fd_pr__res_high_po_5p73 l=2
xs29 t43 t45 0 sky130_fd_pr__res_high_po_5p73 l=2
xs30 t45 t47 0 sky130_fd_pr__res_high_po_5p73 l=2
xs31 t47 t49 0 sky130_fd_pr__res_high_po_5p73 l=2
xs32 t49 t51 0 sky130_fd_pr__res_high_po_5p73 l=2
xs33 t51 t53 0 sky130_fd_pr__res_high_po_5p73 l=2
xs34 t53 t55 0 sky130_fd_pr__res_high_po_5p73 l=2
xs35 t55 t57 0 sky130_fd_pr__res_high_po_5p73 l=2
xs36 t57 t59 0 sky130_fd_pr__res_high_po_5p73 l=2
xs37 t59 t61 0 sky130_fd_pr__res_high_po_5p73 l=2
xs38 t61 t63 0 sky130_fd_pr__res_high_po_5p73 l=2
xs39 t63 t65 0 sky130_fd_pr__res_high_po_5p73 l=2
xs40 t65 t67 0 sky130_fd_pr__res_high_po_5p73 l=2
xs41 t67 t69 0 sky130_fd_pr__res_high_po_5p73 l=2
xs42 t69 t71 0 sky130_fd_pr__res_high_po_5p73 l=2
xst t71 st 0 sky130_fd_pr__res_high_po_5p73 l=1
rtop st top 100

* TAIL GATE
* like the bias's tail line: a diode of twelve tail widths at twelve tail currents, fed from vdd
* through 100 kOhm, and 33 pF of MOS decoupling, so the line's own recovery stays out of the decay
xbias vdd vtail 0 sky130_fd_pr__res_high_po w=0.35 l=107
xdiode vtail vtail 0 0 sky130_fd_pr__nfet_01v8 w=187.2 l=8 ad=54.29 as=54.29 pd=375 ps=375
xdecap0 0 vtail 0 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xdecap1 0 vtail 0 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xdecap2 0 vtail 0 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xdecap3 0 vtail 0 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xdecap4 0 vtail 0 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xdecap5 0 vtail 0 0 sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58

* HELD NODE
* 1 LSB step through the 1 kOhm source resistance of the track and hold, small enough that no pair
* slews and the tail line is barely kicked, so the decay is the ring's own mode
vstep step 0 pwl(0 0.99375 200n 0.99375 201n 1.00625)
xsource step vh 0 sky130_fd_pr__res_high_po w=1 l=2.5

* DEVICE UNDER TEST
xcore vh vtail vdd 0 tm15 tm13 tm11 tm9 tm7 tm5 tm3 tm1 t1 t3 t5 t7 t9 t11 t13 t15
+ t17 t19 t21 t23 t25 t27 t29 t31 t33 t35 t37 t39 t41 t43 t45 t47 t49 t51 t53 t55 t57 t59 t61 t63 t65 t67 t69 t71
+ n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 damfi_core

.options reltol=1e-5

.control
set num_threads=1
save v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(n8) v(n9) v(n10) v(n11) v(n12) v(n13) v(n14) v(n15)
tran 0.5n 1.8u 0 1n
let d0 = v(n0) - v(n8)
let d1 = v(n1) - v(n9)
let d2 = v(n2) - v(n10)
let d3 = v(n3) - v(n11)
let d4 = v(n4) - v(n12)
let d5 = v(n5) - v(n13)
let d6 = v(n6) - v(n14)
let d7 = v(n7) - v(n15)
* comparator inputs 20 ns and 80 ns after the step against their final values
meas tran a0 find d0 at=220n
meas tran b0 find d0 at=280n
meas tran f0 find d0 at=1.79u
meas tran a1 find d1 at=220n
meas tran b1 find d1 at=280n
meas tran f1 find d1 at=1.79u
meas tran a2 find d2 at=220n
meas tran b2 find d2 at=280n
meas tran f2 find d2 at=1.79u
meas tran a3 find d3 at=220n
meas tran b3 find d3 at=280n
meas tran f3 find d3 at=1.79u
meas tran a4 find d4 at=220n
meas tran b4 find d4 at=280n
meas tran f4 find d4 at=1.79u
meas tran a5 find d5 at=220n
meas tran b5 find d5 at=280n
meas tran f5 find d5 at=1.79u
meas tran a6 find d6 at=220n
meas tran b6 find d6 at=280n
meas tran f6 find d6 at=1.79u
meas tran a7 find d7 at=220n
meas tran b7 find d7 at=280n
meas tran f7 find d7 at=1.79u
let ea = sqrt((a0 - f0)^2 + (a1 - f1)^2 + (a2 - f2)^2 + (a3 - f3)^2 + (a4 - f4)^2 + (a5 - f5)^2 + (a6 - f6)^2 + (a7 - f7)^2)
let eb = sqrt((b0 - f0)^2 + (b1 - f1)^2 + (b2 - f2)^2 + (b3 - f3)^2 + (b4 - f4)^2 + (b5 - f5)^2 + (b6 - f6)^2 + (b7 - f7)^2)
let tau_ns = 60 / ln(ea / eb)
let error_20ns_mv = 1000 * ea
print tau_ns error_20ns_mv
.endc
.end
