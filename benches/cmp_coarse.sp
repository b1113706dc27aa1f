* damfi_cmp_coarse and damfi_cmp_coarse_p: offset, kickback, energy and decision time

* STROBE
vstb stbsrc 0 pulse(0 {vdd} 5n 1n 1n 29n 500n)
rstb stbsrc strobe 200
cstb strobe 0 20f

* Each comparator sees a held input (3 pF behind 20 kOhm) and a ladder tap (32 kOhm with
* 1 pF of decoupling). The tap without decoupling takes tens of mV of kickback.

* CMP_COARSE AT 0.6 V
vsup_low vdd_low 0 {vdd}

* POWER-DOWN, HELD LOW
vpd pd 0 0
vcm_low cm_low 0 0.6
vdp_low fp_low cm_low dc 0
vdn_low cm_low fn_low dc 0
vtog_low fn_low fnt_low pulse(-1m 1m 250n 1n 1n 499n 1000n)
rhold_low fp_low vh_low 20k
xhold_low vh_low 0 sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7
xtap_low fnt_low tap_low 0 sky130_fd_pr__res_high_po w=1 l=98
xtapc_low tap_low 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xlow vh_low tap_low strobe outp_low outn_low pd vdd_low 0 damfi_cmp_coarse
coutp_low outp_low 0 5f
coutn_low outn_low 0 5f

* CMP_COARSE AT 1.4 V
vsup_high vdd_high 0 {vdd}
vcm_high cm_high 0 1.4
vdp_high fp_high cm_high dc 0
vdn_high cm_high fn_high dc 0
vtog_high fn_high fnt_high pulse(-1m 1m 250n 1n 1n 499n 1000n)
rhold_high fp_high vh_high 20k
xhold_high vh_high 0 sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7
xtap_high fnt_high tap_high 0 sky130_fd_pr__res_high_po w=1 l=98
xtapc_high tap_high 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xhigh vh_high tap_high strobe outp_high outn_high pd vdd_high 0 damfi_cmp_coarse
coutp_high outp_high 0 5f
coutn_high outn_high 0 5f

* CMP_COARSE_P AT 0.55 V
vsup_pmos vdd_pmos 0 {vdd}
vcm_pmos cm_pmos 0 0.55
vdp_pmos fp_pmos cm_pmos dc 0
vdn_pmos cm_pmos fn_pmos dc 0
vtog_pmos fn_pmos fnt_pmos pulse(-1m 1m 250n 1n 1n 499n 1000n)
rhold_pmos fp_pmos vh_pmos 20k
xhold_pmos vh_pmos 0 sky130_fd_pr__cap_mim_m3_1 w=38.7 l=38.7
xtap_pmos fnt_pmos tap_pmos 0 sky130_fd_pr__res_high_po w=1 l=98
xtapc_pmos tap_pmos 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xpmos vh_pmos tap_pmos strobe outp_pmos outn_pmos pd vdd_pmos 0 damfi_cmp_coarse_p
coutp_pmos outp_pmos 0 5f
coutn_pmos outn_pmos 0 5f

.control
set num_threads=1

* OFFSETS BY BINARY SEARCH
* Each step decides twice and keeps the second decision, so the pair sources start from
* where a clocked reset leaves them rather than from the operating point.
alter @vtog_low[pulse] = [ 0 0 0 1n 1n 1u 2u ]
alter @vtog_high[pulse] = [ 0 0 0 1n 1n 1u 2u ]
alter @vtog_pmos[pulse] = [ 0 0 0 1n 1n 1u 2u ]
set low_low = -80e-3
set high_low = 80e-3
set low_high = -80e-3
set high_high = 80e-3
set low_pmos = -80e-3
set high_pmos = 80e-3
repeat 16
  let mid = (($low_low) + ($high_low))/2
  let halfdiff = mid/2
  set middle_low = "$&mid"
  set half_low = "$&halfdiff"
  alter vdp_low dc = $half_low
  alter vdn_low dc = $half_low
  let mid = (($low_high) + ($high_high))/2
  let halfdiff = mid/2
  set middle_high = "$&mid"
  set half_high = "$&halfdiff"
  alter vdp_high dc = $half_high
  alter vdn_high dc = $half_high
  let mid = (($low_pmos) + ($high_pmos))/2
  let halfdiff = mid/2
  set middle_pmos = "$&mid"
  set half_pmos = "$&halfdiff"
  alter vdp_pmos dc = $half_pmos
  alter vdn_pmos dc = $half_pmos
  save v(outp_low) v(outn_low) v(outp_high) v(outn_high) v(outp_pmos) v(outn_pmos)
  tran 0.2n 545n
  let decided = v(outp_low)[length(v(outp_low))-1] - v(outn_low)[length(v(outn_low))-1]
  if decided > 0
    set high_low = "$middle_low"
  else
    set low_low = "$middle_low"
  end
  let decided = v(outp_high)[length(v(outp_high))-1] - v(outn_high)[length(v(outn_high))-1]
  if decided > 0
    set high_high = "$middle_high"
  else
    set low_high = "$middle_high"
  end
  let decided = v(outp_pmos)[length(v(outp_pmos))-1] - v(outn_pmos)[length(v(outn_pmos))-1]
  if decided > 0
    set high_pmos = "$middle_pmos"
  else
    set low_pmos = "$middle_pmos"
  end
  destroy all
