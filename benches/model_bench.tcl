namespace eval ::damfi {
    # R_L over one ring segment: four 68.2 um load pieces against two 137.6 um ring halves of the
    # same res_high_po
    variable ring_ratio [expr {4 * 68.2 / (2 * 137.6)}]
}

# A deck bench's file as a job of this bench: its title gives way to the corner's models and cells,
# and its control section ends with the simulator's counts. The deck keeps its own settings.
proc ::damfi::deck_file_job {name path} {
    if {![file exists $path]} {
        error "missing deck $path"
    }
    set handle [open $path r]
    set lines [split [string trimright [read $handle]] "\n"]
    close $handle
    set end [lsearch -exact $lines .endc]
    if {$end < 0} {
        error "deck $path has no .endc line"
    }
    set lines [linsert $lines $end "rusage all"]
    list $name [concat [deck_head "DAMFI $name for the model" {}] [lrange $lines 1 end]] {}
}

# CHARACTERISATION
# Five decks at the bench's corner: the core's transfer, the T/H on the core, one fine and one
# coarse comparator without mismatch, and the ring's settling after small and full-scale steps.
proc ::damfi::characterisation_jobs {} {
    set extra [lmap tap [ladder_taps] {string cat v( [tap_name $tap] )}]
    list [sweep_job $extra] [th_job] \
        [deck_file_job cmp_fine benches/cmp_fine.sp] [deck_file_job cmp_coarse benches/cmp_coarse.sp] \
        [ring_job]
}

