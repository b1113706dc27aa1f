set here [file dirname [info script]]
source [file join $here .. scripts damfi measure.tcl]
source [file join $here .. scripts damfi bench.tcl]
source [file join $here converter.tcl]

set samples 128
set levels {}
for {set n 0} {$n < $samples} {incr n} {
    lappend levels [expr {$damfi::vrefn + ($n + 0.5) * $damfi::lsb / 2.0}]
}

# four segments of 32 samples side by side; the ramp moves half an LSB a sample, so two warm-up
# samples put each segment in the state that the whole ramp would have there
set run [damfi::converter_segments ramp $levels 4]
set codes [dict get $run codes]
set figures [damfi::ramp_figures $codes [damfi::ramp_ideal $samples]]

set handle [open [file join [damfi::environment SIGNOFF_DIR] ramp_codes.txt] w]
puts $handle "sample ideal code ovr"
set n 0
foreach code $codes ideal [damfi::ramp_ideal $samples] over [dict get $run ovr] {
    puts $handle "$n $ideal $code $over"
    incr n
}
close $handle

damfi::print_figures $figures
