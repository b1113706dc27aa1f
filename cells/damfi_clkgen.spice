.subckt damfi_clkgen clk rst_n pd strobe coarse_strobe track track_b clk_enc rst_enc_n vdd vss

* INPUT GATE
* Each delay is a res_high_po and cap_mim_m3_1 ramp that starts on the CLK rising edge
* and is cleared at once on the falling edge. The three ramps share one resistor length and
* differ only in capacitance, so their delays keep their order at every corner.
* The gate is a NOR with asleep (xinp2, xinn2 below), which holds the phases as in a long
* CLK high during power-down. The CLK pmos sits next to the output, so a running CLK finds
* no node there to charge from VDD.
xinp0 clkb clk inmid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair, as strong as one 1 um pmos
xinn0 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; input stage
xinp1 clkd clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; true clock
xinn1 clkd clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; true clock

* ENCODER CLOCK
xencp clk_enc clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; seven flip-flop clock pins
xencn clk_enc clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; seven flip-flop clock pins

* FINE STROBE DELAY, ABOUT 27 NS
xsdp sdtop clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; charges through the resistor
xsdr sdtop sramp vss sky130_fd_pr__res_high_po w=0.35 l=375 ; about 375 kOhm
xsdc sramp vss sky130_fd_pr__cap_mim_m3_1 w=6.4 l=6.4 ; about 0.1 pF
xsdn sramp clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; clears the ramp on the falling edge
xsdip slate_b sramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, little crowbar on the ramp
xsdin slate_b sramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, little crowbar on the ramp

* STROBE GATE AND DRIVER
xsgp1 strobe_b clkd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND pull-up
xsgp2 strobe_b slate_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND pull-up
xsgn1 strobe_b clkd sgmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND pull-down
xsgn2 sgmid slate_b sgfoot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND pull-down
xsdrp strobe strobe_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; eight fine strobe inputs
xsdrn strobe strobe_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; eight fine strobe inputs

* COARSE STROBE END, ABOUT 34 NS
xcdp cdtop clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; charges through the resistor
xcdr cdtop cramp vss sky130_fd_pr__res_high_po w=0.35 l=375 ; about 375 kOhm
xcdc cramp vss sky130_fd_pr__cap_mim_m3_1 w=8.3 l=8.3 ; about 0.15 pF
xcdn cramp clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; clears the ramp on the falling edge
xcdip clate_b cramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, little crowbar on the ramp
xcdin clate_b cramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, little crowbar on the ramp

* COARSE STROBE GATE AND DRIVER
* The coarse and range comparators decide between the end of the fine strobe and the
* coarse ramp, so their kick on vh lands after the fine latches have regenerated.
xslp slate slate_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, little crowbar current
xsln slate slate_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, little crowbar current
xcgp1 coarse_b slate vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND pull-up
xcgp2 coarse_b clate_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND pull-up
xcgn1 coarse_b slate cgmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND pull-down
xcgn2 cgmid clate_b cgfoot vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND pull-down
xcsp coarse_strobe coarse_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; ten strobe inputs
xcsn coarse_strobe coarse_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; ten strobe inputs

* TRACK DELAY, ABOUT 38 NS
* The switch closes only after every comparator has reset, so no decision is under way
* when vh moves.
xtdp tdtop clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; charges through the resistor
xtdr tdtop tramp vss sky130_fd_pr__res_high_po w=0.35 l=375 ; about 375 kOhm
xtdc tramp vss sky130_fd_pr__cap_mim_m3_1 w=9 l=9 ; about 0.17 pF
xtdn tramp clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; clears the ramp on the falling edge
xtdip tearly_b tramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, little crowbar on the ramp
xtdin tearly_b tramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, little crowbar on the ramp

* TRACK GATE AND DRIVERS
xtgp1 tgmid clkb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; NOR pull-up
xtgp2 track_i tearly_b tgmid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; NOR pull-up
xtgn1 track_i clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; NOR pull-down
xtgn2 track_i tearly_b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; NOR pull-down
xtbp track_b track_i vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; switch gates and dummies
xtbn track_b track_i vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch gates and dummies
xttp track track_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; switch gates and dummies
xttn track track_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; switch gates and dummies

* ENCODER RESET
xrip rst_b rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xrin rst_b rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xrgp1 rgmid rst_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; NOR pull-up
xrgp2 rst_enc_n pd rgmid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; NOR pull-up
xrgn1 rst_enc_n rst_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; NOR pull-down, seven reset pins
xrgn2 rst_enc_n pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; NOR pull-down, seven reset pins

* POWER-DOWN
* New devices sit at the end of the cell, so the mismatch draws of those above keep their
* order. PD sets asleep at once. asleep clears only at a CLK rising edge that follows a CLK low
* with PD low (armed), so the first hold edge after power-down comes after a whole track phase.
* Neither clock gate below switches while PD is high, and CLK then moves only their gates.
xinp2 inmid asleep vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; series pair, as strong as one 1 um pmos
xinn2 clkb asleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static while running

* strobe masks
* awake completes the strobe and coarse gates as third inputs, so PD ends a strobe at once and
* no strobe follows the internal rising edge that PD makes in the hold phase.
xsgp3 strobe_b awake vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static while running
xsgn3 sgfoot awake vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; wide, keeps the strobe edge with three in series
xcgp3 coarse_b awake vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, static while running
xcgn3 cgfoot awake vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; wide, keeps the strobe edge with three in series

* release clock
* clklow is high while CLK is low and PD is low. The PD pmos sits at VDD for the same reason
* as in the input gate.
xlkp1 lkmid pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum NOR pull-up
xlkp2 clklow clk lkmid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum NOR pull-up
xlkn1 clklow clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xlkn2 clklow pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum

* armed, set by clklow, cleared by PD
xarp1 armid pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum NOR pull-up
xarp2 armed armed_b armid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum NOR pull-up
xarn1 armed armed_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xarn2 armed pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xabp1 abmid clklow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum NOR pull-up
xabp2 armed_b armed abmid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum NOR pull-up
xabn1 armed_b armed vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xabn2 armed_b clklow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum

* wake, high while armed and CLK high
xwkp1 wkmid armed_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum NOR pull-up
xwkp2 wake clklow wkmid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum NOR pull-up
xwkn1 wake clklow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xwkn2 wake armed_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum

* asleep, set by PD, cleared by wake
xslp1 slmid wake vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum NOR pull-up
xslp2 asleep awake slmid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum NOR pull-up
xsln1 asleep awake vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xsln2 asleep wake vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xawp1 awmid pd vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; drives the two strobe masks
xawp2 awake asleep awmid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 ; drives the two strobe masks
xawn1 awake asleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xawn2 awake pd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; ends a strobe quickly on PD

.ends damfi_clkgen
