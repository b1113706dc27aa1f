package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts startup_figures.tcl]
source $script

# SYNTHETIC WAVEFORMS
# A supply ramp to 1.8 V ending at ready, then probes that settle exponentially after start.
proc ramp_supply {times ready} {
    set values {}
    foreach t $times {
        lappend values [expr {$t >= $ready ? 1.8 : 1.8 * $t / $ready}]
    }
    return $values
}

proc rising {times start tau final} {
    set values {}
    foreach t $times {
        set x [expr {$t < $start ? 0.0 : $final * (1 - exp(-($t - $start) / $tau))}]
        lappend values $x
    }
    return $values
}

proc falling {times start tau final} {
    set values {}
    foreach t $times {
        set x [expr {$t < $start ? 2.0 * $final : $final * (1 + exp(-($t - $start) / $tau))}]
        lappend values $x
    }
    return $values
}

proc sample_times {stop step} {
    set times {}
    for {set index 0} {$index * $step <= $stop} {incr index} {
        lappend times [expr {$index * $step}]
    }
    return $times
}

proc write_table {path names rows} {
    set channel [open $path w]
    puts $channel [join $names " "]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

# Writes a complete result folder: probes start at start_us and settle with tau_us.
proc write_folder {folder start_us tau_us {scale 1.0} {live_scale 1.0}} {
    file mkdir $folder
    set names {time vsupply itail_first itail_middle itail_last iext ibias icheck}
    set tail 0.85e-6
    set extension 2.9e-6
    write_table [file join $folder startup_live.txt] {vdd vsupply itail_first itail_middle itail_last iext ibias icheck} \
        [list [list 1.8 1.8 [expr {$tail * $live_scale}] [expr {$tail * $live_scale}] [expr {$tail * $live_scale}] \
                   [expr {$extension * $live_scale}] 7e-6 2.9e-6]]
    foreach {file ready stop} {startup_ramp_1us.txt 1e-6 60e-6 startup_ramp_100us.txt 100e-6 160e-6} {
        set times [sample_times $stop 1e-8]
        set start [expr {$ready + $start_us * 1e-6}]
        set tau [expr {$tau_us * 1e-6}]
        set supply [ramp_supply $times $ready]
        set tails [rising $times $start $tau [expr {$tail * $scale}]]
        set extensions [rising $times $start $tau [expr {$extension * $scale}]]
        set rows {}
        foreach t $times v $supply i $tails e $extensions {
            lappend rows [list $t $v $i $i $i $e 7e-6 2.9e-6]
        }
        write_table [file join $folder $file] $names $rows
    }
}

proc run_main {folder} {
    set saved [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : ""}]
    set ::env(SIGNOFF_DIR) $folder
    set status [catch {exec [info nameofexecutable] $::script 2>@1} output]
    set ::env(SIGNOFF_DIR) $saved
    return [list $status $output]
}

set workspace [makeDirectory startup_work]

# SETTLING OF ONE SIGNAL
test settle-rising {1 % time of a rising exponential, from the end of the ramp} -body {
    set times [sample_times 20e-6 1e-9]
    set values [rising $times 2e-6 1e-6 1e-6]
    set settle [startup::settle_time $times $values 1e-6 0.01]
    expr {abs($settle - (1e-6 + 1e-6 * log(100))) < 0.01e-6}
} -result 1

test settle-falling {overshoot from above settles at the same 1 % time} -body {
    set times [sample_times 20e-6 1e-9]
    set values [falling $times 2e-6 1e-6 1e-6]
    set settle [startup::settle_time $times $values 1e-6 0.01]
    expr {abs($settle - (1e-6 + 1e-6 * log(100))) < 0.01e-6}
} -result 1

test settle-negative {a negative current uses its magnitude for the band} -body {
    set times [sample_times 20e-6 1e-9]
    set values [rising $times 2e-6 1e-6 -1e-6]
    set settle [startup::settle_time $times $values 1e-6 0.01]
    expr {abs($settle - (1e-6 + 1e-6 * log(100))) < 0.01e-6}
} -result 1

test settle-before-ready {a signal settled before the supply is ready reads zero} -body {
    set times [sample_times 20e-6 1e-9]
    set values [rising $times 0 0.1e-6 1e-6]
    startup::settle_time $times $values 5e-6 0.01
} -result 0.0

test ready-end-of-ramp {ready is the end of the supply ramp, not its start} -body {
    set times [sample_times 200e-6 1e-8]
    set ready [startup::ready_time $times [ramp_supply $times 100e-6]]
    expr {abs($ready - 100e-6) < 0.02e-6}
} -result 1

