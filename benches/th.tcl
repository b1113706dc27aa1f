set here [file dirname [info script]]
source [file join $here .. scripts damfi measure.tcl]
source [file join $here .. scripts damfi bench.tcl]
source [file join $here core_bench.tcl]

set period 500e-9
# each sample tracks a level 25 mV away from the switch closing (about 57 ns after the rising
# edge at ss_cold) until 100 ns, then steps to the measured level; the step shows the tracking
# time constant over the 150 ns left before the hold edge
set levels {0.6 1.0 1.4}
set starts {0.625 0.975 1.375}
set step_delay 100e-9

set lines [damfi::core_deck "DAMFI track-and-hold" $period]
set lines [lsearch -all -inline -not -glob $lines "xch? vh 0 *"]
set lines [lsearch -all -inline -not -glob $lines "ctrack*"]
lappend lines "xth vin vh track track_b vdd 0 damfi_th"
set held {}
set changes {}
foreach level $levels start $starts k {1 2 3} {
    lappend held $start $level
    lappend changes [expr {$k * $period - 200e-9}] [expr {$k * $period + $step_delay}]
}
set held [linsert $held 0 [lindex $starts 0]]
set changes [linsert $changes 0 0]
lappend lines [damfi::pwl_steps vin insrc 0 $held $changes 2e-9]
lappend lines "rin insrc vin 1k"
# the coarse and range comparators take the strobe of their own in the converter
lappend lines {*}[damfi::coarse_lines]
lappend lines {*}[damfi::control_lines {v(vh) v(vin) v(track)} [expr {4 * $period}] 0.2n]
damfi::run_deck th $lines core.txt
set table [damfi::read_table [file join [damfi::environment SIGNOFF_DIR] core.txt]]
set time [damfi::column $table time]
set vh [damfi::column $table v(vh)]
set vin [damfi::column $table v(vin)]
set track [damfi::column $table v(track)]

set taus {}
set pedestals {}
foreach k {1 2 3} {
    set rise [expr {$k * $period}]
    set fall [expr {$rise + $period / 2.0}]
    set start [expr {$rise + $step_delay}]
    if {[damfi::value_at $time $track [expr {$start - 2e-9}]] < [damfi::environment SIGNOFF_VDD] / 2.0} {
        error "the switch is still open when the step at [expr {$start * 1e9}] ns starts"
    }
    set initial [damfi::value_at $time $vh [expr {$start - 1e-9}]]
    set final [damfi::value_at $time $vh [expr {$fall - 5e-9}]]
    lappend taus [damfi::step_tau $time $vh $start $initial $final]
    set before [damfi::value_at $time $vin [expr {$fall - 2e-9}]]
    lappend pedestals [expr {([damfi::value_at $time $vh [expr {$fall + 100e-9}]] - $before) / $damfi::lsb}]
}
set tau_ns [lmap tau $taus {expr {$tau * 1e9}}]
puts "tracking time constants (ns) at $levels V: $tau_ns"
puts "pedestals (LSB): $pedestals"
damfi::print_figures [dict create \
    tau_max_ns [format %.3f [tcl::mathfunc::max {*}$tau_ns]] \
    tau_change_ns [format %.3f [expr {[tcl::mathfunc::max {*}$tau_ns] - [tcl::mathfunc::min {*}$tau_ns]}]] \
    pedestal_change_lsb [format %.4f [expr {[tcl::mathfunc::max {*}$pedestals] - [tcl::mathfunc::min {*}$pedestals]}]]]
