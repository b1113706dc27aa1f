.subckt damfi_tailload vtail dfirst dmiddle dlast drest vss
xtail0 dfirst vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.6 ps=24.6 ; folder tail, first on the line
xtail1 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.6 ps=24.6
xtail2 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.6 ps=24.6
xtail3 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.6 ps=24.6
xtail4 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.6 ps=24.6
xtail5 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.6 ps=24.6
xtail6 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.6 ps=24.6
xtail7 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.6 ps=24.6
xtail8 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.6 ps=24.6
xtail9 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.6 ps=24.6
xtail10 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.6 ps=24.6
xtail11 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.6 ps=24.6
xtail12 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.6 ps=24.6
xtail13 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.6 ps=24.6
xtail14 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.6 ps=24.6
xtail15 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.6 ps=24.6
xtail16 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.6 ps=24.6
xtail17 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.6 ps=24.6
xtail18 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.6 ps=24.6
xtail19 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.6 ps=24.6
xtail20 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.6 ps=24.6
xtail21 dmiddle vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.6 ps=24.6 ; middle of the line
xtail22 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.6 ps=24.6
xtail23 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.6 ps=24.6
xtail24 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.6 ps=24.6
xtail25 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.6 ps=24.6
xtail26 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.6 ps=24.6
xtail27 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.6 ps=24.6
xtail28 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.6 ps=24.6
xtail29 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.6 ps=24.6
xtail30 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.6 ps=24.6
xtail31 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.6 ps=24.6
xtail32 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.6 ps=24.6
xtail33 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.6 ps=24.6
xtail34 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.6 ps=24.6
xtail35 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.6 ps=24.6
xtail36 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.6 ps=24.6
xtail37 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.6 ps=24.6
xtail38 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.6 ps=24.6
xtail39 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.6 ps=24.6
xtail40 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.6 ps=24.6
xtail41 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.6 ps=24.6
xtail42 drest vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.6 ps=24.6
xtail43 dlast vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.6 ps=24.6 ; last on the line
.ends damfi_tailload
