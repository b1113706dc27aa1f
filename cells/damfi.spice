.subckt damfi vdd vss vin vrefp vrefn clk rst_n pd dout0 dout1 dout2 dout3 dout4 dout5 ovr

* CLOCK AND TRACK-AND-HOLD
xclk clk rst_n pd strobe coarse_strobe track track_b clk_enc rst_enc_n vdd vss damfi_clkgen
xth vin vh track track_b vdd vss damfi_th

* BIAS AND REFERENCES
xbias vtail pd vdd vss damfi_bias
xext vrefn t72 pd vdd vss damfi_extref
xlad vrefn vrefp t72 vss tm15 tm13 tm11 tm9 tm7 tm5 tm4 tm3 tm1 t1 t3 t4 t5 t7 t9 t11 t12 t13 t15
+ t17 t19 t20 t21 t23 t25 t27 t28 t29 t31 t33 t35 t36 t37 t39 t41 t43 t44 t45 t47 t49 t51 t52 t53
+ t55 t57 t59 t60 t61 t63 t65 t67 t68 t69 t71 damfi_ladder

* FOLDERS AND RING
xcore vh vtail vdd vss tm15 tm13 tm11 tm9 tm7 tm5 tm3 tm1 t1 t3 t5 t7 t9 t11 t13 t15 t17 t19 t21 t23
+ t25 t27 t29 t31 t33 t35 t37 t39 t41 t43 t45 t47 t49 t51 t53 t55 t57 t59 t61 t63 t65 t67 t69 t71 n0
+ n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 damfi_core

* FINE COMPARATORS
xf0 n0 n8 strobe fine0 fine0_b vtail pd vdd vss damfi_cmp_fine
xf1 n1 n9 strobe fine1 fine1_b vtail pd vdd vss damfi_cmp_fine
xf2 n2 n10 strobe fine2 fine2_b vtail pd vdd vss damfi_cmp_fine
xf3 n3 n11 strobe fine3 fine3_b vtail pd vdd vss damfi_cmp_fine
xf4 n4 n12 strobe fine4 fine4_b vtail pd vdd vss damfi_cmp_fine
xf5 n5 n13 strobe fine5 fine5_b vtail pd vdd vss damfi_cmp_fine
xf6 n6 n14 strobe fine6 fine6_b vtail pd vdd vss damfi_cmp_fine
xf7 n7 n15 strobe fine7 fine7_b vtail pd vdd vss damfi_cmp_fine

* COARSE AND RANGE COMPARATORS
xc0 vh t4 coarse_strobe coarse0 coarse0_b pd vdd vss damfi_cmp_coarse
xc1 vh t12 coarse_strobe coarse1 coarse1_b pd vdd vss damfi_cmp_coarse
xc2 vh t20 coarse_strobe coarse2 coarse2_b pd vdd vss damfi_cmp_coarse
xc3 vh t28 coarse_strobe coarse3 coarse3_b pd vdd vss damfi_cmp_coarse
xc4 vh t36 coarse_strobe coarse4 coarse4_b pd vdd vss damfi_cmp_coarse
xc5 vh t44 coarse_strobe coarse5 coarse5_b pd vdd vss damfi_cmp_coarse
xc6 vh t52 coarse_strobe coarse6 coarse6_b pd vdd vss damfi_cmp_coarse
xc7 vh t60 coarse_strobe coarse7 coarse7_b pd vdd vss damfi_cmp_coarse
xrh vh t68 coarse_strobe range_hi range_hi_b pd vdd vss damfi_cmp_coarse
* below tap -4 the pfet comparator's outn is the one that rises
xrl vh tm4 coarse_strobe range_lo_b range_lo pd vdd vss damfi_cmp_coarse_p

* ENCODER
xenc clk_enc rst_enc_n fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 coarse0 coarse1 coarse2 coarse3
+ coarse4 coarse5 coarse6 coarse7 range_hi range_lo dout0 dout1 dout2 dout3 dout4 dout5 ovr vdd vss
+ damfi_encoder

* WIRE ESTIMATES
* vh runs from the hold capacitor to ten comparators beside the core, about 400 um
cwvh vh vss 60f
* each strobe reaches its comparators over about 400 um of metal 2
cwstrobe strobe vss 60f
cwcoarse coarse_strobe vss 60f
cwtrack track vss 20f
cwtrackb track_b vss 20f
cwtail vtail vss 100f

.ends damfi
