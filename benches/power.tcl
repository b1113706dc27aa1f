set here [file dirname [info script]]
source [file join $here .. scripts damfi measure.tcl]
source [file join $here .. scripts damfi bench.tcl]
source [file join $here converter.tcl]

set damfi::warmup 4
set levels {}
for {set i 0} {$i < 16} {incr i} {
    lappend levels [expr {$damfi::vrefn + (4 * $i + 2) * $damfi::lsb}]
}
set cells [file join [damfi::environment PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set encoder [list $cells build/encoder/damfi_encoder_hd.spice]
set run [damfi::converter_run power $levels $encoder {v(vdd) i(vdd) v(refp) i(vrefp) v(refn) i(vrefn)}]

# the window starts at the first hold edge after warm-up and spans 16 periods
set start [damfi::hold_time $damfi::warmup]
set stop [expr {$start + 16 * $damfi::period}]
set watts [damfi::mean_power [dict get $run table] {{v(vdd) i(vdd)} {v(refp) i(vrefp)} {v(refn) i(vrefn)}} $start $stop]
damfi::print_figures [dict create power_uw [format %.3f [expr {$watts * 1e6}]]]
