* damfi_core: slowest ring time constant after a step of the held node, comparator inputs as load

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
* a diode of the tail's size fed from vdd through 1.2 MOhm, about 1.1 uA at typical
xbias vdd vtail 0 sky130_fd_pr__res_high_po w=0.35 l=1290
xdiode vtail vtail 0 0 sky130_fd_pr__nfet_01v8 w=15.6 l=8 ad=4.524 as=4.524 pd=31.78 ps=31.78

* HELD NODE
* 8 LSB step through the 1 kOhm source resistance of the track and hold
vstep step 0 pwl(0 0.95 200n 0.95 201n 1.05)
xsource step vh 0 sky130_fd_pr__res_high_po w=1 l=2.5

* FINE COMPARATOR INPUTS
xcl0 n0 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcl1 n1 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcl2 n2 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcl3 n3 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcl4 n4 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcl5 n5 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcl6 n6 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcl7 n7 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcl8 n8 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcl9 n9 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcl10 n10 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcl11 n11 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcl12 n12 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcl13 n13 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcl14 n14 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6
xcl15 n15 0 sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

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
* comparator inputs 100 ns and 250 ns after the step against their final values
meas tran a0 find d0 at=300n
meas tran b0 find d0 at=450n
meas tran f0 find d0 at=1.79u
meas tran a1 find d1 at=300n
meas tran b1 find d1 at=450n
meas tran f1 find d1 at=1.79u
meas tran a2 find d2 at=300n
meas tran b2 find d2 at=450n
meas tran f2 find d2 at=1.79u
meas tran a3 find d3 at=300n
meas tran b3 find d3 at=450n
meas tran f3 find d3 at=1.79u
meas tran a4 find d4 at=300n
meas tran b4 find d4 at=450n
meas tran f4 find d4 at=1.79u
meas tran a5 find d5 at=300n
meas tran b5 find d5 at=450n
meas tran f5 find d5 at=1.79u
meas tran a6 find d6 at=300n
meas tran b6 find d6 at=450n
meas tran f6 find d6 at=1.79u
meas tran a7 find d7 at=300n
meas tran b7 find d7 at=450n
meas tran f7 find d7 at=1.79u
let ea = sqrt((a0 - f0)^2 + (a1 - f1)^2 + (a2 - f2)^2 + (a3 - f3)^2 + (a4 - f4)^2 + (a5 - f5)^2 + (a6 - f6)^2 + (a7 - f7)^2)
let eb = sqrt((b0 - f0)^2 + (b1 - f1)^2 + (b2 - f2)^2 + (b3 - f3)^2 + (b4 - f4)^2 + (b5 - f5)^2 + (b6 - f6)^2 + (b7 - f7)^2)
let tau_ns = 150 / ln(ea / eb)
let error_100ns_mv = 1000 * ea
print tau_ns error_100ns_mv
.endc
.end
