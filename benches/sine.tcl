set here [file dirname [info script]]
source [file join $here .. scripts damfi measure.tcl]
source [file join $here .. scripts damfi spectrum.tcl]
source [file join $here .. scripts damfi folding.tcl]
source [file join $here .. scripts damfi bench.tcl]
source [file join $here converter.tcl]
source [file join $here core_bench.tcl]
source [file join $here th_bench.tcl]
source [file join $here model_bench.tcl]

# SAMPLES
# 64 samples of 31 cycles, 968.75 kHz at 2 MS/s, 0.1 dB under full scale. A phase of half a
# sample step keeps every sample at least 0.13 LSB from an ideal transition.
set points 64
set cycles 31
set amplitude [expr {0.4 * 10 ** (-0.1 / 20.0)}]
set phase [expr {acos(-1) / $points}]
proc level {n} {
    global points cycles amplitude phase
    expr {1.0 + $amplitude * sin(2.0 * acos(-1) * $cycles * $n / $points + $phase)}
}
set levels {}
for {set n 0} {$n < $points} {incr n} {
    lappend levels [level $n]
}
set before {}
for {set n -$damfi::warmup} {$n < 0} {incr n} {
    lappend before [level $n]
}

# MODEL ON THE SAME SAMPLES
# characterised first, so that a failed block deck ends the run before the long converter decks
damfi::model_parameters [damfi::run_decks [damfi::characterisation_jobs]]
set model [dict get [damfi::model_steps model_sine $levels $before] codes]
if {[llength $model] != $points} {
    error "the model gave [llength $model] codes for $points samples"
}

# TRANSISTORS
# three segments side by side, each warmed up by the samples that precede it in the sine
set run [damfi::converter_segments sine $levels 3 cells/damfi_encoder_cosim.spice $before]
set codes [dict get $run codes]
set agreement [damfi::code_agreement $codes $model]

set handle [open [file join [damfi::environment SIGNOFF_DIR] sine_codes.txt] w]
puts $handle "sample level code ovr model"
set n 0
foreach level $levels code $codes over [dict get $run ovr] other $model {
    puts $handle "$n [format %.6f $level] $code $over $other"
    incr n
}
close $handle

set transistors [damfi::spectrum_figures $codes $cycles]
set modelled [damfi::spectrum_figures $model $cycles]
damfi::print_figures [dict create \
    match_pct [format %.2f [dict get $agreement match_pct]] \
    max_diff_codes [dict get $agreement max_diff] \
    sinad_db [format %.3f [dict get $transistors sinad_db]] \
    model_sinad_db [format %.3f [dict get $modelled sinad_db]]]
