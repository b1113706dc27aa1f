set here [file dirname [info script]]
source [file join $here .. scripts damfi measure.tcl]
source [file join $here .. scripts damfi bench.tcl]
source [file join $here core_bench.tcl]

set sweep [damfi::ring_sweep]

# transition k belongs to comparator (k - 1) mod 8: its crossing nearest to tap k
set errors {}
for {set tap 1} {$tap < 64} {incr tap} {
    set crossings [dict get [lindex $sweep [expr {($tap - 1) % 8}]] crossings]
    set nearest {}
    foreach crossing $crossings {
        set level [lindex $crossing 0]
        if {$nearest eq "" || abs($level - $tap) < abs($nearest - $tap)} {
            set nearest $level
        }
    }
    lappend errors [expr {$nearest - $tap}]
}
set slopes [lmap item $sweep {dict get $item slope}]
damfi::print_figures [dict create \
    min_slope_mv_per_lsb [format %.3f [expr {1e3 * [tcl::mathfunc::min {*}$slopes]}]] \
    transition_rms_lsb [format %.4f [damfi::rms $errors]] \
    transition_max_lsb [format %.4f [damfi::worst $errors]]]
