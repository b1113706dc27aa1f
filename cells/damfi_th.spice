.subckt damfi_th vin vh track track_b vdd vss

* SWITCH
* about 200 Ohm in the middle of the range at ss_cold, so the 1 kOhm source sets most of the
* tracking time constant and it moves by under 1.5 ns from 0.6 to 1.4 V
xsn vin track vh vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
* pfet_01v8_lvt has no length below 0.35 um
xsp vin track_b vh vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=0.35 ad=27.84 as=27.84 pd=192.58 ps=192.58

* DUMMIES
* drain and source on vh, clocked in antiphase, they take back the charge that the switch
* releases at the hold edge; sized by simulation at ss_cold and ff_hot for a flat pedestal
xdn vh track_b vh vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58
xdp vh track vh vdd sky130_fd_pr__pfet_01v8_lvt w=84 l=0.35 ad=24.36 as=24.36 pd=168.58 ps=168.58

* HOLD CAPACITOR
* 6.3 pF, twice the 3 pF of pair gates and comparator inputs on vh; kT/C noise is 26 uV
xc1 vh vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xc2 vh vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xc3 vh vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xc4 vh vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28

.ends damfi_th
