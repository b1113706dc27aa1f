.subckt damfi_tailload vtail dfirst dmiddle dlast drest vss
xtail0 dfirst vtail vss vss sky130_fd_pr__nfet_01v8 w=15.6 l=8 ad=4.524 as=4.524 pd=31.78 ps=31.78 ; folder tail, first on the line
xtail1 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=15.6 l=8 ad=4.524 as=4.524 pd=31.78 ps=31.78
xtail2 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=15.6 l=8 ad=4.524 as=4.524 pd=31.78 ps=31.78
xtail3 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=15.6 l=8 ad=4.524 as=4.524 pd=31.78 ps=31.78
xtail4 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=15.6 l=8 ad=4.524 as=4.524 pd=31.78 ps=31.78
xtail5 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=15.6 l=8 ad=4.524 as=4.524 pd=31.78 ps=31.78
xtail6 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=15.6 l=8 ad=4.524 as=4.524 pd=31.78 ps=31.78
xtail7 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=15.6 l=8 ad=4.524 as=4.524 pd=31.78 ps=31.78
xtail8 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=15.6 l=8 ad=4.524 as=4.524 pd=31.78 ps=31.78
xtail9 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=15.6 l=8 ad=4.524 as=4.524 pd=31.78 ps=31.78
xtail10 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=15.6 l=8 ad=4.524 as=4.524 pd=31.78 ps=31.78
xtail11 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=15.6 l=8 ad=4.524 as=4.524 pd=31.78 ps=31.78
xtail12 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=15.6 l=8 ad=4.524 as=4.524 pd=31.78 ps=31.78
xtail13 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=15.6 l=8 ad=4.524 as=4.524 pd=31.78 ps=31.78
xtail14 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=15.6 l=8 ad=4.524 as=4.524 pd=31.78 ps=31.78
xtail15 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=15.6 l=8 ad=4.524 as=4.524 pd=31.78 ps=31.78
xtail16 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=15.6 l=8 ad=4.524 as=4.524 pd=31.78 ps=31.78
xtail17 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=15.6 l=8 ad=4.524 as=4.524 pd=31.78 ps=31.78
xtail18 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=15.6 l=8 ad=4.524 as=4.524 pd=31.78 ps=31.78
xtail19 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=15.6 l=8 ad=4.524 as=4.524 pd=31.78 ps=31.78
xtail20 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=15.6 l=8 ad=4.524 as=4.524 pd=31.78 ps=31.78
xtail21 dmiddle vtail vss vss sky130_fd_pr__nfet_01v8 w=15.6 l=8 ad=4.524 as=4.524 pd=31.78 ps=31.78 ; middle of the line
xtail22 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=15.6 l=8 ad=4.524 as=4.524 pd=31.78 ps=31.78
xtail23 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=15.6 l=8 ad=4.524 as=4.524 pd=31.78 ps=31.78
xtail24 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=15.6 l=8 ad=4.524 as=4.524 pd=31.78 ps=31.78
xtail25 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=15.6 l=8 ad=4.524 as=4.524 pd=31.78 ps=31.78
xtail26 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=15.6 l=8 ad=4.524 as=4.524 pd=31.78 ps=31.78
xtail27 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=15.6 l=8 ad=4.524 as=4.524 pd=31.78 ps=31.78
xtail28 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=15.6 l=8 ad=4.524 as=4.524 pd=31.78 ps=31.78
xtail29 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=15.6 l=8 ad=4.524 as=4.524 pd=31.78 ps=31.78
xtail30 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=15.6 l=8 ad=4.524 as=4.524 pd=31.78 ps=31.78
xtail31 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=15.6 l=8 ad=4.524 as=4.524 pd=31.78 ps=31.78
xtail32 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=15.6 l=8 ad=4.524 as=4.524 pd=31.78 ps=31.78
xtail33 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=15.6 l=8 ad=4.524 as=4.524 pd=31.78 ps=31.78
xtail34 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=15.6 l=8 ad=4.524 as=4.524 pd=31.78 ps=31.78
xtail35 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=15.6 l=8 ad=4.524 as=4.524 pd=31.78 ps=31.78
xtail36 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=15.6 l=8 ad=4.524 as=4.524 pd=31.78 ps=31.78
xtail37 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=15.6 l=8 ad=4.524 as=4.524 pd=31.78 ps=31.78
xtail38 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=15.6 l=8 ad=4.524 as=4.524 pd=31.78 ps=31.78
xtail39 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=15.6 l=8 ad=4.524 as=4.524 pd=31.78 ps=31.78
xtail40 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=15.6 l=8 ad=4.524 as=4.524 pd=31.78 ps=31.78
xtail41 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=15.6 l=8 ad=4.524 as=4.524 pd=31.78 ps=31.78
xtail42 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=15.6 l=8 ad=4.524 as=4.524 pd=31.78 ps=31.78
xtail43 dlast vtail vss vss sky130_fd_pr__nfet_01v8 w=15.6 l=8 ad=4.524 as=4.524 pd=31.78 ps=31.78 ; last on the line
xpre0 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=4.25 l=8 ad=1.2325 as=1.2325 pd=9.08 ps=9.08 ; fine comparator preamplifier tails
xpre1 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=4.25 l=8 ad=1.2325 as=1.2325 pd=9.08 ps=9.08
xpre2 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=4.25 l=8 ad=1.2325 as=1.2325 pd=9.08 ps=9.08
xpre3 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=4.25 l=8 ad=1.2325 as=1.2325 pd=9.08 ps=9.08
xpre4 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=4.25 l=8 ad=1.2325 as=1.2325 pd=9.08 ps=9.08
xpre5 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=4.25 l=8 ad=1.2325 as=1.2325 pd=9.08 ps=9.08
xpre6 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=4.25 l=8 ad=1.2325 as=1.2325 pd=9.08 ps=9.08
xpre7 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=4.25 l=8 ad=1.2325 as=1.2325 pd=9.08 ps=9.08
.ends damfi_tailload
