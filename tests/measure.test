package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [info script]] .. scripts damfi measure.tcl]
set cases [file join [file dirname [info script]] cases]

# TABLES
test read-table-1 {columns by lower-case name} -body {
    set table [damfi::read_table [file join $cases table_ok.txt]]
    list [llength [damfi::column $table time]] [lindex [damfi::column $table V(DOUT1)] 2]
} -result {4 0.0}
test read-table-2 {a missing file fails} -body {
    damfi::read_table [file join $cases no_such_table.txt]
} -returnCodes error -match glob -result {no table at *}
test read-table-3 {a garbled number fails} -body {
    damfi::read_table [file join $cases table_garbled.txt]
} -returnCodes error -match glob -result {*is not a number}
test read-table-4 {a short row fails} -body {
    damfi::read_table [file join $cases table_ragged.txt]
} -returnCodes error -match glob -result {*has 2 fields, expected 3}
test read-table-5 {a header alone fails} -body {
    damfi::read_table [file join $cases table_header_only.txt]
} -returnCodes error -match glob -result {*has no data rows}
test column-1 {an absent column fails} -body {
    damfi::column [damfi::read_table [file join $cases table_ok.txt]] v(ovr)
} -returnCodes error -match glob -result {table has no column*}
test value-at-1 {interpolates between points} -body {
    damfi::value_at {0 1 3} {0 10 30} 2.0
} -result 20.0
test value-at-2 {outside the table fails} -body {
    damfi::value_at {0 1} {0 1} 2
} -returnCodes error -match glob -result {*outside the table*}

# CODES
test codes-1 {bits weigh least significant first} -body {
    set table [damfi::read_table [file join $cases table_ok.txt]]
    damfi::codes_at $table {v(dout0) v(dout1)} {0 1.0e-6 2.0e-6 3.0e-6} 0.9
} -result {2 3 1 0}
test codes-2 {swapped bit order reads other codes} -body {
    set table [damfi::read_table [file join $cases table_ok.txt]]
    damfi::codes_at $table {v(dout1) v(dout0)} {0 1.0e-6 2.0e-6 3.0e-6} 0.9
} -result {1 3 2 0}
test ramp-ideal-1 {two samples a code, the first at a quarter LSB} -body {
    damfi::ramp_ideal 6
} -result {0 0 1 1 2 2}
test ramp-ideal-2 {the last of 128 samples reads 63} -body {
    lindex [damfi::ramp_ideal 128] end
} -result 63
test ramp-1 {a perfect ramp} -body {
    damfi::ramp_figures {0 0 1 1 2 2} {0 0 1 1 2 2}
} -result {max_error_lsb 0 decreases 0}
test ramp-2 {a 2-code error late in the ramp} -body {
    damfi::ramp_figures {0 0 1 1 2 4} {0 0 1 1 2 2}
} -result {max_error_lsb 2 decreases 0}
test ramp-3 {the larger error wins in either order} -body {
    list [dict get [damfi::ramp_figures {1 0 3 1} {0 0 1 1}] max_error_lsb] \
         [dict get [damfi::ramp_figures {0 2 1 1} {0 0 1 1}] max_error_lsb]
} -result {2 2}
test ramp-4 {a decrease counts once, an equal pair not at all} -body {
    dict get [damfi::ramp_figures {0 1 1 0 2 2} {0 0 1 1 2 2}] decreases
} -result 1
test ramp-5 {unequal lists fail} -body {
    damfi::ramp_figures {0 1} {0}
} -returnCodes error -match glob -result {*equal, non-empty*}
# THRESHOLDS
test thresholds-1 {a rise and a fall at their midpoints} -body {
    damfi::thresholds {0.0 0.125 0.25 0.375 0.5} {0 0 1 1 0}
} -result {{0.1875 1} {0.4375 -1}}
test thresholds-2 {a falling staircase fails} -body {
    damfi::thresholds {0.0 0.25 0.125} {0 0 1}
} -returnCodes error -match glob -result {staircase levels must rise*}
test thresholds-3 {a decision that is not a bit fails} -body {
    damfi::thresholds {0.0 0.25} {0 x}
} -returnCodes error -match glob -result {decision 'x'*}
test transitions-1 {each tap takes its own comparator's nearest threshold} -body {
    set per [lrepeat 8 {}]
    # comparator 0 owns taps 1, 9 and 17; comparator 1 owns 2, 10 and 18
    lset per 0 {{0.8 1} {9.3 -1} {16.6 1}}
    lset per 1 {{2.1 1} {10.0 -1} {17.9 1}}
    lmap error [concat [damfi::transition_errors $per 9 10] [damfi::transition_errors $per 17 18]] {
        format %.1f $error
    }
} -result {0.3 0.0 -0.4 -0.1}
test transitions-2 {a missing transition fails} -body {
    set per [lrepeat 8 {}]
    lset per 0 {{14.9 1}}
    lset per 1 {{18.0 1}}
    damfi::transition_errors $per 17 17
} -returnCodes error -result {comparator 0 has no transition within 1.5 LSB of tap 17}
test transitions-3 {another comparator's threshold does not count} -body {
    set per [lrepeat 8 {}]
    lset per 0 {{9.0 1}}
    lset per 7 {{16.0 -1}}
    damfi::transition_errors $per 17 17
} -returnCodes error -match glob -result {comparator 0 has no transition*}
test transitions-4 {a wider window takes a far transition} -body {
    set per [lrepeat 8 {}]
    lset per 0 {{14.9 1} {22.0 -1}}
    format %.1f [damfi::transition_errors $per 17 17 4]
} -result -2.1
test transitions-5 {the window is still kept} -body {
    set per [lrepeat 8 {}]
    lset per 0 {{12.5 1}}
    damfi::transition_errors $per 17 17 4
} -returnCodes error -result {comparator 0 has no transition within 4 LSB of tap 17}
test transition-comparators {eight lists are needed} -body {
    damfi::transition_errors {{} {}} 16 48
} -returnCodes error -result {transition_errors needs the thresholds of 8 comparators}
test rms-1 {known rms} -body {
    damfi::rms {3 -4 0 0}
} -result 2.5
test worst-1 {largest magnitude in either order} -body {
    list [damfi::worst {0.1 -0.3}] [damfi::worst {-0.3 0.1}]
} -result {0.3 0.3}
test worst-2 {an empty list fails} -body {
    damfi::worst {}
} -returnCodes error -result {worst of an empty list}

