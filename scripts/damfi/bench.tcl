package require Tcl 8.6
namespace eval ::damfi {}

proc ::damfi::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "environment variable $name is not set; run this bench through signoff"
    }
    return $::env($name)
}

# Lines that load the corner's models and the listed cells, then the project's upper levels.
proc ::damfi::deck_head {title levels} {
    set root [pwd]
    set lines [list $title]
    lappend lines ".include [environment SIGNOFF_HEADER]"
    lappend lines ".include [environment SIGNOFF_NETLIST]"
    foreach level $levels {
        set path [file join $root $level]
        if {![file exists $path]} {
            error "missing level $level"
        }
        lappend lines ".include $path"
    }
    return $lines
}

# Run decks side by side in the run folder, each as {name lines tables}; ngspice's own errors,
# an aborted analysis or a missing table fail the run.
proc ::damfi::run_decks {jobs} {
    set folder [environment SIGNOFF_DIR]
    set root [pwd]
    set runs {}
    foreach job $jobs {
        lassign $job name lines tables
        set deck [file join $folder $name.sp]
        set handle [open $deck w]
        puts $handle [join $lines "\n"]
        close $handle
        foreach table $tables {
            file delete -force [file join $folder $table]
        }
        # ngspice writes its tables into the folder it runs in
        set log [file join $folder $name.log]
        cd $folder
        set failed [catch {open "|ngspice -b $deck >& $log" w} pipe]
        cd $root
        if {$failed} {
            error "ngspice did not start on $deck: $pipe"
        }
        lappend runs [list $deck $log $tables $pipe]
    }

    set problems {}
    set texts {}
    foreach run $runs {
        lassign $run deck log tables pipe
        if {[catch {close $pipe} message]} {
            lappend problems "ngspice failed on $deck: $message (see $log)"
            lappend texts {}
            continue
        }
        set handle [open $log r]
        set text [read $handle]
        close $handle
        lappend texts $text
        # a co-simulation whose RTL image is missing only warns and leaves every output at 0
        foreach pattern {{(?i)\merror\M} {(?i)timestep too small} {(?i)simulation\(s\) aborted} {(?i)singular matrix}
                         {(?i)unable to open input file} {(?i)mismatched XSPICE/co-simulator}} {
            if {[regexp -line $pattern $text line]} {
                lappend problems "ngspice reported '$line' in $log"
            }
        }
        foreach table $tables {
            if {![file exists [file join $folder $table]]} {
                lappend problems "ngspice wrote no $table (see $log)"
            }
        }
    }
    if {[llength $problems] > 0} {
        error [join $problems "\n"]
    }
    return $texts
}

proc ::damfi::run_deck {name lines {tables {}}} {
    lindex [run_decks [list [list $name $lines $tables]]] 0
}

# A piecewise-linear source of held levels, each changing at its time with a finite edge.
proc ::damfi::pwl_steps {name plus minus levels change_times edge} {
    set points [list 0 [lindex $levels 0]]
    foreach level [lrange $levels 1 end] t [lrange $change_times 1 end] previous [lrange $levels 0 end-1] {
        lappend points [format %.6e $t] $previous [format %.6e [expr {$t + $edge}]] $level
    }
    return "$name $plus $minus pwl($points)"
}

# Control lines that every transient shares. trtol stays at 1, the value that ngspice takes
# once an XSPICE device is present: at 7 the time step ran past the regeneration of a latch
# and settled it the wrong way in 3 of 80 decisions.
proc ::damfi::spice_settings {} {
    list "set num_threads=1" "option klu" "option trtol=1" "set wr_singlescale" "set wr_vecnames"
}