# Parameters from the logs of the characterisation jobs, in their order; written to
# damfi_model.par in the run folder and returned as a dict.
proc ::damfi::model_parameters {texts} {
    variable vrefn
    variable lsb
    variable ring_ratio
    lassign $texts sweep_log th_log fine_log coarse_log
    set table [read_table [file join [environment SIGNOFF_DIR] sweep.txt]]
    set vh [column $table v(vh)]

    # each tap where vh passes it
    set tap_volts [dict create]
    set low [expr {[lindex $vh 0] + 0.01}]
    set high [expr {[lindex $vh end] - 0.01}]
    foreach tap [ladder_taps] {
        set level [expr {min(max($vrefn + $tap * $lsb, $low), $high)}]
        dict set tap_volts $tap [value_at $vh [column $table v([tap_name $tap])] $level]
    }

    # folders, from one point in ten inside the range
    set nodes [lmap m {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {column $table v(n$m)}]
    set levels {}
    set commons {{} {} {} {}}
    set differences {{} {} {} {}}
    set i 0
    foreach level $vh {
        if {$level > $vrefn - 0.08 && $level < $vrefn + 64 * $lsb + 0.08 && $i % 10 == 0} {
            lappend levels $level
            foreach f {0 1 2 3} {
                set plus [lindex $nodes [expr {2 * $f}] $i]
                set minus [lindex $nodes [expr {2 * $f + 8}] $i]
                lset commons $f end+1 [expr {($plus + $minus) / 2.0}]
                lset differences $f end+1 [expr {$plus - $minus}]
            }
        }
        incr i
    }
    set folders [fit_folders $levels $commons $differences [environment SIGNOFF_VDD] \
                     [environment SIGNOFF_TEMP] $tap_volts $ring_ratio]

    set th [th_figures]
    set ring [ring_settling]
    set parameters [dict merge $folders [dict create \
        taps $tap_volts \
        th_taus [dict get $th taus] th_pedestals [dict get $th strobe_pedestals] \
        track_delay [dict get $th track_delay] fine_delay [dict get $th fine_delay] \
        coarse_delay [dict get $th coarse_delay] \
        fine_offset [expr {1e-3 * [echoed $fine_log offset_mv]}] \
        coarse_offset_low [expr {1e-3 * [echoed $coarse_log offset_low_mv]}] \
        coarse_offset_high [expr {1e-3 * [echoed $coarse_log offset_high_mv]}] \
        range_offset [expr {1e-3 * [echoed $coarse_log offset_pmos_mv]}] \
        ring_taus [dict get $ring taus] residue_tau [dict get $ring residue_tau] \
        residue_gain_up [dict get $ring residue_gain_up] residue_gain_down [dict get $ring residue_gain_down] \
        residue_up [dict get $ring residue_up] residue_down [dict get $ring residue_down]]]
    write_model_parameters [file join [environment SIGNOFF_DIR] damfi_model.par] $parameters
    return $parameters
}

proc ::damfi::write_model_parameters {path parameters} {
    variable th_levels
    set lines {}
    foreach name {thermal_voltage slope_factor amplitude_v tail_g1 tail_g2 ring_ratio} {
        lappend lines "$name 0 [dict get $parameters $name]"
    }
    dict for {tap volts} [dict get $parameters taps] {
        lappend lines "tap $tap $volts"
    }
    foreach level $th_levels tau [dict get $parameters th_taus] pedestal [dict get $parameters th_pedestals] i {0 1 2} {
        lappend lines "th_level $i $level" "th_tau_ns $i [expr {1e9 * $tau}]" "th_pedestal_lsb $i $pedestal"
    }
    foreach name {track_delay fine_delay coarse_delay} {
        lappend lines "${name}_ns 0 [expr {1e9 * [dict get $parameters $name]}]"
    }
    foreach name {fine_offset coarse_offset_low coarse_offset_high range_offset} {
        lappend lines "${name}_v 0 [dict get $parameters $name]"
    }
    foreach tau [dict get $parameters ring_taus] m {0 1 2 3 4 5 6 7} {
        lappend lines "ring_tau_ns $m [expr {1e9 * $tau}]"
    }
    lappend lines "residue_tau_ns 0 [expr {1e9 * [dict get $parameters residue_tau]}]" \
        "residue_gain_up 0 [dict get $parameters residue_gain_up]" \
        "residue_gain_down 0 [dict get $parameters residue_gain_down]"
    foreach direction {up down} {
        foreach volts [dict get $parameters residue_$direction] m {0 1 2 3 4 5 6 7} {
            lappend lines "residue_${direction}_v $m $volts"
        }
    }
    set handle [open $path w]
    puts $handle [join $lines "\n"]
    close $handle
}

# MODEL RUNS
# Runs the model in Icarus with the run folder's parameters; returns its codes and OVR bits.
proc ::damfi::run_model {name arguments} {
    set folder [environment SIGNOFF_DIR]
    set image [file join $folder damfi_model.vvp]
    if {![file exists $image]} {
        if {[catch {exec iverilog -g2012 -o $image rtl/damfi_encoder.sv model/damfi_model.sv \
                        model/damfi_model_tb.sv 2>@1} message]} {
            error "iverilog failed on the model: $message"
        }
    }
    set output [file join $folder $name.txt]
    file delete -force $output
    set log [file join $folder $name.log]
    if {[catch {exec vvp -n $image +parameters=[file join $folder damfi_model.par] \
                    +output=$output {*}$arguments >& $log} message]} {
        error "the model failed on $name: $message (see $log)"
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    if {[regexp -line {(?i)\m(error|fatal)\M.*} $text line]} {
        error "the model reported '$line' (see $log)"
    }
    set table [read_table $output]
    set codes [lmap code [column $table code] {expr {int($code)}}]
    set ovr [lmap bit [column $table ovr] {expr {int($bit)}}]
    return [dict create codes $codes ovr $ovr]
}

# The model on held levels, changed as on the transistor benches, with warm-up levels before them.
proc ::damfi::model_steps {name levels lead} {
    set path [file join [environment SIGNOFF_DIR] $name.levels]
    set handle [open $path w]
    puts $handle [join [concat $lead $levels] "\n"]
    close $handle
    run_model $name [list +mode=steps +levels=$path]
}