# SETTLING
test settle-1 {error over slope} -body {
    damfi::settle_error_lsb 1.0030 1.0010 0.004
} -match glob -result 0.5*
test settle-2 {the sign of the slope does not matter} -body {
    damfi::settle_error_lsb 1.0010 1.0030 -0.004
} -match glob -result 0.5*
test settle-3 {zero slope fails} -body {
    damfi::settle_error_lsb 1 1 0
} -returnCodes error -match glob -result {*non-zero slope}
test slope-1 {a rising and a falling crossing keep their signs} -body {
    lmap item [damfi::crossing_levels {0 1 2 3 4 5} {-0.008 -0.003 0.002 0.007 0.001 -0.009}] {
        format %.4f [lindex $item 1]
    }
} -result {0.0050 -0.0100}
test slope-2 {no crossing fails} -body {
    damfi::crossing_levels {0 1} {0.1 0.2}
} -returnCodes error -result {the signal does not cross zero}
test crossings-1 {levels interpolated inside each step} -body {
    lmap item [damfi::crossing_levels {0 1 2 3 4 5} {-0.008 -0.003 0.002 0.007 0.001 -0.009}] {
        format %.2f [lindex $item 0]
    }
} -result {1.60 4.10}
test crossings-2 {unequal lists fail} -body {
    damfi::crossing_levels {0 1 2} {0.1 -0.1}
} -returnCodes error -match glob -result {crossings need equal lists*}

