.subckt damfi_ladder vrefn vrefp t72 vss tm15 tm13 tm11 tm9 tm7 tm5 tm4 tm3 tm1 t1 t3 t4 t5 t7 t9
+ t11 t12 t13 t15 t17 t19 t20 t21 t23 t25 t27 t28 t29 t31 t33 t35 t36 t37 t39 t41 t43 t44 t45 t47
+ t49 t51 t52 t53 t55 t57 t59 t60 t61 t63 t65 t67 t68 t69 t71

* MAIN LADDER
* 64 units of 4.3 kOhm: 2.9 uA at 0.8 V, 68 kOhm at the middle tap; w l 12 um2 keeps tap error under 0.03 LSB
xr0 vrefn t1 vss sky130_fd_pr__res_high_po w=1 l=12
xr1 t1 u2 vss sky130_fd_pr__res_high_po w=1 l=12
xr2 u2 t3 vss sky130_fd_pr__res_high_po w=1 l=12
xr3 t3 u4 vss sky130_fd_pr__res_high_po w=1 l=12
xr4 u4 t5 vss sky130_fd_pr__res_high_po w=1 l=12
xr5 t5 u6 vss sky130_fd_pr__res_high_po w=1 l=12
xr6 u6 t7 vss sky130_fd_pr__res_high_po w=1 l=12
xr7 t7 u8 vss sky130_fd_pr__res_high_po w=1 l=12
xr8 u8 t9 vss sky130_fd_pr__res_high_po w=1 l=12
xr9 t9 u10 vss sky130_fd_pr__res_high_po w=1 l=12
xr10 u10 t11 vss sky130_fd_pr__res_high_po w=1 l=12
xr11 t11 u12 vss sky130_fd_pr__res_high_po w=1 l=12
xr12 u12 t13 vss sky130_fd_pr__res_high_po w=1 l=12
xr13 t13 u14 vss sky130_fd_pr__res_high_po w=1 l=12
xr14 u14 t15 vss sky130_fd_pr__res_high_po w=1 l=12
xr15 t15 u16 vss sky130_fd_pr__res_high_po w=1 l=12
xr16 u16 t17 vss sky130_fd_pr__res_high_po w=1 l=12
xr17 t17 u18 vss sky130_fd_pr__res_high_po w=1 l=12
xr18 u18 t19 vss sky130_fd_pr__res_high_po w=1 l=12
xr19 t19 u20 vss sky130_fd_pr__res_high_po w=1 l=12
xr20 u20 t21 vss sky130_fd_pr__res_high_po w=1 l=12
xr21 t21 u22 vss sky130_fd_pr__res_high_po w=1 l=12
xr22 u22 t23 vss sky130_fd_pr__res_high_po w=1 l=12
xr23 t23 u24 vss sky130_fd_pr__res_high_po w=1 l=12
xr24 u24 t25 vss sky130_fd_pr__res_high_po w=1 l=12
xr25 t25 u26 vss sky130_fd_pr__res_high_po w=1 l=12
xr26 u26 t27 vss sky130_fd_pr__res_high_po w=1 l=12
xr27 t27 u28 vss sky130_fd_pr__res_high_po w=1 l=12
xr28 u28 t29 vss sky130_fd_pr__res_high_po w=1 l=12
xr29 t29 u30 vss sky130_fd_pr__res_high_po w=1 l=12
xr30 u30 t31 vss sky130_fd_pr__res_high_po w=1 l=12
xr31 t31 u32 vss sky130_fd_pr__res_high_po w=1 l=12
xr32 u32 t33 vss sky130_fd_pr__res_high_po w=1 l=12
xr33 t33 u34 vss sky130_fd_pr__res_high_po w=1 l=12
xr34 u34 t35 vss sky130_fd_pr__res_high_po w=1 l=12
xr35 t35 u36 vss sky130_fd_pr__res_high_po w=1 l=12
xr36 u36 t37 vss sky130_fd_pr__res_high_po w=1 l=12
xr37 t37 u38 vss sky130_fd_pr__res_high_po w=1 l=12
xr38 u38 t39 vss sky130_fd_pr__res_high_po w=1 l=12
xr39 t39 u40 vss sky130_fd_pr__res_high_po w=1 l=12
xr40 u40 t41 vss sky130_fd_pr__res_high_po w=1 l=12
xr41 t41 u42 vss sky130_fd_pr__res_high_po w=1 l=12
xr42 u42 t43 vss sky130_fd_pr__res_high_po w=1 l=12
xr43 t43 u44 vss sky130_fd_pr__res_high_po w=1 l=12
xr44 u44 t45 vss sky130_fd_pr__res_high_po w=1 l=12
xr45 t45 u46 vss sky130_fd_pr__res_high_po w=1 l=12
xr46 u46 t47 vss sky130_fd_pr__res_high_po w=1 l=12
xr47 t47 u48 vss sky130_fd_pr__res_high_po w=1 l=12
xr48 u48 t49 vss sky130_fd_pr__res_high_po w=1 l=12
xr49 t49 u50 vss sky130_fd_pr__res_high_po w=1 l=12
xr50 u50 t51 vss sky130_fd_pr__res_high_po w=1 l=12
xr51 t51 u52 vss sky130_fd_pr__res_high_po w=1 l=12
xr52 u52 t53 vss sky130_fd_pr__res_high_po w=1 l=12
xr53 t53 u54 vss sky130_fd_pr__res_high_po w=1 l=12
xr54 u54 t55 vss sky130_fd_pr__res_high_po w=1 l=12
xr55 t55 u56 vss sky130_fd_pr__res_high_po w=1 l=12
xr56 u56 t57 vss sky130_fd_pr__res_high_po w=1 l=12
xr57 t57 u58 vss sky130_fd_pr__res_high_po w=1 l=12
xr58 u58 t59 vss sky130_fd_pr__res_high_po w=1 l=12
xr59 t59 u60 vss sky130_fd_pr__res_high_po w=1 l=12
xr60 u60 t61 vss sky130_fd_pr__res_high_po w=1 l=12
xr61 t61 u62 vss sky130_fd_pr__res_high_po w=1 l=12
xr62 u62 t63 vss sky130_fd_pr__res_high_po w=1 l=12
xr63 t63 vrefp vss sky130_fd_pr__res_high_po w=1 l=12

