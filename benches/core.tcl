set here [file dirname [info script]]
source [file join $here .. scripts damfi measure.tcl]
source [file join $here .. scripts damfi bench.tcl]
source [file join $here core_bench.tcl]

set table [damfi::sweep_table [damfi::tail_nodes]]
set sweep [damfi::ring_sweep $table]

# TRANSITIONS AND SLOPES
set errors [damfi::transition_errors [lmap item $sweep {dict get $item crossings}] 1 63]
set slopes [lmap item $sweep {dict get $item slope}]

# TAIL HEADROOM
# the tails' drains sit lowest at the bottom of the range
set vh [damfi::column $table v(vh)]
set headroom [tcl::mathfunc::min {*}[lmap node [damfi::tail_nodes] {
    damfi::value_at $vh [damfi::column $table $node] 0.6
}]]

# FOLD ALIGNMENT
# The fine code wraps where ring signal 7 crosses, every 8 LSB. Each coarse and range threshold
# sits 4 LSB from the boundaries on either side. Past the ends signal 7 may stop crossing, so the
# sweep's own end then stands for the outer boundary of a range comparator.
set boundaries [lmap item [dict get [lindex $sweep 7] crossings] {lindex $item 0}]
set levels [lmap volts $vh {expr {($volts - $damfi::vrefn) / $damfi::lsb}}]
if {[lindex $boundaries 0] > -4} {
    set boundaries [linsert $boundaries 0 [lindex $levels 0]]
}
if {[lindex $boundaries end] < 68} {
    lappend boundaries [lindex $levels end]
}
set margins [damfi::fold_margins $boundaries {-4 4 12 20 28 36 44 52 60 68}]
puts "fold boundaries (LSB): [lmap level $boundaries {format %.2f $level}]"
puts "margins at taps -4, 4 .. 60, 68 (LSB): [lmap margin $margins {format %.2f $margin}]"

# RING SETTLING
damfi::run_decks [list [damfi::ring_job]]
set ring [damfi::ring_settling]
set taus [dict get $ring taus]
puts "ring time constants (ns): [lmap tau $taus {format %.1f [expr {1e9 * $tau}]}]"

# the slow residue 300 ns after a full-scale step: its share of the ring's levels and the largest
# offset that is left on a ring signal
set decay [expr {exp(-300e-9 / [dict get $ring residue_tau])}]
set offset [tcl::mathfunc::max {*}[lmap value [concat [dict get $ring residue_up] [dict get $ring residue_down]] {
    expr {1e3 * abs($value) * $decay}
}]]
puts "slow residue 300 ns after a step up, down: [lmap direction {up down} {
    format %+.2f%% [expr {100 * [dict get $ring residue_gain_$direction] * $decay}]
}] of the ring's levels, offsets (mV) [lmap direction {up down} {
    lmap value [dict get $ring residue_$direction] {format %.3f [expr {1e3 * $value * $decay}]}
}]"

damfi::print_figures [dict create \
    min_slope_mv_per_lsb [format %.3f [expr {1e3 * [tcl::mathfunc::min {*}$slopes]}]] \
    transition_rms_lsb [format %.4f [damfi::rms $errors]] \
    transition_max_lsb [format %.4f [damfi::worst $errors]] \
    tail_headroom_v [format %.4f $headroom] \
    coarse_margin_lsb [format %.3f [tcl::mathfunc::min {*}$margins]] \
    ring_tau_ns [format %.2f [expr {1e9 * [tcl::mathfunc::max {*}$taus]}]] \
    residue_offset_mv [format %.3f $offset] \
    residue_tau_ns [format %.0f [expr {1e9 * [dict get $ring residue_tau]}]]]
