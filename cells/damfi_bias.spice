.subckt damfi_bias vtail pd vdd vss

* CONSTANT-GM CORE
xdiode ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6 ; one unit, weak inversion
xwide0 pgate ngate degen vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6 ; eight units, ln 8 of gate drive
xwide1 pgate ngate degen vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
xwide2 pgate ngate degen vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
xwide3 pgate ngate degen vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
xwide4 pgate ngate degen vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
xwide5 pgate ngate degen vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
xwide6 pgate ngate degen vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
xwide7 pgate ngate degen vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6
xrdegen0 degen rdegen1 vss sky130_fd_pr__res_high_po w=1 l=50 ; sets the PTAT current with the folder loads' material
xrdegen1 rdegen1 rdegen2 vss sky130_fd_pr__res_high_po w=1 l=50
xrdegen2 rdegen2 rdegen3 vss sky130_fd_pr__res_high_po w=1 l=50
xrdegen3 rdegen3 rdegen4 vss sky130_fd_pr__res_high_po w=1 l=50
xrdegen4 rdegen4 vss vss sky130_fd_pr__res_high_po w=1 l=50
xpmirror ngate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; one unit
xpdiode pgate pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; one unit

* TAIL LINE
* A branch of its own drives the 44 tail gates, because the core current alone is too slow for them
* at ss_cold. A full-scale step of vh kicks the line through the tails' drain overlap, and the line
* returns with its capacitance over the diode units' gm, slowly enough to drag the held node and
* scale the tail currents for hundreds of ns. Fifteen units with 49 pF take a smaller kick and
* return it faster than six units with 16 pF did, at about 1.6 uW a unit at tt. The charging
* current grows with the decoupling, so start-up keeps its pace.
* Each instance holds its units with m and one mismatch draw, scaled by mult to the sigma of their
* mean, so the instances keep their count and order and the mismatch benches give every other
* block the same draws. Wider single devices set the line 3 mV low through the width term of the
* threshold model.
xpcopy0 vtail pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3 ; fifteen units, three of three and three of two
xpcopy1 vtail pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3
xpcopy2 vtail pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=3 mult=3
xpcopy3 vtail pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
xpcopy4 vtail pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
xpcopy5 vtail pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2
xtaildiode0 vtail vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.6 ps=24.6 m=3 mult=3 ; fifteen tail units, three of three and three of two
xtaildiode1 vtail vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.6 ps=24.6 m=3 mult=3
xtaildiode2 vtail vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.6 ps=24.6 m=3 mult=3
xtaildiode3 vtail vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.6 ps=24.6 m=2 mult=2
xtaildiode4 vtail vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.6 ps=24.6 m=2 mult=2
xtaildiode5 vtail vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.6 ps=24.6 m=2 mult=2
* nfet_01v8_lvt stays inverted at the line's 0.53 to 0.62 V, about 7 fF/um2 (5.5 pF a unit)
xdecap0 vss vtail vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=3 mult=3 ; nine units in three
xdecap1 vss vtail vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=3 mult=3
xdecap2 vss vtail vss vss sky130_fd_pr__nfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=3 mult=3

* START-UP
xkickload0 kick vss kick1 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; weak pull-up, four in series
xkickload1 kick1 vss kick2 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkickload2 kick2 vss kick3 vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkickload3 kick3 vss kickfeed vdd sky130_fd_pr__pfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xkicksense kick ngate vss vss sky130_fd_pr__nfet_01v8 w=20 l=4 ad=5.8 as=5.8 pd=40.6 ps=40.6 ; core current clears the kick
xkick pgate kick ngate vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; pulls both gate lines toward conduction

* TAIL LINE CHARGE
* The kick sets a flag that adds about 24 copies of the core current to the line, and the line
* clears it 50 to 90 mV below its final value. The flag is a stored charge, so it outlasts the kick.
* In normal operation every device here is off.
xkickinvn kickb kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; drives one gate, light load on the kick
xkickinvp kickb kick vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlineset linekick kickb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sets the flag within the kick
xlinesense linekick vtail vss vss sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.6 ps=24.6 ; a tail diode unit, so it tracks the final line
xchargesrc chargesrc pgate vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; about 24 units, short for little load on pgate
xchargesw chargesrc linekick vtail vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; passes the charge current with little drop

* POWER-DOWN
* Every clamp switches with the source that it replaces, so the kick is held low only while its
* pull-up is open. As PD falls, pdb lifts the kick through xpdrelease, so the restart does not wait for
* the weak pull-up.
xpdinvn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; local inverter, drives gates only
xpdinvp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpdpgate pgate pdb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds an idle gate line, nothing pulls against it
xpdngate ngate pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds an idle gate line, nothing pulls against it
xpdtail vtail pd vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; empties the line in about 0.2 us
xpdfeed kickfeed pd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; in series with the weak pull-up, adds no drop
xpdkick kick pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds the kick once its pull-up is off
xpdrelease kick pdb sky130_fd_pr__cap_mim_m3_1 w=7 l=7 ; about 0.1 pF, lifts the kick above 1.3 V
xpdline linekick pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; clears the flag
.ends damfi_bias
