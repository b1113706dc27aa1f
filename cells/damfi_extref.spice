.subckt damfi_extref vrefn iout pd vdd vss

* REPLICA STRING
* 96 units carry half the ladder current, which halves the replica's own power.
xr1 top r1 vss sky130_fd_pr__res_high_po w=1 l=12 ; ladder unit
xr2 r1 r2 vss sky130_fd_pr__res_high_po w=1 l=12
xr3 r2 r3 vss sky130_fd_pr__res_high_po w=1 l=12
xr4 r3 r4 vss sky130_fd_pr__res_high_po w=1 l=12
xr5 r4 r5 vss sky130_fd_pr__res_high_po w=1 l=12
xr6 r5 r6 vss sky130_fd_pr__res_high_po w=1 l=12
xr7 r6 r7 vss sky130_fd_pr__res_high_po w=1 l=12
xr8 r7 r8 vss sky130_fd_pr__res_high_po w=1 l=12
xr9 r8 r9 vss sky130_fd_pr__res_high_po w=1 l=12
xr10 r9 r10 vss sky130_fd_pr__res_high_po w=1 l=12
xr11 r10 r11 vss sky130_fd_pr__res_high_po w=1 l=12
xr12 r11 r12 vss sky130_fd_pr__res_high_po w=1 l=12
xr13 r12 r13 vss sky130_fd_pr__res_high_po w=1 l=12
xr14 r13 r14 vss sky130_fd_pr__res_high_po w=1 l=12
xr15 r14 r15 vss sky130_fd_pr__res_high_po w=1 l=12
xr16 r15 r16 vss sky130_fd_pr__res_high_po w=1 l=12
xr17 r16 r17 vss sky130_fd_pr__res_high_po w=1 l=12
xr18 r17 r18 vss sky130_fd_pr__res_high_po w=1 l=12
xr19 r18 r19 vss sky130_fd_pr__res_high_po w=1 l=12
xr20 r19 r20 vss sky130_fd_pr__res_high_po w=1 l=12
xr21 r20 r21 vss sky130_fd_pr__res_high_po w=1 l=12
xr22 r21 r22 vss sky130_fd_pr__res_high_po w=1 l=12
xr23 r22 r23 vss sky130_fd_pr__res_high_po w=1 l=12
xr24 r23 r24 vss sky130_fd_pr__res_high_po w=1 l=12
xr25 r24 r25 vss sky130_fd_pr__res_high_po w=1 l=12
xr26 r25 r26 vss sky130_fd_pr__res_high_po w=1 l=12
xr27 r26 r27 vss sky130_fd_pr__res_high_po w=1 l=12
xr28 r27 r28 vss sky130_fd_pr__res_high_po w=1 l=12
xr29 r28 r29 vss sky130_fd_pr__res_high_po w=1 l=12
xr30 r29 r30 vss sky130_fd_pr__res_high_po w=1 l=12
xr31 r30 r31 vss sky130_fd_pr__res_high_po w=1 l=12
xr32 r31 r32 vss sky130_fd_pr__res_high_po w=1 l=12
xr33 r32 r33 vss sky130_fd_pr__res_high_po w=1 l=12
xr34 r33 r34 vss sky130_fd_pr__res_high_po w=1 l=12
xr35 r34 r35 vss sky130_fd_pr__res_high_po w=1 l=12
xr36 r35 r36 vss sky130_fd_pr__res_high_po w=1 l=12
xr37 r36 r37 vss sky130_fd_pr__res_high_po w=1 l=12
xr38 r37 r38 vss sky130_fd_pr__res_high_po w=1 l=12
xr39 r38 r39 vss sky130_fd_pr__res_high_po w=1 l=12
xr40 r39 r40 vss sky130_fd_pr__res_high_po w=1 l=12
xr41 r40 r41 vss sky130_fd_pr__res_high_po w=1 l=12
xr42 r41 r42 vss sky130_fd_pr__res_high_po w=1 l=12
xr43 r42 r43 vss sky130_fd_pr__res_high_po w=1 l=12
xr44 r43 r44 vss sky130_fd_pr__res_high_po w=1 l=12
xr45 r44 r45 vss sky130_fd_pr__res_high_po w=1 l=12
xr46 r45 r46 vss sky130_fd_pr__res_high_po w=1 l=12
xr47 r46 r47 vss sky130_fd_pr__res_high_po w=1 l=12
xr48 r47 r48 vss sky130_fd_pr__res_high_po w=1 l=12
xr49 r48 r49 vss sky130_fd_pr__res_high_po w=1 l=12
xr50 r49 r50 vss sky130_fd_pr__res_high_po w=1 l=12
xr51 r50 r51 vss sky130_fd_pr__res_high_po w=1 l=12
xr52 r51 r52 vss sky130_fd_pr__res_high_po w=1 l=12
xr53 r52 r53 vss sky130_fd_pr__res_high_po w=1 l=12
xr54 r53 r54 vss sky130_fd_pr__res_high_po w=1 l=12
xr55 r54 r55 vss sky130_fd_pr__res_high_po w=1 l=12
xr56 r55 r56 vss sky130_fd_pr__res_high_po w=1 l=12
xr57 r56 r57 vss sky130_fd_pr__res_high_po w=1 l=12
xr58 r57 r58 vss sky130_fd_pr__res_high_po w=1 l=12
xr59 r58 r59 vss sky130_fd_pr__res_high_po w=1 l=12
xr60 r59 r60 vss sky130_fd_pr__res_high_po w=1 l=12
xr61 r60 r61 vss sky130_fd_pr__res_high_po w=1 l=12
xr62 r61 r62 vss sky130_fd_pr__res_high_po w=1 l=12
xr63 r62 r63 vss sky130_fd_pr__res_high_po w=1 l=12
xr64 r63 r64 vss sky130_fd_pr__res_high_po w=1 l=12
xr65 r64 r65 vss sky130_fd_pr__res_high_po w=1 l=12
xr66 r65 r66 vss sky130_fd_pr__res_high_po w=1 l=12
xr67 r66 r67 vss sky130_fd_pr__res_high_po w=1 l=12
xr68 r67 r68 vss sky130_fd_pr__res_high_po w=1 l=12
xr69 r68 r69 vss sky130_fd_pr__res_high_po w=1 l=12
xr70 r69 r70 vss sky130_fd_pr__res_high_po w=1 l=12
xr71 r70 r71 vss sky130_fd_pr__res_high_po w=1 l=12
xr72 r71 r72 vss sky130_fd_pr__res_high_po w=1 l=12
xr73 r72 r73 vss sky130_fd_pr__res_high_po w=1 l=12
xr74 r73 r74 vss sky130_fd_pr__res_high_po w=1 l=12
xr75 r74 r75 vss sky130_fd_pr__res_high_po w=1 l=12
xr76 r75 r76 vss sky130_fd_pr__res_high_po w=1 l=12
xr77 r76 r77 vss sky130_fd_pr__res_high_po w=1 l=12
xr78 r77 r78 vss sky130_fd_pr__res_high_po w=1 l=12
xr79 r78 r79 vss sky130_fd_pr__res_high_po w=1 l=12
xr80 r79 r80 vss sky130_fd_pr__res_high_po w=1 l=12
xr81 r80 r81 vss sky130_fd_pr__res_high_po w=1 l=12
xr82 r81 r82 vss sky130_fd_pr__res_high_po w=1 l=12
xr83 r82 r83 vss sky130_fd_pr__res_high_po w=1 l=12
xr84 r83 r84 vss sky130_fd_pr__res_high_po w=1 l=12
xr85 r84 r85 vss sky130_fd_pr__res_high_po w=1 l=12
xr86 r85 r86 vss sky130_fd_pr__res_high_po w=1 l=12
xr87 r86 r87 vss sky130_fd_pr__res_high_po w=1 l=12
xr88 r87 r88 vss sky130_fd_pr__res_high_po w=1 l=12
xr89 r88 r89 vss sky130_fd_pr__res_high_po w=1 l=12
xr90 r89 r90 vss sky130_fd_pr__res_high_po w=1 l=12
xr91 r90 r91 vss sky130_fd_pr__res_high_po w=1 l=12
xr92 r91 r92 vss sky130_fd_pr__res_high_po w=1 l=12
xr93 r92 r93 vss sky130_fd_pr__res_high_po w=1 l=12
xr94 r93 r94 vss sky130_fd_pr__res_high_po w=1 l=12
xr95 r94 r95 vss sky130_fd_pr__res_high_po w=1 l=12
xr96 r95 bottom vss sky130_fd_pr__res_high_po w=1 l=12