test ready-never {a supply that never rises is an error} -body {
    startup::ready_time {0 1 2} {0 0 0}
} -returnCodes error -match glob -result {supply never rises}

# WORST AND LIVE
test worst-order {the worst is found in either order} -body {
    list [startup::worst {3.0 7.0}] [startup::worst {7.0 3.0}] [startup::worst {-1.0 -2.0}]
} -result {7.0 7.0 -1.0}

test live-inside {finals within 10 % of live pass} -body {
    startup::is_live {1.05 0.95} {1.0 1.0} 0.10
} -result 1

test live-dead {a final current near zero fails either order} -body {
    list [startup::is_live {0.0 1.0} {1.0 1.0} 0.10] [startup::is_live {1.0 0.0} {1.0 1.0} 0.10]
} -result {0 0}

# WHOLE FOLDER
test folder-known {a folder whose probes settle 2 us plus 4.6 tau after ready} -body {
    set folder [file join $workspace known]
    write_folder $folder 2 1
    set figures [startup::figures $folder]
    list [expr {abs([dict get $figures settle_us] - (2 + log(100))) < 0.02}] \
         [dict get $figures live] \
         [expr {abs([dict get $figures tail_ua] - 0.85) < 1e-3}] \
         [expr {abs([dict get $figures ext_error_pct]) < 0.01}] \
         [expr {abs([dict get $figures bias_power_uw] - 12.6) < 1e-6}]
} -result {1 1 1 1 1}

test folder-dead {a folder whose finals miss the live state fails} -body {
    set folder [file join $workspace dead]
    write_folder $folder 2 1 0.01
    set figures [startup::figures $folder]
    list [dict get $figures settle_us] [dict get $figures live]
} -result {1000 0}

test folder-ramp-order {the worst over the two ramps is taken whichever ramp is slow} -body {
    set folder [file join $workspace order]
    write_folder $folder 1 0.5
    set slow [file join $workspace slow]
    write_folder $slow 3 1
    file copy -force [file join $slow startup_ramp_100us.txt] [file join $folder startup_ramp_100us.txt]
    set first [dict get [startup::figures $folder] settle_us]
    write_folder $folder 1 0.5
    file copy -force [file join $slow startup_ramp_1us.txt] [file join $folder startup_ramp_1us.txt]
    set second [dict get [startup::figures $folder] settle_us]
    list [expr {abs($first - (3 + log(100))) < 0.02}] [expr {abs($second - (3 + log(100))) < 0.02}]
} -result {1 1}

# MAIN PART
test main-good {the main part prints every figure} -body {
    set folder [file join $workspace known]
    lassign [run_main $folder] status output
    list $status [regexp -line {^settle_us = 6\.6} $output] [regexp -line {^ext_error_pct = } $output]
} -result {0 1 1}

test main-missing {a missing file exits non-zero with no figure} -body {
    set folder [file join $workspace missing]
    write_folder $folder 2 1
    file delete [file join $folder startup_ramp_100us.txt]
    lassign [run_main $folder] status output
    list $status [regexp {settle_us =} $output]
} -result {1 0}

test main-empty {an empty file exits non-zero with no figure} -body {
    set folder [file join $workspace empty]
    write_folder $folder 2 1
    close [open [file join $folder startup_live.txt] w]
    lassign [run_main $folder] status output
    list $status [regexp {settle_us =} $output]
} -result {1 0}

test main-garbled {a garbled value exits non-zero with no figure} -body {
    set folder [file join $workspace garbled]
    write_folder $folder 2 1
    set path [file join $folder startup_ramp_1us.txt]
    set channel [open $path a]
    puts $channel "6.1e-05 1.8 8.5e-07 oops 8.5e-07 2.9e-06 7e-06 2.9e-06"
    close $channel
    lassign [run_main $folder] status output
    list $status [regexp {settle_us =} $output]
} -result {1 0}

test main-short-row {a truncated row exits non-zero with no figure} -body {
    set folder [file join $workspace short]
    write_folder $folder 2 1
    set path [file join $folder startup_ramp_100us.txt]
    set channel [open $path a]
    puts $channel "1.61e-04 1.8 8.5e-07"
    close $channel
    lassign [run_main $folder] status output
    list $status [regexp {settle_us =} $output]
} -result {1 0}

test main-no-column {a file without a probe column exits non-zero} -body {
    set folder [file join $workspace nocolumn]
    write_folder $folder 2 1
    write_table [file join $folder startup_live.txt] {vdd vsupply itail_first} {{1.8 1.8 8.5e-07}}
    lassign [run_main $folder] status output
    list $status [regexp {settle_us =} $output]
} -result {1 0}

removeDirectory startup_work
cleanupTests