* LOWER STRING
* 48 units from vrefn straight to vss carry exactly the ladder current, because vrefn is 48 LSB above ground
xrl0 vrefn tm1 vss sky130_fd_pr__res_high_po w=1 l=12
xrl1 tm1 um2 vss sky130_fd_pr__res_high_po w=1 l=12
xrl2 um2 tm3 vss sky130_fd_pr__res_high_po w=1 l=12
xrl3 tm3 tm4 vss sky130_fd_pr__res_high_po w=1 l=12
xrl4 tm4 tm5 vss sky130_fd_pr__res_high_po w=1 l=12
xrl5 tm5 um6 vss sky130_fd_pr__res_high_po w=1 l=12
xrl6 um6 tm7 vss sky130_fd_pr__res_high_po w=1 l=12
xrl7 tm7 um8 vss sky130_fd_pr__res_high_po w=1 l=12
xrl8 um8 tm9 vss sky130_fd_pr__res_high_po w=1 l=12
xrl9 tm9 um10 vss sky130_fd_pr__res_high_po w=1 l=12
xrl10 um10 tm11 vss sky130_fd_pr__res_high_po w=1 l=12
xrl11 tm11 um12 vss sky130_fd_pr__res_high_po w=1 l=12
xrl12 um12 tm13 vss sky130_fd_pr__res_high_po w=1 l=12
xrl13 tm13 um14 vss sky130_fd_pr__res_high_po w=1 l=12
xrl14 um14 tm15 vss sky130_fd_pr__res_high_po w=1 l=12
xrl15 tm15 um16 vss sky130_fd_pr__res_high_po w=1 l=12
xrl16 um16 tm17 vss sky130_fd_pr__res_high_po w=1 l=12
xrl17 tm17 um18 vss sky130_fd_pr__res_high_po w=1 l=12
xrl18 um18 tm19 vss sky130_fd_pr__res_high_po w=1 l=12
xrl19 tm19 um20 vss sky130_fd_pr__res_high_po w=1 l=12
xrl20 um20 tm21 vss sky130_fd_pr__res_high_po w=1 l=12
xrl21 tm21 um22 vss sky130_fd_pr__res_high_po w=1 l=12
xrl22 um22 tm23 vss sky130_fd_pr__res_high_po w=1 l=12
xrl23 tm23 um24 vss sky130_fd_pr__res_high_po w=1 l=12
xrl24 um24 tm25 vss sky130_fd_pr__res_high_po w=1 l=12
xrl25 tm25 um26 vss sky130_fd_pr__res_high_po w=1 l=12
xrl26 um26 tm27 vss sky130_fd_pr__res_high_po w=1 l=12
xrl27 tm27 um28 vss sky130_fd_pr__res_high_po w=1 l=12
xrl28 um28 tm29 vss sky130_fd_pr__res_high_po w=1 l=12
xrl29 tm29 um30 vss sky130_fd_pr__res_high_po w=1 l=12
xrl30 um30 tm31 vss sky130_fd_pr__res_high_po w=1 l=12
xrl31 tm31 um32 vss sky130_fd_pr__res_high_po w=1 l=12
xrl32 um32 tm33 vss sky130_fd_pr__res_high_po w=1 l=12
xrl33 tm33 um34 vss sky130_fd_pr__res_high_po w=1 l=12
xrl34 um34 tm35 vss sky130_fd_pr__res_high_po w=1 l=12
xrl35 tm35 um36 vss sky130_fd_pr__res_high_po w=1 l=12
xrl36 um36 tm37 vss sky130_fd_pr__res_high_po w=1 l=12
xrl37 tm37 um38 vss sky130_fd_pr__res_high_po w=1 l=12
xrl38 um38 tm39 vss sky130_fd_pr__res_high_po w=1 l=12
xrl39 tm39 um40 vss sky130_fd_pr__res_high_po w=1 l=12
xrl40 um40 tm41 vss sky130_fd_pr__res_high_po w=1 l=12
xrl41 tm41 um42 vss sky130_fd_pr__res_high_po w=1 l=12
xrl42 um42 tm43 vss sky130_fd_pr__res_high_po w=1 l=12
xrl43 tm43 um44 vss sky130_fd_pr__res_high_po w=1 l=12
xrl44 um44 tm45 vss sky130_fd_pr__res_high_po w=1 l=12
xrl45 tm45 um46 vss sky130_fd_pr__res_high_po w=1 l=12
xrl46 um46 tm47 vss sky130_fd_pr__res_high_po w=1 l=12
xrl47 tm47 vss vss sky130_fd_pr__res_high_po w=1 l=12