* FOLLOWERS
* Each sits in its own well tied to its source, so the two gate-source drops cancel without body effect.
xtop0 cascbias vrefn top top sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; same density as xbot0 to xbot3
xtop1 cascbias vrefn top top sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbot0 sense vss bottom bottom sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; carries the replica current
xbot1 sense vss bottom bottom sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbot2 sense vss bottom bottom sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbot3 sense vss bottom bottom sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* REPLICA CURRENT SENSE
* The sinks are cascoded from the cascode bias below, because their drains sit near 1 V while the diode sits near 0.35 V.
xsense0 sense sense vss vss sky130_fd_pr__nfet_01v8_lvt w=28 l=2.8 ad=8.12 as=8.12 pd=56.58 ps=56.58 ; eight units, diode
xsense1 sense sense vss vss sky130_fd_pr__nfet_01v8_lvt w=28 l=2.8 ad=8.12 as=8.12 pd=56.58 ps=56.58
xsense2 sense sense vss vss sky130_fd_pr__nfet_01v8_lvt w=28 l=2.8 ad=8.12 as=8.12 pd=56.58 ps=56.58
xsense3 sense sense vss vss sky130_fd_pr__nfet_01v8_lvt w=28 l=2.8 ad=8.12 as=8.12 pd=56.58 ps=56.58
xsense4 sense sense vss vss sky130_fd_pr__nfet_01v8_lvt w=28 l=2.8 ad=8.12 as=8.12 pd=56.58 ps=56.58
xsense5 sense sense vss vss sky130_fd_pr__nfet_01v8_lvt w=28 l=2.8 ad=8.12 as=8.12 pd=56.58 ps=56.58
xsense6 sense sense vss vss sky130_fd_pr__nfet_01v8_lvt w=28 l=2.8 ad=8.12 as=8.12 pd=56.58 ps=56.58
xsense7 sense sense vss vss sky130_fd_pr__nfet_01v8_lvt w=28 l=2.8 ad=8.12 as=8.12 pd=56.58 ps=56.58