test decay-1 {a 40 ns tail under a faster start} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 300} {incr i} {
        set t [expr {$i * 1e-9}]
        lappend times $t
        lappend values [expr {1.0 - 0.004 * exp(-$t / 40e-9) - 0.01 * exp(-$t / 5e-9)}]
    }
    format %.2e [damfi::decay_tau $times $values 0 60e-9 150e-9 1.0]
} -result 4.00e-08
test decay-2 {a falling response gives the same constant} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 300} {incr i} {
        set t [expr {$i * 1e-9}]
        lappend times $t
        lappend values [expr {-0.5 + 0.02 * exp(-($t - 10e-9) / 20e-9)}]
    }
    format %.2e [damfi::decay_tau $times $values 10e-9 40e-9 120e-9 -0.5]
} -result 2.00e-08
test decay-3 {a response that grows fails} -body {
    damfi::decay_tau {0 1 2 3} {0 0.1 0.2 0.3} 0 1 2 0
} -returnCodes error -match glob -result {the response does not decay*}
test decay-4 {a window past the table fails} -body {
    damfi::decay_tau {0 1 2} {1 0.5 0.25} 0 1 3 0
} -returnCodes error -match glob -result {*outside the table*}

# FOLD ALIGNMENT
test margins-1 {the nearer boundary sets each margin, either side} -body {
    lmap margin [damfi::fold_margins {-8.4 -0.4 7.1 16.0 64.8 72.5} {-4 4 68}] {format %.1f $margin}
} -result {3.6 3.1 3.2}
test margins-2 {a threshold past its boundary is negative} -body {
    lmap margin [damfi::fold_margins {-0.2 2.5 16.0} {4 12}] {format %.1f $margin}
} -result {-1.5 4.0}
test margins-3 {a missing boundary fails} -body {
    damfi::fold_margins {56.0 64.0} {68}
} -returnCodes error -result {no fold boundary within 6 LSB of tap 72}
test margins-4 {no threshold fails} -body {
    damfi::fold_margins {0.0 8.0} {}
} -returnCodes error -result {fold_margins needs at least one threshold}

# POWER
test power-1 {supply current ramps from 10 to 30 uA over the middle microsecond} -body {
    set table [damfi::read_table [file join $cases table_ok.txt]]
    format %.4e [damfi::mean_power $table {{v(vdd) i(vdd)}} 0.0 3.0e-6]
} -result [format %.4e [expr {1.8 * 20e-6}]]
test power-2 {a window outside the table fails} -body {
    set table [damfi::read_table [file join $cases table_ok.txt]]
    damfi::mean_power $table {{v(vdd) i(vdd)}} 0.0 4.0e-6
} -returnCodes error -match glob -result {power window*outside*}
test power-3 {a reversed window fails} -body {
    set table [damfi::read_table [file join $cases table_ok.txt]]
    damfi::mean_power $table {{v(vdd) i(vdd)}} 2.0e-6 1.0e-6
} -returnCodes error -match glob -result {power window must*}

# TRACKING
test tau-1 {a 3 ns exponential} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 400} {incr i} {
        set t [expr {$i * 0.1e-9}]
        lappend times $t
        lappend values [expr {0.6 + 0.8 * (1 - exp(-$t / 3e-9))}]
    }
    format %.3e [damfi::step_tau $times $values 0 0.6 1.4]
} -result 3.000e-09
test tau-2 {a falling step gives the same constant} -body {
    set times {}
    set values {}
    for {set i 0} {$i <= 400} {incr i} {
        set t [expr {$i * 0.1e-9}]
        lappend times $t
        lappend values [expr {1.4 - 0.8 * (1 - exp(-$t / 6e-9))}]
    }
    format %.3e [damfi::step_tau $times $values 0 1.4 0.6]
} -result 6.000e-09
test tau-3 {a step that never arrives fails} -body {
    damfi::step_tau {0 1 2} {0 0.1 0.2} 0 0 1
} -returnCodes error -match glob -result {the step never reaches*}

test figures-1 {a figure that is not a number fails} -body {
    damfi::print_figures {power_uw nan?}
} -returnCodes error -match glob -result {figure power_uw is not a number*}

