set here [file dirname [info script]]
source [file join $here .. scripts damfi measure.tcl]
source [file join $here .. scripts damfi bench.tcl]
source [file join $here core_bench.tcl]

set signals [damfi::ring_signals]
set saves [concat {*}$signals]

# SLOPES
set slopes [lmap item [damfi::ring_sweep] {dict get $item slope}]

# STEPS
# the hold phases of the two measured samples last 2 us, so each output settles fully before the next edge
set period 500e-9
set lines [damfi::core_deck "DAMFI folder settling" $period]
set lines [lsearch -all -inline -not -glob $lines "vclk *"]
set t 0.0
set rises {}
set falls {}
foreach low {250e-9 250e-9 2e-6 2e-6 250e-9} {
    lappend rises $t
    set fall [expr {$t + 250e-9}]
    lappend falls $fall
    set t [expr {$fall + $low}]
}
set points {}
foreach rise $rises fall $falls {
    lappend points [format %.5e $rise] 0 [format %.5e [expr {$rise + 1e-9}]] {{vdd}} \
        [format %.5e $fall] {{vdd}} [format %.5e [expr {$fall + 1e-9}]] 0
}
lappend lines "vclk clksrc 0 pwl([join $points])"

# the T/H tracks vin; full-scale steps land 30 ns before the hold edges of samples 2 and 3
lappend lines "xth vin vh track track_b vdd 0 damfi_th"
set first [expr {[lindex $falls 2] - 30e-9}]
set second [expr {[lindex $falls 3] - 30e-9}]
lappend lines [damfi::pwl_steps vin insrc 0 {0.6 1.4 0.6} [list 0 $first $second] 2e-9]
lappend lines "rin insrc vin 1k"
lappend lines {*}[damfi::coarse_lines]
# the core deck's own hold capacitor stands in for the T/H here, so drop it
set lines [lsearch -all -inline -not -glob $lines "xch? vh 0 *"]
set stop [expr {[lindex $rises 4] + 10e-9}]
lappend lines {*}[damfi::strobe_marks settle $rises]
lappend lines {*}[damfi::control_lines settle $saves $stop]
damfi::run_deck settle $lines core.txt
set table [damfi::read_table [file join [damfi::environment SIGNOFF_DIR] core.txt]]

set time [damfi::column $table time]
set worst {}
foreach hold [list [lindex $falls 2] [lindex $falls 3]] {
    foreach pair $signals slope $slopes {
        lassign $pair plus minus
        set at [expr {$hold + 150e-9}]
        set end [expr {$hold + 1.95e-6}]
        set value [expr {[damfi::value_at $time [damfi::column $table $plus] $at] - [damfi::value_at $time [damfi::column $table $minus] $at]}]
        set final [expr {[damfi::value_at $time [damfi::column $table $plus] $end] - [damfi::value_at $time [damfi::column $table $minus] $end]}]
        lappend worst [damfi::settle_error_lsb $value $final $slope]
    }
}
damfi::print_figures [dict create error_lsb [format %.4f [damfi::worst $worst]]]