end
let offset_low = (($low_low) + ($high_low))/2
let offset_low_mv = offset_low*1000
echo "offset_low_mv = $&offset_low_mv"
let offset_high = (($low_high) + ($high_high))/2
let offset_high_mv = offset_high*1000
echo "offset_high_mv = $&offset_high_mv"
let offset_pmos = (($low_pmos) + ($high_pmos))/2
let offset_pmos_mv = offset_pmos*1000
echo "offset_pmos_mv = $&offset_pmos_mv"

* DECISIONS AT 6 MV EITHER SIDE OF THE THRESHOLD, 2 MHZ
* A decision of the other sign just before moves the threshold by up to a few mV, which
* the binary search, deciding twice the same way, does not see.
let halfdiff = offset_low/2
set half_low = "$&halfdiff"
alter vdp_low dc = $half_low
alter vdn_low dc = $half_low
alter @vtog_low[pulse] = [ -6m 6m 250n 1n 1n 499n 1000n ]
let halfdiff = offset_high/2
set half_high = "$&halfdiff"
alter vdp_high dc = $half_high
alter vdn_high dc = $half_high
alter @vtog_high[pulse] = [ -6m 6m 250n 1n 1n 499n 1000n ]
let halfdiff = offset_pmos/2
set half_pmos = "$&halfdiff"
alter vdp_pmos dc = $half_pmos
alter vdn_pmos dc = $half_pmos
alter @vtog_pmos[pulse] = [ -6m 6m 250n 1n 1n 499n 1000n ]
save v(strobe) v(vdd_low) v(outp_low) v(outn_low) v(vh_low) v(tap_low) i(vsup_low) v(vdd_high) v(outp_high) v(outn_high) v(vh_high) v(tap_high) i(vsup_high) v(vdd_pmos) v(outp_pmos) v(outn_pmos) v(vh_pmos) v(tap_pmos) i(vsup_pmos)
tran 0.1n 1.6u
let half = v(vdd_low)[0]/2
* a sample whose threshold moved with the last decision may give no edge to time; the
* decision then reads as 1000 ns, and its error count says why
let tpos_low = 1e-6
let tneg_low = 1e-6
meas tran tpos_low trig v(strobe) val=half rise=1 td=500n targ v(outp_low) val=half rise=1 td=500n
meas tran tneg_low trig v(strobe) val=half rise=1 td=1000n targ v(outn_low) val=half rise=1 td=1000n
meas tran endpos_low find v(outp_low) at=540n
meas tran endneg_low find v(outn_low) at=1040n
let errors = 0
if endpos_low < half
  let errors = errors + 1
end
if endneg_low < half
  let errors = errors + 1
end
let decision_low_ns = tpos_low*1e9
if tneg_low > tpos_low
  let decision_low_ns = tneg_low*1e9
end
echo "decision_low_ns = $&decision_low_ns"
echo "decision_low_errors = $&errors"
meas tran tapa_low find v(tap_low) at=504n
meas tran tapmax_low max v(tap_low) from=505n to=535n
meas tran tapmin_low min v(tap_low) from=505n to=535n
meas tran vha_low find v(vh_low) at=504n
meas tran vhmax_low max v(vh_low) from=505n to=535n
meas tran vhmin_low min v(vh_low) from=505n to=535n
meas tran charge_low integ i(vsup_low) from=404n to=1404n
let kick = abs(tapmax_low - tapa_low)
if abs(tapmin_low - tapa_low) > kick
  let kick = abs(tapmin_low - tapa_low)
end
let kickback_low_mv = kick*1000
let kick = abs(vhmax_low - vha_low)
if abs(vhmin_low - vha_low) > kick
  let kick = abs(vhmin_low - vha_low)
