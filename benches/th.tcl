set here [file dirname [info script]]
source [file join $here .. scripts damfi measure.tcl]
source [file join $here .. scripts damfi bench.tcl]
source [file join $here core_bench.tcl]
source [file join $here th_bench.tcl]

damfi::run_decks [list [damfi::th_job]]
set figures [damfi::th_figures]
set tau_ns [lmap tau [dict get $figures taus] {expr {$tau * 1e9}}]
set pedestals [dict get $figures pedestals]
puts "tracking time constants (ns) at $damfi::th_levels V: $tau_ns"
puts "pedestals (LSB): $pedestals"
puts "switch closes [format %.1f [expr {1e9 * [dict get $figures track_delay]}]] ns after the CLK rising edge"
damfi::print_figures [dict create \
    tau_max_ns [format %.3f [tcl::mathfunc::max {*}$tau_ns]] \
    tau_change_ns [format %.3f [expr {[tcl::mathfunc::max {*}$tau_ns] - [tcl::mathfunc::min {*}$tau_ns]}]] \
    above_supply_lsb [format %.4f [expr {abs([dict get $figures above_supply])}]] \
    pedestal_change_lsb [format %.4f [expr {[tcl::mathfunc::max {*}$pedestals] - [tcl::mathfunc::min {*}$pedestals]}]]]
