# The T/H on the core deck: each sample tracks a level 25 mV away from the switch closing (about
# 57 ns after the rising edge at ss_cold) until 100 ns, then steps to the measured level; the step
# shows the tracking time constant over the 150 ns left before the hold edge.
namespace eval ::damfi {
    variable period 500e-9
    variable th_levels {0.6 1.0 1.4}
    variable th_starts {0.625 0.975 1.375}
    variable th_step_delay 100e-9
    variable th_above_level 0.63125
    variable th_above_delay 20e-9
    variable th_above_supply 0.3
}

proc ::damfi::th_job {} {
    variable period
    variable th_levels
    variable th_starts
    variable th_step_delay
    variable th_above_level
    variable th_above_delay
    variable th_above_supply
    set lines [core_deck "DAMFI track-and-hold" $period]
    set lines [lsearch -all -inline -not -glob $lines "xch? vh 0 *"]
    set lines [lsearch -all -inline -not -glob $lines "ctrack*"]
    lappend lines "xth vin vh track track_b vdd 0 damfi_th"
    set held {}
    set changes {}
    foreach level $th_levels start $th_starts k {1 2 3} {
        lappend held $start $level
        lappend changes [expr {$k * $period - 200e-9}] [expr {$k * $period + $th_step_delay}]
    }
    set held [linsert $held 0 [lindex $th_starts 0]]
    set changes [linsert $changes 0 0]
    lappend held $th_above_level [expr {[environment SIGNOFF_VDD] + $th_above_supply}]
    lappend changes [expr {4 * $period + 1e-9}] [expr {4.5 * $period + $th_above_delay}]
    lappend lines [pwl_steps vin insrc 0 $held $changes 2e-9]
    lappend lines "rin insrc vin 1k"
    # the coarse and range comparators take the strobe of their own in the converter
    lappend lines {*}[coarse_lines]
    set saves {v(vh) v(vin) v(track) v(clk) v(strobe) v(coarse_strobe)}
    set stop [expr {5 * $period}]
    lappend lines {*}[strobe_marks th [clock_rises $period $stop]]
    lappend lines "" ".control" {*}[spice_settings th] "save [join $saves]" \
        [tran_line th 0.2n $stop] "wrdata th.txt [join $saves]" "rusage all" ".endc" ".end"
    list th $lines th.txt
}

# Tracking time constants (s) and pedestals (LSB) at the three levels, and the delays (s) from the
# CLK rising edge to the switch closing and to the fine and coarse strobes. The pedestal is read
# 100 ns after the hold edge; the held node still drifts by about 0.01 LSB until the strobe, so the
# level that the fine comparators see is read again 2 ns before the next rising edge.
proc ::damfi::th_figures {} {
    variable period
    variable th_step_delay
    variable th_above_delay
    variable lsb
    set table [read_table [file join [environment SIGNOFF_DIR] th.txt]]
    set time [column $table time]
    set vh [column $table v(vh)]
    set vin [column $table v(vin)]
    set track [column $table v(track)]
    set half [expr {[environment SIGNOFF_VDD] / 2.0}]

    set taus {}
    set pedestals {}
    set strobe_pedestals {}
    foreach k {1 2 3} {
        set rise [expr {$k * $period}]
        set fall [expr {$rise + $period / 2.0}]
        set start [expr {$rise + $th_step_delay}]
        if {[value_at $time $track [expr {$start - 2e-9}]] < $half} {
            error "the switch is still open when the step at [expr {$start * 1e9}] ns starts"
        }
        set initial [value_at $time $vh [expr {$start - 1e-9}]]
        set final [value_at $time $vh [expr {$fall - 5e-9}]]
        lappend taus [step_tau $time $vh $start $initial $final]
        set before [value_at $time $vin [expr {$fall - 2e-9}]]
        lappend pedestals [expr {([value_at $time $vh [expr {$fall + 100e-9}]] - $before) / $lsb}]
        set strobe [expr {$rise + $period - 2e-9}]
        lappend strobe_pedestals [expr {([value_at $time $vh $strobe] - $before) / $lsb}]
    }

    # the fourth sample is held while the input moves above VDD
    set fall [expr {4.5 * $period}]
    set before [value_at $time $vh [expr {$fall + $th_above_delay - 5e-9}]]
    set strobe [expr {5 * $period - 2e-9}]
    set above [expr {([value_at $time $vh $strobe] - $before) / $lsb}]

    set rise [expr {2 * $period}]
    set clock [rising_time $time [column $table v(clk)] $half [expr {$rise - 5e-9}]]
    set delays {}
    foreach signal {v(track) v(strobe) v(coarse_strobe)} {
        lappend delays [expr {[rising_time $time [column $table $signal] $half $clock] - $clock}]
    }
    return [dict create taus $taus pedestals $pedestals strobe_pedestals $strobe_pedestals above_supply $above \
                track_delay [lindex $delays 0] \
                fine_delay [lindex $delays 1] coarse_delay [lindex $delays 2]]
}