* CASCODE BIAS
* The top follower current runs through a cascode unit over a diode unit, both at the sense density,
* so every sink foot sits at the sense voltage and the top follower drain sits near the bottom follower's.
xcbias0 cascbias cascbias cbfoot vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6 ; cascode unit
xcbias1 cascbias cascbias cbfoot vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6
xcbias2 cascbias cascbias cbfoot vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6
xcbias3 cascbias cascbias cbfoot vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6
xcbfoot0 cbfoot cbfoot vss vss sky130_fd_pr__nfet_01v8_lvt w=28 l=2.8 ad=8.12 as=8.12 pd=56.58 ps=56.58 ; diode unit
xcbfoot1 cbfoot cbfoot vss vss sky130_fd_pr__nfet_01v8_lvt w=28 l=2.8 ad=8.12 as=8.12 pd=56.58 ps=56.58
xcbfoot2 cbfoot cbfoot vss vss sky130_fd_pr__nfet_01v8_lvt w=28 l=2.8 ad=8.12 as=8.12 pd=56.58 ps=56.58
xcbfoot3 cbfoot cbfoot vss vss sky130_fd_pr__nfet_01v8_lvt w=28 l=2.8 ad=8.12 as=8.12 pd=56.58 ps=56.58

* MIRROR SINKS
* Every mirror unit has four times the area of the first design, and the reference branch carries
* the whole replica current into four pfet units. Together they cut the mirror's share of the
* extension error by about two. The nfet units are wide rather than long, so the sense node sits
* low enough to leave the bottom follower 0.13 V at fs and 105 C, where it dropped out before.
* Larger units slow the loop, and the start-up at ss_hot sets how far this can go.
xsrefcas0 refgate cascbias reffoot vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6 ; reference branch, the whole replica current
xsrefcas1 refgate cascbias reffoot vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6
xsrefcas2 refgate cascbias reffoot vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6
xsrefcas3 refgate cascbias reffoot vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6
xsrefcas4 refgate cascbias reffoot vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6
xsrefcas5 refgate cascbias reffoot vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6
xsrefcas6 refgate cascbias reffoot vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6
xsrefcas7 refgate cascbias reffoot vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6
xsref0 reffoot sense vss vss sky130_fd_pr__nfet_01v8_lvt w=28 l=2.8 ad=8.12 as=8.12 pd=56.58 ps=56.58
xsref1 reffoot sense vss vss sky130_fd_pr__nfet_01v8_lvt w=28 l=2.8 ad=8.12 as=8.12 pd=56.58 ps=56.58
xsref2 reffoot sense vss vss sky130_fd_pr__nfet_01v8_lvt w=28 l=2.8 ad=8.12 as=8.12 pd=56.58 ps=56.58
xsref3 reffoot sense vss vss sky130_fd_pr__nfet_01v8_lvt w=28 l=2.8 ad=8.12 as=8.12 pd=56.58 ps=56.58
xsref4 reffoot sense vss vss sky130_fd_pr__nfet_01v8_lvt w=28 l=2.8 ad=8.12 as=8.12 pd=56.58 ps=56.58
xsref5 reffoot sense vss vss sky130_fd_pr__nfet_01v8_lvt w=28 l=2.8 ad=8.12 as=8.12 pd=56.58 ps=56.58
xsref6 reffoot sense vss vss sky130_fd_pr__nfet_01v8_lvt w=28 l=2.8 ad=8.12 as=8.12 pd=56.58 ps=56.58
xsref7 reffoot sense vss vss sky130_fd_pr__nfet_01v8_lvt w=28 l=2.8 ad=8.12 as=8.12 pd=56.58 ps=56.58
xsfeedcas0 feedgate cascbias feedfoot vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6 ; top feed branch
xsfeedcas1 feedgate cascbias feedfoot vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6
xsfeed0 feedfoot sense vss vss sky130_fd_pr__nfet_01v8_lvt w=28 l=2.8 ad=8.12 as=8.12 pd=56.58 ps=56.58
xsfeed1 feedfoot sense vss vss sky130_fd_pr__nfet_01v8_lvt w=28 l=2.8 ad=8.12 as=8.12 pd=56.58 ps=56.58
xslvlcas0 lvlgate cascbias lvlfoot vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6 ; level tap on the output
xslvlcas1 lvlgate cascbias lvlfoot vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=80.6 ps=80.6
xslvl0 lvlfoot sense vss vss sky130_fd_pr__nfet_01v8_lvt w=28 l=2.8 ad=8.12 as=8.12 pd=56.58 ps=56.58
xslvl1 lvlfoot sense vss vss sky130_fd_pr__nfet_01v8_lvt w=28 l=2.8 ad=8.12 as=8.12 pd=56.58 ps=56.58