end
let kickback_held_low_mv = kick*1000
let energy_low_pj = -charge_low*v(vdd_low)[0]/2*1e12
echo "kickback_low_mv = $&kickback_low_mv"
echo "kickback_held_low_mv = $&kickback_held_low_mv"
echo "energy_low_pj = $&energy_low_pj"
let half = v(vdd_high)[0]/2
* a sample whose threshold moved with the last decision may give no edge to time; the
* decision then reads as 1000 ns, and its error count says why
let tpos_high = 1e-6
let tneg_high = 1e-6
meas tran tpos_high trig v(strobe) val=half rise=1 td=500n targ v(outp_high) val=half rise=1 td=500n
meas tran tneg_high trig v(strobe) val=half rise=1 td=1000n targ v(outn_high) val=half rise=1 td=1000n
meas tran endpos_high find v(outp_high) at=540n
meas tran endneg_high find v(outn_high) at=1040n
let errors = 0
if endpos_high < half
  let errors = errors + 1
end
if endneg_high < half
  let errors = errors + 1
end
let decision_high_ns = tpos_high*1e9
if tneg_high > tpos_high
  let decision_high_ns = tneg_high*1e9
end
echo "decision_high_ns = $&decision_high_ns"
echo "decision_high_errors = $&errors"
meas tran tapa_high find v(tap_high) at=504n
meas tran tapmax_high max v(tap_high) from=505n to=535n
meas tran tapmin_high min v(tap_high) from=505n to=535n
meas tran vha_high find v(vh_high) at=504n
meas tran vhmax_high max v(vh_high) from=505n to=535n
meas tran vhmin_high min v(vh_high) from=505n to=535n
meas tran charge_high integ i(vsup_high) from=404n to=1404n
let kick = abs(tapmax_high - tapa_high)
if abs(tapmin_high - tapa_high) > kick
  let kick = abs(tapmin_high - tapa_high)
end
let kickback_high_mv = kick*1000
let kick = abs(vhmax_high - vha_high)
if abs(vhmin_high - vha_high) > kick
  let kick = abs(vhmin_high - vha_high)
end
let kickback_held_high_mv = kick*1000
let energy_high_pj = -charge_high*v(vdd_high)[0]/2*1e12
echo "kickback_high_mv = $&kickback_high_mv"
echo "kickback_held_high_mv = $&kickback_held_high_mv"
echo "energy_high_pj = $&energy_high_pj"
let half = v(vdd_pmos)[0]/2
* a sample whose threshold moved with the last decision may give no edge to time; the
* decision then reads as 1000 ns, and its error count says why
let tpos_pmos = 1e-6
let tneg_pmos = 1e-6
meas tran tpos_pmos trig v(strobe) val=half rise=1 td=500n targ v(outp_pmos) val=half rise=1 td=500n
meas tran tneg_pmos trig v(strobe) val=half rise=1 td=1000n targ v(outn_pmos) val=half rise=1 td=1000n
meas tran endpos_pmos find v(outp_pmos) at=540n
meas tran endneg_pmos find v(outn_pmos) at=1040n
let errors = 0
if endpos_pmos < half
  let errors = errors + 1
end
if endneg_pmos < half
  let errors = errors + 1
end
let decision_pmos_ns = tpos_pmos*1e9
if tneg_pmos > tpos_pmos
  let decision_pmos_ns = tneg_pmos*1e9
end
echo "decision_pmos_ns = $&decision_pmos_ns"
echo "decision_pmos_errors = $&errors"
meas tran tapa_pmos find v(tap_pmos) at=504n
meas tran tapmax_pmos max v(tap_pmos) from=505n to=535n
meas tran tapmin_pmos min v(tap_pmos) from=505n to=535n
meas tran vha_pmos find v(vh_pmos) at=504n
meas tran vhmax_pmos max v(vh_pmos) from=505n to=535n
meas tran vhmin_pmos min v(vh_pmos) from=505n to=535n
meas tran charge_pmos integ i(vsup_pmos) from=404n to=1404n
let kick = abs(tapmax_pmos - tapa_pmos)
if abs(tapmin_pmos - tapa_pmos) > kick
  let kick = abs(tapmin_pmos - tapa_pmos)
end
let kickback_pmos_mv = kick*1000
let kick = abs(vhmax_pmos - vha_pmos)
if abs(vhmin_pmos - vha_pmos) > kick
  let kick = abs(vhmin_pmos - vha_pmos)
end
let kickback_held_pmos_mv = kick*1000
let energy_pmos_pj = -charge_pmos*v(vdd_pmos)[0]/2*1e12
echo "kickback_pmos_mv = $&kickback_pmos_mv"
echo "kickback_held_pmos_mv = $&kickback_held_pmos_mv"
echo "energy_pmos_pj = $&energy_pmos_pj"
.endc

.end
