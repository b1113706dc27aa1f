set here [file dirname [info script]]
source [file join $here .. scripts damfi measure.tcl]
source [file join $here .. scripts damfi bench.tcl]
source [file join $here converter.tcl]

# code and offset from the code centre in LSB; the steps between them run 10 to 50 codes up and
# down, and the transitions nearest the levels fall on all eight fine comparators
set cases {
    6 0.00
    20 0.24
    10 -0.24
    60 0.20
    25 0.02
    52 -0.20
    7 0.24
    47 0.10
    27 -0.20
    59 0.24
    19 0.22
}

set levels {}
set expected {}
foreach {code offset} $cases {
    lappend levels [format %.6f [expr {$damfi::vrefn + ($code + 0.5 + $offset) * $damfi::lsb}]]
    lappend expected $code
}

set run [damfi::converter_run steps $levels]
set wrong_codes 0
set previous [lindex $expected 0]
foreach code [dict get $run codes] want $expected level $levels {
    if {$code != $want} {
        incr wrong_codes
    }
    puts "level $level after code $previous (step [expr {$want - $previous}]): code $code (expected $want)"
    set previous $want
}
damfi::print_figures [dict create wrong_codes $wrong_codes]