# DECISIONS
test strobe-after-1 {a level applied after an edge is decided at the next one} -body {
    list [damfi::strobe_after 200e-9 40e-9] [damfi::strobe_after 200e-9 240e-9] [damfi::strobe_after 500e-9 -100e-9]
} -result {2e-7 4e-7 0.0}
test strobe-after-2 {a level applied at time zero waits a whole period} -body {
    damfi::strobe_after 200e-9 0
} -result 2e-7
test strobe-after-3 {a period of zero fails} -body {
    damfi::strobe_after 0 40e-9
} -returnCodes error -match glob -result {*positive period*}
test rising-time-1 {interpolates the first rise after the given time} -body {
    damfi::rising_time {0 1 2 3 4 5} {0 1 0 0 2 2} 0.5 1.5
} -result 3.25
test rising-time-2 {a falling edge is not a rise} -body {
    damfi::rising_time {0 1 2} {1 0 0} 0.5 0
} -returnCodes error -match glob -result {*never rises*}
test rising-time-3 {unequal lists fail} -body {
    damfi::rising_time {0 1 2} {0 1} 0.5 0
} -returnCodes error -match glob -result {*equal lists*}
test decision-motion-1 {largest move up to regeneration, none after} -body {
    damfi::decision_motion {0 1 2 3 4 5} {1.0 1.0 1.5 0.8 0.9 5.0} {0 0 0.1 0.2 0.6 1.0} 1 0.5
} -result {0.5 4}
test decision-motion-2 {a move of the other sign counts by its size} -body {
    damfi::decision_motion {0 1 2 3 4} {1.0 1.0 0.7 1.2 9.0} {0 0 0.1 -0.6 -1} 1 0.5
} -result {0.30000000000000004 3}
test decision-motion-3 {a latch that never regenerates fails} -body {
    damfi::decision_motion {0 1 2} {0 0 0} {0 0.1 0.2} 0.5 0.5
} -returnCodes error -match glob -result {*never regenerates*}
test decision-motion-4 {a garbled threshold fails} -body {
    damfi::decision_motion {0 1 2} {0 0 0} {0 0.1 0.2} 0.5 0
} -returnCodes error -match glob -result {*positive threshold*}

# CODE AGREEMENT
test code-agreement-1 {three of four equal, one code apart} -body {
    damfi::code_agreement {1 2 3 4} {1 2 4 4}
} -result {match_pct 75.0 max_diff 1}
test code-agreement-2 {the largest difference whichever comes first} -body {
    list [dict get [damfi::code_agreement {5 5 5} {6 3 5}] max_diff] \
        [dict get [damfi::code_agreement {5 5 5} {3 6 5}] max_diff]
} -result {2 2}
test code-agreement-3 {a difference of either sign counts} -body {
    list [dict get [damfi::code_agreement {5} {7}] max_diff] [dict get [damfi::code_agreement {7} {5}] max_diff]
} -result {2 2}
test code-agreement-4 {records of unequal length fail} -body {
    damfi::code_agreement {1 2 3} {1 2}
} -returnCodes error -result {code_agreement needs two equal, non-empty code lists}
test code-agreement-5 {a code that is not an integer fails} -body {
    damfi::code_agreement {1 x} {1 2}
} -returnCodes error -match glob -result {codes 'x' and '2' must both be integers}

# ECHOED VALUES
test echoed-1 {reads the one value of its name} -body {
    damfi::echoed "offset_low_mv = 1.25\noffset_mv = -0.5\n" offset_mv
} -result -0.5
test echoed-2 {a missing name fails} -body {
    damfi::echoed "offset_low_mv = 1.25\n" offset_mv
} -returnCodes error -result {the log does not echo exactly one 'offset_mv = X' line}
test echoed-3 {a repeated name fails} -body {
    damfi::echoed "offset_mv = 1\noffset_mv = 2\n" offset_mv
} -returnCodes error -result {the log does not echo exactly one 'offset_mv = X' line}
test echoed-4 {a garbled value fails} -body {
    damfi::echoed "offset_mv = nan(0x1)\n" offset_mv
} -returnCodes error -result {'offset_mv = nan(0x1)' is not a number}

cleanupTests
