package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source scripts/damfi/measure.tcl
source scripts/damfi/bench.tcl
source benches/core_bench.tcl
source benches/th_bench.tcl
source benches/model_bench.tcl

set folder [file join [tcltest::temporaryDirectory] model_test]
file delete -force $folder
file mkdir $folder
set env(SIGNOFF_DIR) $folder

# An ideal converter: taps on the straight line, no pedestal, no offset, a fast T/H and ring.
proc ideal_parameters {} {
    set taps [dict create]
    foreach tap [damfi::ladder_taps] {
        dict set taps $tap [expr {0.6 + $tap * 0.0125}]
    }
    dict create thermal_voltage 0.025865 slope_factor 1.4 amplitude_v 0.07 tail_g1 0.0 tail_g2 0.0 \
        ring_ratio 1.0 taps $taps th_taus {10e-9 10e-9 10e-9} th_pedestals {0.0 0.0 0.0} \
        track_delay 40e-9 fine_delay 1e-9 coarse_delay 30e-9 fine_offset 0.0 coarse_offset_low 0.0 \
        coarse_offset_high 0.0 range_offset 0.0 ring_taus [lrepeat 8 1e-9] residue_tau 500e-9 \
        residue_gain_up 0.0 residue_gain_down 0.0 \
        residue_up [lrepeat 8 0.0] residue_down [lrepeat 8 0.0]
}