* UPPER STRING
* fed at t72 with a copy of the ladder current, so its units keep 1 LSB each
xru1 vrefp t65 vss sky130_fd_pr__res_high_po w=1 l=12
xru2 t65 u66 vss sky130_fd_pr__res_high_po w=1 l=12
xru3 u66 t67 vss sky130_fd_pr__res_high_po w=1 l=12
xru4 t67 t68 vss sky130_fd_pr__res_high_po w=1 l=12
xru5 t68 t69 vss sky130_fd_pr__res_high_po w=1 l=12
xru6 t69 u70 vss sky130_fd_pr__res_high_po w=1 l=12
xru7 u70 t71 vss sky130_fd_pr__res_high_po w=1 l=12
xru8 t71 t72 vss sky130_fd_pr__res_high_po w=1 l=12

* COARSE STRING
* a string of its own, 16 units of 4 LSB, so that the decoupling and the kickback of the coarse
* comparators stay off the folder taps; 32 kOhm units hold it to 1.6 uA
xrc0 vrefn t4 vss sky130_fd_pr__res_high_po w=1 l=96
xrc1 t4 c8 vss sky130_fd_pr__res_high_po w=1 l=96
xrc2 c8 t12 vss sky130_fd_pr__res_high_po w=1 l=96
xrc3 t12 c16 vss sky130_fd_pr__res_high_po w=1 l=96
xrc4 c16 t20 vss sky130_fd_pr__res_high_po w=1 l=96
xrc5 t20 c24 vss sky130_fd_pr__res_high_po w=1 l=96
xrc6 c24 t28 vss sky130_fd_pr__res_high_po w=1 l=96
xrc7 t28 c32 vss sky130_fd_pr__res_high_po w=1 l=96
xrc8 c32 t36 vss sky130_fd_pr__res_high_po w=1 l=96
xrc9 t36 c40 vss sky130_fd_pr__res_high_po w=1 l=96
xrc10 c40 t44 vss sky130_fd_pr__res_high_po w=1 l=96
xrc11 t44 c48 vss sky130_fd_pr__res_high_po w=1 l=96
xrc12 c48 t52 vss sky130_fd_pr__res_high_po w=1 l=96
xrc13 t52 c56 vss sky130_fd_pr__res_high_po w=1 l=96
xrc14 c56 t60 vss sky130_fd_pr__res_high_po w=1 l=96
xrc15 t60 vrefp vss sky130_fd_pr__res_high_po w=1 l=96