* TOP FEED
xfeeddiode feedgate feedgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; four units
xfeed0 top feedgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; six units, replica plus top follower current
xfeed1 top feedgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfeed2 top feedgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfeed3 top feedgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfeed4 top feedgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xfeed5 top feedgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58

* DRAIN-MATCHED REFERENCE
* The cascode holds the reference drain at the output voltage, because the output unit has only 0.12 V at 1.62 V
* and a copy with unequal drain voltage would be several percent short there.
xref refdrain refgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; one unit
xref1 refdrain refgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xref2 refdrain refgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xref3 refdrain refgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrefcas refgate lvlgate refdrain refdrain sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; four units at the density of xlvl
xrefcas1 refgate lvlgate refdrain refdrain sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefcas2 refgate lvlgate refdrain refdrain sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrefcas3 refgate lvlgate refdrain refdrain sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xlvl lvlgate lvlgate iout iout sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; output voltage less one drop
* While VDD is below the output, the sink drags the reference gate low. The clamp lifts it from the
* level tap as soon as the output rises, and is reverse biased in normal operation.
xclamp refgate refgate lvlgate vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; off once the reference runs

* OUTPUT
xout0 iout refgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; nine units, ladder current plus level tap
xout1 iout refgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xout2 iout refgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xout3 iout refgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xout4 iout refgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xout5 iout refgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xout6 iout refgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xout7 iout refgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58
xout8 iout refgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=8 ad=2.9 as=2.9 pd=20.58 ps=20.58

* START-UP
xkickload0 kick vss kick1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; weak pull-up, four in series
xkickload1 kick1 vss kick2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkickload2 kick2 vss kick3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkickload3 kick3 vss kickfeed vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkicksense0 kick cbfoot vss vss sky130_fd_pr__nfet_01v8_lvt w=28 l=2.8 ad=8.12 as=8.12 pd=56.58 ps=56.58 ; top follower current clears the kick
xkicksense1 kick cbfoot vss vss sky130_fd_pr__nfet_01v8_lvt w=28 l=2.8 ad=8.12 as=8.12 pd=56.58 ps=56.58
xkicksense2 kick cbfoot vss vss sky130_fd_pr__nfet_01v8_lvt w=28 l=2.8 ad=8.12 as=8.12 pd=56.58 ps=56.58
xkicksense3 kick cbfoot vss vss sky130_fd_pr__nfet_01v8_lvt w=28 l=2.8 ad=8.12 as=8.12 pd=56.58 ps=56.58
xkick feedgate kick vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; turns the top feed on

* POWER-DOWN
* The replica string and the cascode bias are emptied as well, because after a short pulse the
* charge left on them clears the kick before the loop runs. As PD falls, pdb lifts the kick
* through xpdrelease, so the restart does not wait for the weak pull-up.
xpdinvn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; local inverter, drives gates only
xpdinvp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdref refgate pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds idle gates, nothing pulls against it
xpdfeed feedgate pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdsense sense pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdtop top pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; the string is idle, so a small device empties it
xpdcasc cascbias pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdkickfeed kickfeed pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; in series with the weak pull-up, adds no drop
xpdkick kick pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds the kick once its pull-up is off
xpdrelease kick pdb sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; about 0.2 pF, lifts the heavier kick node above 1 V
.ends damfi_extref