proc write_file {name text} {
    set path [file join $::folder $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc read_file {name} {
    set handle [open [file join $::folder $name] r]
    set text [read $handle]
    close $handle
    return $text
}

damfi::write_model_parameters [file join $folder damfi_model.par] [ideal_parameters]
set ideal [read_file damfi_model.par]
set centres [lmap code [lsearch -all [lrepeat 64 x] x] {expr {0.6 + ($code + 0.5) * 0.0125}}]

test model-1 {an ideal converter gives every code at its centre, without OVR} -body {
    set run [damfi::model_steps centres $centres {0.60625 0.60625}]
    list [expr {[dict get $run codes] eq [lsearch -all [lrepeat 64 x] x]}] [lsort -unique [dict get $run ovr]]
} -result {1 0}
test model-2 {inputs beyond either end give 0 and 63 with OVR} -body {
    set run [damfi::model_steps ends {0.5 0.58 1.42 1.5} {0.6 0.6}]
    list [dict get $run codes] [dict get $run ovr]
} -result {{0 0 63 63} {1 1 1 1}}
test model-3 {a tap 12 mV high moves its transition by about one LSB} -body {
    set parameters [ideal_parameters]
    dict set parameters taps 33 [expr {0.6 + 33 * 0.0125 + 0.012}]
    damfi::write_model_parameters [file join $folder damfi_model.par] $parameters
    set run [damfi::model_steps moved {1.015625 1.021875} {1.0 1.0}]
    write_file damfi_model.par $ideal
    dict get $run codes
} -result {32 32}
test model-4 {a missing parameter file fails} -body {
    file rename -force [file join $folder damfi_model.par] [file join $folder kept.par]
    catch {damfi::model_steps missing {1.0} {1.0 1.0}} message
    file rename -force [file join $folder kept.par] [file join $folder damfi_model.par]
    list [string match {the model failed on missing*} $message] [string match *cannot\ open* [read_file missing.log]]
} -result {1 1}
test model-5 {a missing tap fails} -body {
    write_file damfi_model.par [regsub -line {^tap 33 .*$} $ideal ""]
    catch {damfi::model_steps short {1.0} {1.0 1.0}} message
    write_file damfi_model.par $ideal
    list [string match {the model failed on short*} $message] [string match {*no level for tap 33 *} [read_file short.log]]
} -result {1 1}
test model-6 {an unknown parameter fails} -body {
    write_file damfi_model.par "${ideal}gain 0 2.0\n"
    catch {damfi::model_steps unknown {1.0} {1.0 1.0}} message
    write_file damfi_model.par $ideal
    list [string match {the model failed on unknown*} $message] [string match {*unknown parameter gain*} [read_file unknown.log]]
} -result {1 1}
test model-7 {a garbled value fails} -body {
    write_file damfi_model.par [regsub -line {^slope_factor 0 .*$} $ideal "slope_factor 0 fast"]
    catch {damfi::model_steps garbled {1.0} {1.0 1.0}} message
    write_file damfi_model.par $ideal
    list [string match {the model failed on garbled*} $message] [string match {*unreadable line*} [read_file garbled.log]]
} -result {1 1}

test model-8 {a slow ring reads the sample after a full-scale step from the last level} -body {
    set parameters [ideal_parameters]
    dict set parameters ring_taus [lrepeat 8 1e-6]
    damfi::write_model_parameters [file join $folder damfi_model.par] $parameters
    set run [damfi::model_steps slow [lrepeat 8 1.04375] {0.60625 0.60625}]
    write_file damfi_model.par $ideal
    set codes [dict get $run codes]
    list [expr {[lindex $codes 0] != 35}] [lindex $codes end]
} -result {1 35}
test model-9 {a residue after a step down moves the next code and is gone five microseconds later} -body {
    set parameters [ideal_parameters]
    dict set parameters residue_down [lrepeat 8 3e-3]
    damfi::write_model_parameters [file join $folder damfi_model.par] $parameters
    set run [damfi::model_steps lifted [lrepeat 11 1.001] {1.39375 1.39375}]
    write_file damfi_model.par $ideal
    set codes [dict get $run codes]
    list [lindex $codes 0] [lindex $codes end]
} -result {31 32}
test model-12 {a residue that scales the ring moves no transition} -body {
    set parameters [ideal_parameters]
    dict set parameters residue_gain_up 0.5
    dict set parameters residue_gain_down -0.5
    damfi::write_model_parameters [file join $folder damfi_model.par] $parameters
    set run [damfi::model_steps scaled {0.60625 1.39375 1.001 1.39375 0.999 0.60625 1.001} {1.0 1.0}]
    write_file damfi_model.par $ideal
    dict get $run codes
} -result {0 63 32 63 31 0 32}
test model-10 {a missing ring time constant fails} -body {
    write_file damfi_model.par [regsub -line {^ring_tau_ns 3 .*$} $ideal ""]
    catch {damfi::model_steps untimed {1.0} {1.0 1.0}} message
    write_file damfi_model.par $ideal
    list [string match {the model failed on untimed*} $message] [string match {*no time constant for ring signal 3 *} [read_file untimed.log]]
} -result {1 1}
test model-11 {a missing residue fails} -body {
    write_file damfi_model.par [regsub -line {^residue_down_v 5 .*$} $ideal ""]
    catch {damfi::model_steps residual {1.0} {1.0 1.0}} message
    write_file damfi_model.par $ideal
    list [string match {the model failed on residual*} $message] [string match {*lacks a residue parameter*} [read_file residual.log]]
} -result {1 1}

# A ring table with known settling: signal m decays with (40 + m) ns after its 1 LSB step, then
# each full-scale step leaves a residue of 3 % (up) or -4 % (down) of the levels and an offset of
# (m - 3.5) x 10 uV (up) or twice that (down), all decaying with 600 ns. The offsets are chosen
# at right angles to the levels, which is how the split assigns what is left to them.
proc write_ring_table {} {
    set names [list time]
    for {set m 0} {$m < 16} {incr m} {
        lappend names v(n$m)
    }
    set lines [list [join $names]]
    for {set i 0} {$i <= 6800} {incr i} {
        set t [expr {$i * 5e-9}]
        set row [list $t]
        for {set m 0} {$m < 8} {incr m} {
            set step [expr {20e-6 + $m * 1e-6}]
            set level [expr {$m in {0 3 4 7} ? -0.02 : -0.01}]
            if {$t >= 30e-6} {
                set since [expr {$t - ($t >= 32e-6 ? 32e-6 : 30e-6)}]
                set share [expr {$t >= 32e-6 ? -0.04 : 0.03}]
                set offset [expr {($t >= 32e-6 ? 2.0 : 1.0) * ($m - 3.5) * 1e-5}]
                set value [expr {$level * (1.0 + $share * exp(-$since / 600e-9)) + $offset * exp(-$since / 600e-9)}]
            } elseif {$t >= $step && $t < $step + 1e-6} {
                set value [expr {1e-3 * exp(-($t - $step) / (40e-9 + $m * 1e-9))}]
            } else {
                set value 0.0
            }
            lappend row $value
        }
        lappend lines [join [concat $row [lrepeat 8 0.0]]]
    }
    write_file ring.txt [join $lines "\n"]
}

test model-13 {the ring's time constants, residue shares and offsets come back from a known table} -body {
    write_ring_table
    set ring [damfi::ring_settling]
    list [lmap tau [dict get $ring taus] {format %.1f [expr {1e9 * $tau}]}] \
        [format %.0f [expr {1e9 * [dict get $ring residue_tau]}]] \
        [format %.4f [dict get $ring residue_gain_up]] [format %.4f [dict get $ring residue_gain_down]] \
        [lmap value [dict get $ring residue_up] {format %.1f [expr {1e6 * $value}]}] \
        [lmap value [dict get $ring residue_down] {format %.1f [expr {1e6 * $value}]}]
} -result {{40.0 41.0 42.0 43.0 44.0 45.0 46.0 47.0} 600 0.0300 -0.0400 {-35.0 -25.0 -15.0 -5.0 5.0 15.0 25.0 35.0} {-70.0 -50.0 -30.0 -10.0 10.0 30.0 50.0 70.0}}

file delete -force $folder
cleanupTests
