* damfi_clkgen: strobe widths, track delay and supply power at 2 MHz

* SUPPLY AND CLOCK
vsupply vdd 0 {vdd}
vclk clksrc 0 pulse(0 {vdd} 20n 1n 1n 249n 500n)
rclk clksrc clk 200
vrst rst_n 0 {vdd}

* POWER-DOWN, HELD LOW
vpd pd 0 0

* DEVICE UNDER TEST
xdut clk rst_n pd strobe coarse_strobe track track_b clk_enc rst_enc_n vdd 0 damfi_clkgen

* LOADS
* Eight fine and ten coarse and range comparator strobe inputs with their wiring, the T/H
* switch gates with their dummies, and seven flip-flop clock pins.
cstrobe strobe 0 220f
ccoarse coarse_strobe 0 110f
ctrack track 0 50f
ctrack_b track_b 0 50f
cenc clk_enc 0 20f

.control
set num_threads=1
save v(vdd) v(clk) v(strobe) v(coarse_strobe) v(track) v(track_b) v(clk_enc) i(vsupply)
tran 0.05n 2.02u
let half = v(vdd)[0]/2
* The release flop of the clock generator may start in either state. Started asleep, the first
* cycle has no strobe and the T/H tracks from time zero, so the third cycle is found by time.
meas tran strobe_width trig v(strobe) val=half rise=1 td=1000n targ v(strobe) val=half fall=1 td=1000n
meas tran strobe_lag trig v(clk) val=half rise=1 td=1000n targ v(strobe) val=half rise=1 td=1000n
meas tran coarse_lag trig v(clk) val=half rise=1 td=1000n targ v(coarse_strobe) val=half rise=1 td=1000n
meas tran coarse_end trig v(clk) val=half rise=1 td=1000n targ v(coarse_strobe) val=half fall=1 td=1000n
meas tran track_lag trig v(clk) val=half rise=1 td=1000n targ v(track) val=half rise=1 td=1000n
meas tran track_end trig v(clk) val=half fall=1 td=1000n targ v(track) val=half fall=1 td=1000n
meas tran track_b_lag trig v(clk) val=half rise=1 td=1000n targ v(track_b) val=half fall=1 td=1000n
meas tran enc_lag trig v(clk) val=half fall=1 td=1000n targ v(clk_enc) val=half fall=1 td=1000n
meas tran track_rise trig v(track) val=0.1*half*2 rise=1 td=1000n targ v(track) val=0.9*half*2 rise=1 td=1000n
meas tran track_b_fall trig v(track_b) val=0.9*half*2 fall=1 td=1000n targ v(track_b) val=0.1*half*2 fall=1 td=1000n
meas tran strobe_rise trig v(strobe) val=0.1*half*2 rise=1 td=1000n targ v(strobe) val=0.9*half*2 rise=1 td=1000n
* no strobe may follow the CLK falling edge
meas tran strobe_late max v(strobe) from=1270n to=1400n
meas tran coarse_late max v(coarse_strobe) from=1270n to=1400n
meas tran charge integ i(vsupply) from=520n to=1520n
let strobe_ns = strobe_width*1e9
let strobe_delay_ns = strobe_lag*1e9
let track_delay_ns = track_lag*1e9
let fine_end_ns = (strobe_lag + strobe_width)*1e9
let coarse_start_ns = coarse_lag*1e9
let coarse_end_ns = coarse_end*1e9
let coarse_strobe_ns = (coarse_end - coarse_lag)*1e9
let coarse_after_fine_ns = coarse_start_ns - fine_end_ns
* the switch must close after both strobes have ended
let track_after_strobe_ns = track_delay_ns - coarse_end_ns
if fine_end_ns > coarse_end_ns
  let track_after_strobe_ns = track_delay_ns - fine_end_ns
end
let track_fall_delay_ns = track_end*1e9
let track_b_delay_ns = track_b_lag*1e9
let clk_enc_delay_ns = enc_lag*1e9
let track_rise_ns = track_rise*1e9
let track_b_fall_ns = track_b_fall*1e9
let strobe_rise_ns = strobe_rise*1e9
let clock_power_uw = -charge/1u*v(vdd)[0]*1e6
echo "strobe_ns = $&strobe_ns"
echo "strobe_delay_ns = $&strobe_delay_ns"
echo "track_delay_ns = $&track_delay_ns"
echo "fine_end_ns = $&fine_end_ns"
echo "coarse_start_ns = $&coarse_start_ns"
echo "coarse_end_ns = $&coarse_end_ns"
echo "coarse_strobe_ns = $&coarse_strobe_ns"
echo "coarse_after_fine_ns = $&coarse_after_fine_ns"
echo "track_after_strobe_ns = $&track_after_strobe_ns"
echo "track_fall_delay_ns = $&track_fall_delay_ns"
echo "track_b_delay_ns = $&track_b_delay_ns"
echo "clk_enc_delay_ns = $&clk_enc_delay_ns"
echo "strobe_rise_ns = $&strobe_rise_ns"
echo "track_rise_ns = $&track_rise_ns"
echo "track_b_fall_ns = $&track_b_fall_ns"
echo "clock_power_uw = $&clock_power_uw"
let strobe_glitch_v = strobe_late
if coarse_late > strobe_glitch_v
  let strobe_glitch_v = coarse_late
end
echo "strobe_glitch_v = $&strobe_glitch_v"
.endc

.end
