.subckt damfi_clkgen clk rst_n pd strobe coarse_strobe track track_b clk_enc rst_enc_n vdd vss

* INPUT BUFFER
* Each delay is a res_high_po and cap_mim_m3_1 ramp that starts on the CLK rising edge
* and is cleared at once on the falling edge. The three ramps share one resistor length and
* differ only in capacitance, so their delays keep their order at every corner.
xinp0 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; input stage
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
xsgn2 sgmid slate_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND pull-down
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
xcgn2 cgmid clate_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND pull-down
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

.ends damfi_clkgen
