.subckt damfi_interp n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 vss

* RING
* each segment two 32 kOhm halves, 64 kOhm like a folder load: odd nodes sit midway between
* folders, and a segment equal to R_L keeps the ring's slowest mode near 36 ns at ss_cold
xr0a n0 s0 vss sky130_fd_pr__res_high_po_1p41 l=137.6
xr0b s0 n1 vss sky130_fd_pr__res_high_po_1p41 l=137.6
xr1a n1 s1 vss sky130_fd_pr__res_high_po_1p41 l=137.6
xr1b s1 n2 vss sky130_fd_pr__res_high_po_1p41 l=137.6
xr2a n2 s2 vss sky130_fd_pr__res_high_po_1p41 l=137.6
xr2b s2 n3 vss sky130_fd_pr__res_high_po_1p41 l=137.6
xr3a n3 s3 vss sky130_fd_pr__res_high_po_1p41 l=137.6
xr3b s3 n4 vss sky130_fd_pr__res_high_po_1p41 l=137.6
xr4a n4 s4 vss sky130_fd_pr__res_high_po_1p41 l=137.6
xr4b s4 n5 vss sky130_fd_pr__res_high_po_1p41 l=137.6
xr5a n5 s5 vss sky130_fd_pr__res_high_po_1p41 l=137.6
xr5b s5 n6 vss sky130_fd_pr__res_high_po_1p41 l=137.6
xr6a n6 s6 vss sky130_fd_pr__res_high_po_1p41 l=137.6
xr6b s6 n7 vss sky130_fd_pr__res_high_po_1p41 l=137.6
xr7a n7 s7 vss sky130_fd_pr__res_high_po_1p41 l=137.6
xr7b s7 n8 vss sky130_fd_pr__res_high_po_1p41 l=137.6
xr8a n8 s8 vss sky130_fd_pr__res_high_po_1p41 l=137.6
xr8b s8 n9 vss sky130_fd_pr__res_high_po_1p41 l=137.6
xr9a n9 s9 vss sky130_fd_pr__res_high_po_1p41 l=137.6
xr9b s9 n10 vss sky130_fd_pr__res_high_po_1p41 l=137.6
xr10a n10 s10 vss sky130_fd_pr__res_high_po_1p41 l=137.6
xr10b s10 n11 vss sky130_fd_pr__res_high_po_1p41 l=137.6
xr11a n11 s11 vss sky130_fd_pr__res_high_po_1p41 l=137.6
xr11b s11 n12 vss sky130_fd_pr__res_high_po_1p41 l=137.6
xr12a n12 s12 vss sky130_fd_pr__res_high_po_1p41 l=137.6
xr12b s12 n13 vss sky130_fd_pr__res_high_po_1p41 l=137.6
xr13a n13 s13 vss sky130_fd_pr__res_high_po_1p41 l=137.6
xr13b s13 n14 vss sky130_fd_pr__res_high_po_1p41 l=137.6
xr14a n14 s14 vss sky130_fd_pr__res_high_po_1p41 l=137.6
xr14b s14 n15 vss sky130_fd_pr__res_high_po_1p41 l=137.6
xr15a n15 s15 vss sky130_fd_pr__res_high_po_1p41 l=137.6
xr15b s15 n0 vss sky130_fd_pr__res_high_po_1p41 l=137.6

.ends damfi_interp
