set here [file dirname [info script]]
source [file join $here .. scripts damfi measure.tcl]
source [file join $here .. scripts damfi bench.tcl]
source [file join $here converter.tcl]

# SAMPLES
# Pairs of samples a quarter LSB either side of fine transitions 5, 6, 13 and 14, which
# include rising and falling halves of a fold and folder and interpolated crossings. The
# input climbs in half-LSB steps as on the ramp, with one jump between the two groups.
set positions {4.75 5.25 5.75 6.25 12.75 13.25 13.75 14.25}
set transitions {5 6 13 14}
set levels [lmap position $positions {expr {$damfi::vrefn + $position * $damfi::lsb}}]

set signals {}
set latches {}
for {set m 0} {$m < 8} {incr m} {
    lappend signals [list v(xadc.n$m) v(xadc.n[expr {$m + 8}])]
    lappend latches [list v(xadc.xf$m.xp) v(xadc.xf$m.xn)]
}
set extra [concat v(xadc.strobe) {*}$signals {*}$latches]
set run [damfi::converter_run motion $levels cells/damfi_encoder_cosim.spice $extra]
set table [dict get $run table]
set time [damfi::column $table time]
set strobe [damfi::column $table v(xadc.strobe)]
set vdd [damfi::environment SIGNOFF_VDD]

set differences [lmap pair $signals {
    lassign $pair plus minus
    lmap a [damfi::column $table $plus] b [damfi::column $table $minus] {expr {$a - $b}}
}]
set latch_differences [lmap pair $latches {
    lassign $pair plus minus
    lmap a [damfi::column $table $plus] b [damfi::column $table $minus] {expr {$a - $b}}
}]

# DECISIONS
# Sample n is held at falling edge n + warmup and decided at the next rising edge.
set motions {}
set at_strobe {}
set regeneration {}
for {set n 0} {$n < [llength $levels]} {incr n} {
    set edge [expr {([damfi::hold_time [expr {$n + $damfi::warmup}]] + $damfi::period / 2.0)}]
    set strobe_time [damfi::rising_time $time $strobe [expr {$vdd / 2.0}] [expr {$edge - 5e-9}]]
    set row_motion {}
    set row_input {}
    foreach difference $differences latch $latch_differences {
        lassign [damfi::decision_motion $time $difference $latch $strobe_time [expr {$vdd / 2.0}]] motion regenerated
        lappend row_motion $motion
        lappend row_input [damfi::value_at $time $difference $strobe_time]
        lappend regeneration [expr {($regenerated - $strobe_time) * 1e9}]
    }
    lappend motions $row_motion
    lappend at_strobe $row_input
}

# SLOPE
# The comparator nearest its threshold in each pair of samples gives the crossing slope at
# the strobe; the smallest of these turns volts into LSB-equivalents.
set slopes {}
foreach transition $transitions {
    set first [lsearch -exact $positions [expr {$transition - 0.25}]]
    set below [lindex $at_strobe $first]
    set above [lindex $at_strobe [expr {$first + 1}]]
    set nearest 0
    for {set m 1} {$m < 8} {incr m} {
        if {abs([lindex $below $m]) + abs([lindex $above $m]) < abs([lindex $below $nearest]) + abs([lindex $above $nearest])} {
            set nearest $m
        }
    }
    lappend slopes [expr {abs([lindex $above $nearest] - [lindex $below $nearest]) / 0.5}]
}
set slope [tcl::mathfunc::min {*}$slopes]

set worst 0.0
set worst_near 0.0
foreach row_motion $motions row_input $at_strobe {
    foreach motion $row_motion input $row_input {
        set worst [expr {max($worst, $motion)}]
        # within 2 LSB-equivalents of its threshold a comparator's decision can be turned
        if {abs($input) < 2 * $slope} {
            set worst_near [expr {max($worst_near, $motion)}]
        }
    }
}

set ideal [lmap position $positions {expr {int(floor($position))}}]
set code_errors [lmap code [dict get $run codes] expected $ideal {expr {$code - $expected}}]
puts "codes: [dict get $run codes] (ideal $ideal)"
puts "slopes at transitions $transitions (mV/LSB): [lmap s $slopes {format %.2f [expr {$s * 1e3}]}]"
foreach position $positions row_motion $motions row_input $at_strobe {
    puts "sample $position: input at strobe (mV) [lmap v $row_input {format %.2f [expr {$v * 1e3}]}], motion (mV) [lmap v $row_motion {format %.2f [expr {$v * 1e3}]}]"
}
damfi::print_figures [dict create \
    slope_mv_per_lsb [format %.3f [expr {$slope * 1e3}]] \
    motion_mv [format %.4f [expr {$worst * 1e3}]] \
    motion_lsb [format %.4f [expr {$worst / $slope}]] \
    motion_near_lsb [format %.4f [expr {$worst_near / $slope}]] \
    regeneration_ns [format %.3f [tcl::mathfunc::max {*}$regeneration]] \
    code_error_lsb [damfi::worst $code_errors]]
