.subckt damfi_folder vh outp outn vtail vdd vss refm2 refm1 ref0 ref1 ref2 ref3 ref4 ref5 ref6 ref7 ref8

* LOADS
* four 16 kOhm segments a side, 64 kOhm in all: I_t R_L stays near 70 mV at 1.1 uA, and w l 385 um2
* holds each load to about 0.1 % sigma; 1.41 um is a width that Magic's generator draws
xrp1 vdd rp1 vss sky130_fd_pr__res_high_po_1p41 l=68.2
xrp2 rp1 rp2 vss sky130_fd_pr__res_high_po_1p41 l=68.2
xrp3 rp2 rp3 vss sky130_fd_pr__res_high_po_1p41 l=68.2
xrp4 rp3 outp vss sky130_fd_pr__res_high_po_1p41 l=68.2
xrn1 vdd rn1 vss sky130_fd_pr__res_high_po_1p41 l=68.2
xrn2 rn1 rn2 vss sky130_fd_pr__res_high_po_1p41 l=68.2
xrn3 rn2 rn3 vss sky130_fd_pr__res_high_po_1p41 l=68.2
xrn4 rn3 outn vss sky130_fd_pr__res_high_po_1p41 l=68.2

* PAIRS
* inputs: W L 42.5 um2 for 0.86 mV of Vt sigma; W/L 27 carries 1.1 uA at the density that 0.85 uA
* had at W/L 21, so V_GS and the tail headroom at VH = 0.6 V and ss_cold stay as they were
* tails: 1.3 times the bias diode unit's width for 1.1 uA, W L 125 um2 for 0.5 % current sigma,
* L 8 for output resistance at 0.15 V of V_DS
* an even pair steers its tail into outn once vh is above its tap, an odd pair into outp
xam2 outn vh sm2 vss sky130_fd_pr__nfet_01v8_lvt w=34 l=1.25 ad=9.86 as=9.86 pd=68.58 ps=68.58
xbm2 outp refm2 sm2 vss sky130_fd_pr__nfet_01v8_lvt w=34 l=1.25 ad=9.86 as=9.86 pd=68.58 ps=68.58
xtm2 sm2 vtail vss vss sky130_fd_pr__nfet_01v8 w=15.6 l=8 ad=4.524 as=4.524 pd=31.78 ps=31.78

xam1 outp vh sm1 vss sky130_fd_pr__nfet_01v8_lvt w=34 l=1.25 ad=9.86 as=9.86 pd=68.58 ps=68.58
xbm1 outn refm1 sm1 vss sky130_fd_pr__nfet_01v8_lvt w=34 l=1.25 ad=9.86 as=9.86 pd=68.58 ps=68.58
xtm1 sm1 vtail vss vss sky130_fd_pr__nfet_01v8 w=15.6 l=8 ad=4.524 as=4.524 pd=31.78 ps=31.78

xa0 outn vh s0 vss sky130_fd_pr__nfet_01v8_lvt w=34 l=1.25 ad=9.86 as=9.86 pd=68.58 ps=68.58
xb0 outp ref0 s0 vss sky130_fd_pr__nfet_01v8_lvt w=34 l=1.25 ad=9.86 as=9.86 pd=68.58 ps=68.58
xt0 s0 vtail vss vss sky130_fd_pr__nfet_01v8 w=15.6 l=8 ad=4.524 as=4.524 pd=31.78 ps=31.78

xa1 outp vh s1 vss sky130_fd_pr__nfet_01v8_lvt w=34 l=1.25 ad=9.86 as=9.86 pd=68.58 ps=68.58
xb1 outn ref1 s1 vss sky130_fd_pr__nfet_01v8_lvt w=34 l=1.25 ad=9.86 as=9.86 pd=68.58 ps=68.58
xt1 s1 vtail vss vss sky130_fd_pr__nfet_01v8 w=15.6 l=8 ad=4.524 as=4.524 pd=31.78 ps=31.78

xa2 outn vh s2 vss sky130_fd_pr__nfet_01v8_lvt w=34 l=1.25 ad=9.86 as=9.86 pd=68.58 ps=68.58
xb2 outp ref2 s2 vss sky130_fd_pr__nfet_01v8_lvt w=34 l=1.25 ad=9.86 as=9.86 pd=68.58 ps=68.58
xt2 s2 vtail vss vss sky130_fd_pr__nfet_01v8 w=15.6 l=8 ad=4.524 as=4.524 pd=31.78 ps=31.78

xa3 outp vh s3 vss sky130_fd_pr__nfet_01v8_lvt w=34 l=1.25 ad=9.86 as=9.86 pd=68.58 ps=68.58
xb3 outn ref3 s3 vss sky130_fd_pr__nfet_01v8_lvt w=34 l=1.25 ad=9.86 as=9.86 pd=68.58 ps=68.58
xt3 s3 vtail vss vss sky130_fd_pr__nfet_01v8 w=15.6 l=8 ad=4.524 as=4.524 pd=31.78 ps=31.78

xa4 outn vh s4 vss sky130_fd_pr__nfet_01v8_lvt w=34 l=1.25 ad=9.86 as=9.86 pd=68.58 ps=68.58
xb4 outp ref4 s4 vss sky130_fd_pr__nfet_01v8_lvt w=34 l=1.25 ad=9.86 as=9.86 pd=68.58 ps=68.58
xt4 s4 vtail vss vss sky130_fd_pr__nfet_01v8 w=15.6 l=8 ad=4.524 as=4.524 pd=31.78 ps=31.78

xa5 outp vh s5 vss sky130_fd_pr__nfet_01v8_lvt w=34 l=1.25 ad=9.86 as=9.86 pd=68.58 ps=68.58
xb5 outn ref5 s5 vss sky130_fd_pr__nfet_01v8_lvt w=34 l=1.25 ad=9.86 as=9.86 pd=68.58 ps=68.58
xt5 s5 vtail vss vss sky130_fd_pr__nfet_01v8 w=15.6 l=8 ad=4.524 as=4.524 pd=31.78 ps=31.78

xa6 outn vh s6 vss sky130_fd_pr__nfet_01v8_lvt w=34 l=1.25 ad=9.86 as=9.86 pd=68.58 ps=68.58
xb6 outp ref6 s6 vss sky130_fd_pr__nfet_01v8_lvt w=34 l=1.25 ad=9.86 as=9.86 pd=68.58 ps=68.58
xt6 s6 vtail vss vss sky130_fd_pr__nfet_01v8 w=15.6 l=8 ad=4.524 as=4.524 pd=31.78 ps=31.78

xa7 outp vh s7 vss sky130_fd_pr__nfet_01v8_lvt w=34 l=1.25 ad=9.86 as=9.86 pd=68.58 ps=68.58
xb7 outn ref7 s7 vss sky130_fd_pr__nfet_01v8_lvt w=34 l=1.25 ad=9.86 as=9.86 pd=68.58 ps=68.58
xt7 s7 vtail vss vss sky130_fd_pr__nfet_01v8 w=15.6 l=8 ad=4.524 as=4.524 pd=31.78 ps=31.78

xa8 outn vh s8 vss sky130_fd_pr__nfet_01v8_lvt w=34 l=1.25 ad=9.86 as=9.86 pd=68.58 ps=68.58
xb8 outp ref8 s8 vss sky130_fd_pr__nfet_01v8_lvt w=34 l=1.25 ad=9.86 as=9.86 pd=68.58 ps=68.58
xt8 s8 vtail vss vss sky130_fd_pr__nfet_01v8 w=15.6 l=8 ad=4.524 as=4.524 pd=31.78 ps=31.78

.ends damfi_folder
