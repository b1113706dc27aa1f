set here [file dirname [info script]]
source [file join $here .. scripts damfi measure.tcl]
source [file join $here .. scripts damfi bench.tcl]
source [file join $here converter.tcl]

# level, expected code, expected OVR; -7.5 LSB lies just inside the fold boundary at tap -8, and
# 63.5 LSB just below the one at tap 64, which move inward at 105 C
set cases {
    0.55 0 1      1.01875 33 0
    0.50 0 1      0.61875 1 0
    0.30 0 1      1.20625 48 0
    0.00 0 1      0.80625 16 0
    1.45 63 1     1.38125 62 0
    1.50 63 1     0.63125 2 0
    1.80 63 1     1.00625 32 0
    0.50625 0 1   1.19375 47 0
    1.39375 63 0  0.70625 8 0
}

# At 105 C the end crossings move inward, so an in-range sample within 1 LSB of either end may
# raise OVR there; its code must still be right.
set hot [expr {[damfi::environment SIGNOFF_TEMP] >= 100}]
set levels {}
set codes {}
set flags {}
foreach {level code over} $cases {
    lappend levels $level
    lappend codes $code
    set near_end [expr {$level > $damfi::vrefn && $level < $damfi::vrefn + $damfi::lsb
                        || $level < $damfi::vrefp && $level > $damfi::vrefp - $damfi::lsb}]
    lappend flags [expr {$hot && $near_end ? "either" : $over}]
}

set run [damfi::converter_run overrange $levels]
set wrong_codes 0
set ovr_misses 0
foreach code [dict get $run codes] over [dict get $run ovr] expected $codes flag $flags level $levels {
    if {$code != $expected} {
        incr wrong_codes
    }
    if {$flag ne "either" && $over != $flag} {
        incr ovr_misses
    }
    puts "level $level: code $code (expected $expected), ovr $over (expected $flag)"
}
damfi::print_figures [dict create wrong_codes $wrong_codes ovr_misses $ovr_misses]
