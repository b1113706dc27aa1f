set here [file dirname [info script]]
source [file join $here .. scripts damfi measure.tcl]
source [file join $here .. scripts damfi bench.tcl]
source [file join $here core_bench.tcl]

set sweep [damfi::ring_sweep]

set errors [damfi::transition_errors [lmap item $sweep {dict get $item crossings}] 1 63]
set slopes [lmap item $sweep {dict get $item slope}]
damfi::print_figures [dict create \
    min_slope_mv_per_lsb [format %.3f [expr {1e3 * [tcl::mathfunc::min {*}$slopes]}]] \
    transition_rms_lsb [format %.4f [damfi::rms $errors]] \
    transition_max_lsb [format %.4f [damfi::worst $errors]]]
