.subckt damfi_cmp_fine inp inn strobe outp outn vtail pd vdd vss

* PREAMPLIFIER
* A static pair ahead of the latch keeps the latch's gate charge off the ring. Drawn from the
* ring at every strobe, that charge moved each comparator's inputs by several mV before its
* latch decided, and the folder and interpolated nodes, loaded unequally once the core is
* drawn, passed it on to their neighbours as 0.6 to 0.9 LSB of threshold error.
xpt ptail vtail vss vss sky130_fd_pr__nfet_01v8 w=4.25 l=8 ad=1.2325 as=1.2325 pd=9.08 ps=9.08 ; 0.3 uA, a quarter of a folder tail
xpp an inp ptail vss sky130_fd_pr__nfet_01v8 w=20 l=1.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 30 um2, offset against ring load
xpn ap inn ptail vss sky130_fd_pr__nfet_01v8 w=20 l=1.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; 30 um2, offset against ring load
xrp ap vdd vss sky130_fd_pr__res_xhigh_po_0p69 l=480 ; about 1.5 MOhm, gain near 5
xrn an vdd vss sky130_fd_pr__res_xhigh_po_0p69 l=480 ; about 1.5 MOhm, gain near 5

* ISOLATION SWITCHES
* The switches open on the strobe and the latch tail turns on 0.5 to 1 ns later, so
* the latch decides on the charge held on its own gates. Its source falls to VSS as it
* regenerates and pulls those gates down by about 1 V, which the preamplifier outputs
* never see. The switches close only after the tail has turned off again.
xswp ap open gp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, little charge to inject
xswn an open gn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum, little charge to inject

* STROBE TIMING
* clock drives the latch tail. It rises after open, through the slow pull-up of xd2p, and
* falls with the strobe. open falls only once late_b has risen behind clock.
xd1p early_b strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; light strobe load
xd1n early_b strobe vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; light strobe load
xd2p early early_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; slow rise delays the tail
xd2n early early_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; fast fall ends the tail with the strobe
xd3p clock_b early vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xd3n clock_b early vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum
xd4p clock clock_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives the tail and xd5
xd4n clock clock_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; drives the tail and xd5
xd5p late_b clock vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; slow, holds open after the tail
xd5n late_b clock vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; slow, holds open after the tail
xo1p open early_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; NAND pull-up
xo2p open late_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; NAND pull-up
xo1n open early_b omid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; NAND pull-down
xo2n omid late_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; NAND pull-down

* LATCH TAIL AND INPUT PAIR
* The tail is kept weak so the pair integrates near weak inversion, which raises its gain
* over the latch offset. Reset devices and output buffers are long because their own
* mismatch reached the input through the reset release and the load on xp and xn.
xtail tail clock vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; moderate current, pair near weak inversion
xinp sp gp tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; offset divided by the preamplifier gain
xinn sn gn tail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; offset divided by the preamplifier gain

* REGENERATIVE LATCH
xlatp xp xn sp vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long for matching
xlatn xn xp sn vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long for matching
xlupp xp xn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long for matching
xlupn xn xp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long for matching

* RESET
xrxp xp strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long, so its release matches its twin
xrxn xn strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long, so its release matches its twin
xrsp sp strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long, so its release matches its twin
xrsn sn strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; long, so its release matches its twin

* OUTPUT BUFFERS
* Buffers keep the latch state off xp and xn. A NAND input loads its driver by an amount
* that depends on the other input, which would leave the previous decision as an offset.
xbufp1 xpb xp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; small load on xp
xbufn1 xpb xp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; small load on xp
xbufp2 setn xpb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives the latch
xbufn2 setn xpb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; drives the latch
xbufp3 xnb xn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; small load on xn
xbufn3 xnb xn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; small load on xn
xbufp4 resetn xnb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; drives the latch
xbufn4 resetn xnb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; drives the latch

* SR LATCH
xsrp1 outp setn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND pull-up
xsrp2 outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND pull-up
xsrp3 outp setn midp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND pull-down
xsrp4 midp outn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND pull-down
xsrn1 outn resetn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND pull-up
xsrn2 outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND pull-up
xsrn3 outn resetn midn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND pull-down
xsrn4 midn outp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; NAND pull-down

* POWER-DOWN
* PD pulls outp low and outn follows high through its NAND. A set still held by the StrongARM
* fights it only until the strobe, which PD ends at once, lets the latch reset.
xpdn outp pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as the NAND pull-down

.ends damfi_cmp_fine
