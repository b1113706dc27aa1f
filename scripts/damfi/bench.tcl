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

# SIMULATOR SETTINGS
# Each kind of transient deck takes its settings from here: trtol, the largest time step in
# seconds (max_step, empty for none) and the marks around the strobe edges (mark_offsets).
# ngspice reduces trtol to 1 in any deck with an XSPICE device unless xtrtol is set, so both
# are written. A kind moves off trtol 1 only where a tolerance comparison (make tolerance) on
# the final cells reads every code and figure unchanged at every corner.
namespace eval ::damfi {
    variable default_settings {trtol 1 max_step {} mark_offsets {}}
    variable adopted [dict create]
    # trtol 3 turned 16 coarse and range decisions at tt, up to 26 codes
    dict set adopted ramp {trtol 1}
    # trtol 3 turned range decisions after the large steps at tt and ss_hot
    dict set adopted overrange {trtol 1}
    # the same large steps as overrange, within the range
    dict set adopted steps {trtol 1}
    # the ramp's converter deck on steps of up to full scale
    dict set adopted sine {trtol 1}
    # codes held at trtol 3, but the same converter's coarse decisions turned in ramp and overrange
    dict set adopted motion {trtol 1}
    # the same converter deck, whose coarse and range decisions turned at trtol 3
    dict set adopted power {trtol 1}
    # no comparison at a looser trtol yet
    dict set adopted powerdown {trtol 1}
    dict set adopted pdpulse {trtol 1}
    # every decision of four seeds unchanged at trtol 3, with 0.57 of the iterations
    dict set adopted mismatch {trtol 3}
    # within 1 % at trtol 3 but a single short deck, kept while the settling row is worked on
    dict set adopted settle {trtol 1}
    # the pedestal change moved by more than 1 % of its limit at trtol 3
    dict set adopted th {trtol 1}
    # bound by its own 25 ns step, so a looser trtol saves nothing
    dict set adopted sweep {trtol 1}
    # bound by its own 5 ns step, so a looser trtol saves nothing
    dict set adopted ring {trtol 1}
}

# Settings of one kind of deck. DAMFI_SPICE_SETTINGS, which only the tolerance comparison sets,
# replaces the adopted settings of every kind for one run.
proc ::damfi::deck_settings {kind} {
    variable default_settings
    variable adopted
    if {![dict exists $adopted $kind]} {
        error "no simulator settings for decks of kind '$kind'"
    }
    set chosen [dict get $adopted $kind]
    if {[info exists ::env(DAMFI_SPICE_SETTINGS)] && [string trim $::env(DAMFI_SPICE_SETTINGS)] ne ""} {
        set chosen $::env(DAMFI_SPICE_SETTINGS)
    }
    if {[catch {dict size $chosen}]} {
        error "simulator settings '$chosen' are not name-value pairs"
    }
    set settings $default_settings
    dict for {name value} $chosen {
        if {![dict exists $default_settings $name]} {
            error "unknown simulator setting '$name' (known: [dict keys $default_settings])"
        }
        dict set settings $name $value
    }
    set trtol [dict get $settings trtol]
    if {![string is integer -strict $trtol] || $trtol < 1} {
        error "trtol '$trtol' is not a whole number of at least 1"
    }
    set step [dict get $settings max_step]
    if {$step ne "" && (![string is double -strict $step] || $step <= 0)} {
        error "max_step '$step' is not a positive time in seconds"
    }
    foreach offset [dict get $settings mark_offsets] {
        if {![string is double -strict $offset] || $offset < 0} {
            error "mark offset '$offset' is not a time in seconds"
        }
    }
    return $settings
}

# Control lines that every transient of a kind shares.
proc ::damfi::spice_settings {kind} {
    set trtol [dict get [deck_settings $kind] trtol]
    list "set num_threads=1" "option klu" "option trtol=$trtol" "set xtrtol=$trtol" \
        "set wr_singlescale" "set wr_vecnames"
}

# A SPICE number such as 25n or 0.2n in plain units.
proc ::damfi::spice_value {text} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9}
    if {![regexp -nocase {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?$} $text -> number suffix]
        || ![string is double -strict $number]} {
        error "'$text' is not a SPICE number"
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    expr {$number * [dict get $scales [string tolower $suffix]]}
}

# The tran line of a kind, with the smaller of the deck's own largest step and the kind's. Without
# a largest step ngspice takes the print step or a fiftieth of the run, whichever is smaller.
proc ::damfi::tran_line {kind step stop {start 0} {largest {}}} {
    if {$largest eq ""} {
        set own [expr {min([spice_value $step], ([spice_value $stop] - [spice_value $start]) / 50.0)}]
    } else {
        set own [spice_value $largest]
    }
    set limit [dict get [deck_settings $kind] max_step]
    if {$limit ne "" && $limit < $own} {
        set largest $limit
    }
    set line "tran $step [format %.4e [spice_value $stop]]"
    if {$largest ne ""} {
        append line " $start [format %.4e [spice_value $largest]]"
    } elseif {[spice_value $start] != 0} {
        append line " $start"
    }
    return $line
}

# Rising CLK edges of a clock of period from 0 to stop.
proc ::damfi::clock_rises {period stop} {
    set rises {}
    for {set k 0} {$k * $period < $stop} {incr k} {
        lappend rises [expr {$k * $period}]
    }
    return $rises
}

# A source on a node of its own with a corner at each mark offset after each rising CLK edge.
# ngspice places a time point on every corner of a source and restarts with a short step after
# it, while an edge that the clock generator makes is no breakpoint.
proc ::damfi::strobe_marks {kind rises} {
    set offsets [dict get [deck_settings $kind] mark_offsets]
    if {[llength $offsets] == 0} {
        return {}
    }
    set points {}
    set level 0
    foreach rise $rises {
        foreach offset [lsort -real -unique $offsets] {
            set t [expr {$rise + $offset}]
            if {[llength $points] == 0 || $t > [lindex $points end-1]} {
                lappend points [format %.6e $t] $level
                set level [expr {1 - $level}]
            }
        }
    }
    set lines [list "* time step marks around the strobe edges" "vmarks marks 0 pwl("]
    for {set i 0} {$i < [llength $points]} {incr i 16} {
        lappend lines "+ [join [lrange $points $i [expr {$i + 15}]]]"
    }
    lappend lines "+ )" "rmarks marks 0 1meg"
}
