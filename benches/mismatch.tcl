set here [file dirname [info script]]
source [file join $here .. scripts damfi measure.tcl]
source [file join $here .. scripts damfi bench.tcl]
source [file join $here core_bench.tcl]

# At 10 MHz the reset kickback of the comparators was still on the ring at the next strobe and
# moved every threshold by 0.2 to 0.6 LSB, so the strobe runs at 5 MHz, and the step is 1/4 LSB.
# With no mismatch the quarter-LSB steps alone read 0.125 LSB RMS over taps 16 to 48. The
# staircase covers the 17 transitions on taps 24 to 40, every comparator on both slopes of a
# fold, and reaches 1 LSB past the end taps, because a transition there can lie more than half
# an LSB out.
set period 200e-9
set warmup 3
set first 24
set last 40
set levels {}
for {set step 0} {$step <= 4 * ($last - $first + 2)} {incr step} {
    lappend levels [expr {$first - 1 + $step / 4.0}]
}

set lines [damfi::core_deck "DAMFI fine thresholds" $period]
lappend lines "" "* STAIRCASE ON VH, CHANGED 40 NS AFTER EACH STROBE"
set held [concat [lrepeat $warmup [lindex $levels 0]] $levels]
set volts [lmap level $held {expr {$damfi::vrefn + $level * $damfi::lsb}}]
set changes {}
for {set k 0} {$k < [llength $held]} {incr k} {
    lappend changes [expr {($k - 1) * $period + 40e-9}]
}
lappend lines [damfi::pwl_steps vvh vhsrc 0 $volts $changes 2e-9]
lappend lines "rvh vhsrc vh 1k"

set fines [lmap m {0 1 2 3 4 5 6 7} {string cat v(fine$m)}]
set stop [expr {([llength $held] + 1) * $period}]
lappend lines {*}[damfi::strobe_marks mismatch [damfi::clock_rises $period $stop]]
lappend lines {*}[damfi::control_lines mismatch $fines $stop 5n]
damfi::run_deck mismatch $lines core.txt
set table [damfi::read_table [file join [damfi::environment SIGNOFF_DIR] core.txt]]

# each level is decided at the first strobe after it is applied and read 45 ns later
set times {}
for {set k $warmup} {$k < [llength $held]} {incr k} {
    lappend times [expr {[damfi::strobe_after $period [lindex $changes $k]] + 45e-9}]
}
set threshold [expr {[damfi::environment SIGNOFF_VDD] / 2.0}]
set per_comparator {}
set columns {}
foreach fine $fines {
    set decisions [damfi::codes_at $table [list $fine] $times $threshold]
    lappend columns $decisions
    lappend per_comparator [damfi::thresholds $levels $decisions]
}
set rows {}
for {set i 0} {$i < [llength $levels]} {incr i} {
    lappend rows [concat [lindex $levels $i] [lmap column $columns {lindex $column $i}]]
}
damfi::write_rows [file join [damfi::environment SIGNOFF_DIR] mismatch_decisions.txt] \
    [concat level [lmap m {0 1 2 3 4 5 6 7} {string cat fine $m}]] $rows
set errors [damfi::transition_errors $per_comparator $first $last]
damfi::print_figures [dict create fine_rms_lsb [format %.4f [damfi::rms $errors]] \
                          fine_max_lsb [format %.4f [damfi::worst $errors]]]