* TAP DECOUPLING
* 1 pF on each tap that a coarse or range comparator reads: a bare tap takes tens of mV of
* kickback from the comparator that strobes on it. The range taps sit 4 units from a reference,
* where their capacitors barely slow the main ladder.
xcdtm4 tm4 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcdt4 t4 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcdt12 t12 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcdt20 t20 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcdt28 t28 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcdt36 t36 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcdt44 t44 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcdt52 t52 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcdt60 t60 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcdt68 t68 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* FOLDER TAP DECOUPLING
* Six 30 um units a tap, 10.9 pF at typical and 9.6 pF at low capacitance. A full-scale step of vh
* puts about 13 fC into a tap through each tap-side pair device, and the bare ladder needed over
* 1 us to take it back; with these the taps move by less than 0.3 mV in the settle bench at ss_cold.
* MIM rather than MOS units, because the lowest taps (0.41 V at tap -15) would leave an nfet near
* its threshold.
xcftm15_0 tm15 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcftm15_1 tm15 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcftm15_2 tm15 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcftm15_3 tm15 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcftm15_4 tm15 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcftm15_5 tm15 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcftm13_0 tm13 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcftm13_1 tm13 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcftm13_2 tm13 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcftm13_3 tm13 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcftm13_4 tm13 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcftm13_5 tm13 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcftm11_0 tm11 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcftm11_1 tm11 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcftm11_2 tm11 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcftm11_3 tm11 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcftm11_4 tm11 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcftm11_5 tm11 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcftm9_0 tm9 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcftm9_1 tm9 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcftm9_2 tm9 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcftm9_3 tm9 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcftm9_4 tm9 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcftm9_5 tm9 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcftm7_0 tm7 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcftm7_1 tm7 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcftm7_2 tm7 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcftm7_3 tm7 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcftm7_4 tm7 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcftm7_5 tm7 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcftm5_0 tm5 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcftm5_1 tm5 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcftm5_2 tm5 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcftm5_3 tm5 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcftm5_4 tm5 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcftm5_5 tm5 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcftm3_0 tm3 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcftm3_1 tm3 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcftm3_2 tm3 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcftm3_3 tm3 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcftm3_4 tm3 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcftm3_5 tm3 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcftm1_0 tm1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcftm1_1 tm1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcftm1_2 tm1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcftm1_3 tm1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcftm1_4 tm1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcftm1_5 tm1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft1_0 t1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft1_1 t1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft1_2 t1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft1_3 t1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft1_4 t1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft1_5 t1 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft3_0 t3 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft3_1 t3 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft3_2 t3 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft3_3 t3 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft3_4 t3 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft3_5 t3 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft5_0 t5 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft5_1 t5 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft5_2 t5 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft5_3 t5 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft5_4 t5 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft5_5 t5 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft7_0 t7 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft7_1 t7 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft7_2 t7 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft7_3 t7 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft7_4 t7 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft7_5 t7 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft9_0 t9 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft9_1 t9 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft9_2 t9 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft9_3 t9 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft9_4 t9 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft9_5 t9 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft11_0 t11 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft11_1 t11 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft11_2 t11 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft11_3 t11 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft11_4 t11 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft11_5 t11 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft13_0 t13 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft13_1 t13 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft13_2 t13 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft13_3 t13 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft13_4 t13 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft13_5 t13 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft15_0 t15 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft15_1 t15 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft15_2 t15 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft15_3 t15 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft15_4 t15 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft15_5 t15 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft17_0 t17 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft17_1 t17 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft17_2 t17 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft17_3 t17 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft17_4 t17 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft17_5 t17 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft19_0 t19 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft19_1 t19 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft19_2 t19 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft19_3 t19 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft19_4 t19 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft19_5 t19 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft21_0 t21 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft21_1 t21 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft21_2 t21 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft21_3 t21 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft21_4 t21 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft21_5 t21 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft23_0 t23 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft23_1 t23 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft23_2 t23 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft23_3 t23 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft23_4 t23 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft23_5 t23 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft25_0 t25 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft25_1 t25 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft25_2 t25 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft25_3 t25 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft25_4 t25 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft25_5 t25 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft27_0 t27 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft27_1 t27 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft27_2 t27 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft27_3 t27 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft27_4 t27 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft27_5 t27 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft29_0 t29 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft29_1 t29 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft29_2 t29 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft29_3 t29 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft29_4 t29 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft29_5 t29 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft31_0 t31 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft31_1 t31 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft31_2 t31 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft31_3 t31 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft31_4 t31 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft31_5 t31 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft33_0 t33 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft33_1 t33 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft33_2 t33 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft33_3 t33 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft33_4 t33 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft33_5 t33 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft35_0 t35 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft35_1 t35 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft35_2 t35 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft35_3 t35 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft35_4 t35 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft35_5 t35 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft37_0 t37 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft37_1 t37 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft37_2 t37 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft37_3 t37 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft37_4 t37 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft37_5 t37 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft39_0 t39 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft39_1 t39 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft39_2 t39 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft39_3 t39 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft39_4 t39 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft39_5 t39 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft41_0 t41 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft41_1 t41 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft41_2 t41 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft41_3 t41 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft41_4 t41 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft41_5 t41 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft43_0 t43 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft43_1 t43 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft43_2 t43 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft43_3 t43 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft43_4 t43 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft43_5 t43 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft45_0 t45 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft45_1 t45 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft45_2 t45 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft45_3 t45 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft45_4 t45 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft45_5 t45 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft47_0 t47 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft47_1 t47 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft47_2 t47 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft47_3 t47 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft47_4 t47 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft47_5 t47 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft49_0 t49 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft49_1 t49 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft49_2 t49 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft49_3 t49 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft49_4 t49 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft49_5 t49 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft51_0 t51 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft51_1 t51 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft51_2 t51 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft51_3 t51 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft51_4 t51 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft51_5 t51 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft53_0 t53 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft53_1 t53 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft53_2 t53 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft53_3 t53 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft53_4 t53 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft53_5 t53 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft55_0 t55 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft55_1 t55 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft55_2 t55 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft55_3 t55 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft55_4 t55 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft55_5 t55 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft57_0 t57 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft57_1 t57 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft57_2 t57 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft57_3 t57 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft57_4 t57 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft57_5 t57 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft59_0 t59 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft59_1 t59 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft59_2 t59 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft59_3 t59 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft59_4 t59 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft59_5 t59 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft61_0 t61 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft61_1 t61 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft61_2 t61 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft61_3 t61 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft61_4 t61 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft61_5 t61 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft63_0 t63 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft63_1 t63 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft63_2 t63 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft63_3 t63 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft63_4 t63 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft63_5 t63 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft65_0 t65 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft65_1 t65 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft65_2 t65 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft65_3 t65 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft65_4 t65 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft65_5 t65 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft67_0 t67 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft67_1 t67 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft67_2 t67 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft67_3 t67 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft67_4 t67 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft67_5 t67 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft69_0 t69 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft69_1 t69 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft69_2 t69 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft69_3 t69 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft69_4 t69 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft69_5 t69 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft71_0 t71 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft71_1 t71 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft71_2 t71 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft71_3 t71 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft71_4 t71 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcft71_5 t71 vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* WIRE ESTIMATES
* each used tap runs about 150 um of metal 1 to its pair or comparator
cwtm15 tm15 vss 15f
cwtm13 tm13 vss 15f
cwtm11 tm11 vss 15f
cwtm9 tm9 vss 15f
cwtm7 tm7 vss 15f
cwtm5 tm5 vss 15f
cwtm4 tm4 vss 15f
cwtm3 tm3 vss 15f
cwtm1 tm1 vss 15f
cwt1 t1 vss 15f
cwt3 t3 vss 15f
cwt4 t4 vss 15f
cwt5 t5 vss 15f
cwt7 t7 vss 15f
cwt9 t9 vss 15f
cwt11 t11 vss 15f
cwt12 t12 vss 15f
cwt13 t13 vss 15f
cwt15 t15 vss 15f
cwt17 t17 vss 15f
cwt19 t19 vss 15f
cwt20 t20 vss 15f
cwt21 t21 vss 15f
cwt23 t23 vss 15f
cwt25 t25 vss 15f
cwt27 t27 vss 15f
cwt28 t28 vss 15f
cwt29 t29 vss 15f
cwt31 t31 vss 15f
cwt33 t33 vss 15f
cwt35 t35 vss 15f
cwt36 t36 vss 15f
cwt37 t37 vss 15f
cwt39 t39 vss 15f
cwt41 t41 vss 15f
cwt43 t43 vss 15f
cwt44 t44 vss 15f
cwt45 t45 vss 15f
cwt47 t47 vss 15f
cwt49 t49 vss 15f
cwt51 t51 vss 15f
cwt52 t52 vss 15f
cwt53 t53 vss 15f
cwt55 t55 vss 15f
cwt57 t57 vss 15f
cwt59 t59 vss 15f
cwt60 t60 vss 15f
cwt61 t61 vss 15f
cwt63 t63 vss 15f
cwt65 t65 vss 15f
cwt67 t67 vss 15f
cwt68 t68 vss 15f
cwt69 t69 vss 15f
cwt71 t71 vss 15f

.ends damfi_ladder
