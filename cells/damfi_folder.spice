.subckt damfi_folder vh outp outn vtail vdd vss refm2 refm1 ref0 ref1 ref2 ref3 ref4 ref5 ref6 ref7 ref8

* LOADS
* four 62 um segments a side, 83 kOhm in all: I_t R_L near 70 mV, and w l 248 um2 holds each load to 0.13 % sigma
xrp1 vdd rp1 vss sky130_fd_pr__res_high_po w=1 l=62
xrp2 rp1 rp2 vss sky130_fd_pr__res_high_po w=1 l=62
xrp3 rp2 rp3 vss sky130_fd_pr__res_high_po w=1 l=62
xrp4 rp3 outp vss sky130_fd_pr__res_high_po w=1 l=62
xrn1 vdd rn1 vss sky130_fd_pr__res_high_po w=1 l=62
xrn2 rn1 rn2 vss sky130_fd_pr__res_high_po w=1 l=62
xrn3 rn2 rn3 vss sky130_fd_pr__res_high_po w=1 l=62
xrn4 rn3 outn vss sky130_fd_pr__res_high_po w=1 l=62

* PAIRS
* inputs: W L 42 um2 for 0.86 mV of Vt sigma, W/L 21 keeps 0.85 uA in weak inversion
* tails: W L 96 um2 for 0.5 % current sigma, L 8 for output resistance at 0.15 V of V_DS
* an even pair steers its tail into outn once vh is above its tap, an odd pair into outp
xam2 outn vh sm2 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1.4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xbm2 outp refm2 sm2 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1.4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xtm2 sm2 vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58

xam1 outp vh sm1 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1.4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xbm1 outn refm1 sm1 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1.4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xtm1 sm1 vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58

xa0 outn vh s0 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1.4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xb0 outp ref0 s0 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1.4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xt0 s0 vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58

xa1 outp vh s1 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1.4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xb1 outn ref1 s1 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1.4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xt1 s1 vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58

xa2 outn vh s2 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1.4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xb2 outp ref2 s2 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1.4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xt2 s2 vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58

xa3 outp vh s3 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1.4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xb3 outn ref3 s3 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1.4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xt3 s3 vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58

xa4 outn vh s4 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1.4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xb4 outp ref4 s4 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1.4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xt4 s4 vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58

xa5 outp vh s5 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1.4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xb5 outn ref5 s5 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1.4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xt5 s5 vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58

xa6 outn vh s6 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1.4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xb6 outp ref6 s6 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1.4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xt6 s6 vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58

xa7 outp vh s7 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1.4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xb7 outn ref7 s7 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1.4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xt7 s7 vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58

xa8 outn vh s8 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1.4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xb8 outp ref8 s8 vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1.4 ad=8.7 as=8.7 pd=60.58 ps=60.58
xt8 s8 vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58

.ends damfi_folder
