.subckt damfi_clkgen clk strobe track track_b clk_enc vdd vss

* INPUT BUFFER
* Both delays are a res_high_po and cap_mim_m3_1 ramp that starts on the CLK rising edge
* and is cleared at once on the falling edge. Only the rising edge is delayed, so each
* output is CLK gated by a late copy of itself.
xinp0 clkb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; input stage
xinn0 clkb clk vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; input stage
xinp1 clkd clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; true clock
xinn1 clkd clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; true clock

* ENCODER CLOCK
xencp clk_enc clkb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; seven flip-flop clock pins
xencn clk_enc clkb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; seven flip-flop clock pins

* STROBE DELAY, ABOUT 30 NS
xsdp sdtop clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; charges through the resistor
xsdr sdtop sramp vss sky130_fd_pr__res_high_po w=0.35 l=375 ; about 375 kOhm
xsdc sramp vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; about 0.1 pF
xsdn sramp clkb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; clears the ramp on the falling edge
xsdip slate_b sramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, little crowbar on the ramp
xsdin slate_b sramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, little crowbar on the ramp

* STROBE GATE AND DRIVER
xsgp1 strobe_b clkd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND pull-up
xsgp2 strobe_b slate_b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND pull-up
xsgn1 strobe_b clkd sgmid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND pull-down
xsgn2 sgmid slate_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND pull-down
xsdrp strobe strobe_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; eighteen strobe inputs
xsdrn strobe strobe_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; eighteen strobe inputs

* TRACK DELAY, ABOUT 10 NS
xtdp tdtop clkb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; charges through the resistor
xtdr tdtop tramp vss sky130_fd_pr__res_high_po w=0.35 l=175 ; about 175 kOhm
xtdc tramp vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; about 50 fF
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

.ends damfi_clkgen
