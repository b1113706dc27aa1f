package require Tcl 8.6
namespace eval ::damfi {}

# SIMULATOR COUNTS

# Newton iterations and time points that `rusage all` printed at the end of a deck's log.
proc ::damfi::rusage_counts {text} {
    set counts [dict create]
    foreach {name label} {iterations {Total iterations} timepoints {Transient timepoints}} {
        set found [regexp -all -inline -line "^$label\\s*=\\s*(.*)$" $text]
        if {[llength $found] == 0} {
            error "the log holds no '$label' count: the deck has no rusage, or the run ended early"
        }
        set value [string trim [lindex $found end]]
        if {![string is integer -strict $value] || $value < 0} {
            error "'$label = $value' is not a count"
        }
        dict set counts $name $value
    }
    return $counts
}

# Every ngspice deck (NAME.sp) under a folder, each with its log (NAME.log), by relative path.
proc ::damfi::deck_logs {folder} {
    set decks {}
    set pending [list $folder]
    while {[llength $pending] > 0} {
        set pending [lassign $pending current]
        lappend pending {*}[glob -nocomplain -types d -directory $current *]
        lappend decks {*}[glob -nocomplain -types f -directory $current *.sp]
    }
    set logs [dict create]
    foreach deck [lsort $decks] {
        set log [file rootname $deck].log
        if {![file exists $log]} {
            error "deck $deck has no log"
        }
        dict set logs [string range $log [string length $folder]+1 end] $log
    }
    return $logs
}

# Counts of each deck of a run folder and their sums; a run without decks fails.
proc ::damfi::run_counts {folder} {
    set logs [deck_logs $folder]
    if {[dict size $logs] == 0} {
        error "no ngspice deck under $folder"
    }
    set decks [dict create]
    set total [dict create iterations 0 timepoints 0]
    dict for {name log} $logs {
        set handle [open $log r]
        set text [read $handle]
        close $handle
        if {[catch {rusage_counts $text} counts]} {
            error "$log: $counts"
        }
        dict set decks $name $counts
        dict for {key value} $counts {
            dict incr total $key $value
        }
    }
    return [dict create decks $decks total $total]
}

# CODES AND FIGURES

# Files of codes and decisions that the benches write, by relative path, each as its lines.
proc ::damfi::run_codes {folder} {
    set files [dict create]
    foreach log [dict values [deck_logs $folder]] {
        foreach path [glob -nocomplain -types f -directory [file dirname $log] *_codes.txt *_decisions.txt] {
            set key [string range $path [string length $folder]+1 end]
            if {[dict exists $files $key]} {
                continue
            }
            set handle [open $path r]
            set lines [lmap line [split [string trim [read $handle]] "\n"] {string trim $line}]
            close $handle
            if {[llength $lines] < 2} {
                error "code file $path has no rows"
            }
            dict set files $key $lines
        }
    }
    return $files
}

# Figures of a bench's output, its "name = number" lines, by name.
proc ::damfi::printed_figures {text} {
    set figures [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "figure '$name = $value' is not a number"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

# Figures of every bench output (command.log) under a run folder, keyed by folder and name.
proc ::damfi::run_figures {folder} {
    set figures [dict create]
    foreach log [dict values [deck_logs $folder]] {
        set output [file join [file dirname $log] command.log]
        set where [string range [file dirname $output] [string length $folder]+1 end]
        if {[dict exists $figures $where] || ![file exists $output]} {
            continue
        }
        set handle [open $output r]
        set text [read $handle]
        close $handle
        set printed [printed_figures $text]
        if {[dict size $printed] == 0} {
            error "$output prints no figure"
        }
        dict set figures $where $printed
    }
    if {[dict size $figures] == 0} {
        error "no bench output under $folder"
    }
    return $figures
}

# Every line of the code files that differs, as {file row reference candidate}; both runs must
# hold the same files with the same header and row count.
proc ::damfi::compare_codes {reference candidate} {
    set missing [lsort [concat \
        [lmap key [dict keys $reference] {expr {[dict exists $candidate $key] ? [continue] : $key}}] \
        [lmap key [dict keys $candidate] {expr {[dict exists $reference $key] ? [continue] : $key}}]]]
    if {[llength $missing] > 0} {
        error "code files in one run only: [join $missing {, }]"
    }
    set differences {}
    dict for {key lines} $reference {
        set other [dict get $candidate $key]
        if {[lindex $lines 0] ne [lindex $other 0] || [llength $lines] != [llength $other]} {
            error "$key: the runs differ in header or row count"
        }
        set row 0
        foreach line [lrange $lines 1 end] second [lrange $other 1 end] {
            incr row
            if {$line ne $second} {
                lappend differences [list $key $row $line $second]
            }
        }
    }
    return $differences
}

# Every figure that differs, as {name reference candidate}, over the figures of two runs keyed by
# folder and name; a figure printed in one run only fails.
proc ::damfi::compare_figures {reference candidate} {
    set changes {}
    dict for {where figures} $reference {
        if {![dict exists $candidate $where]} {
            error "no bench output at $where in the candidate run"
        }
        set others [dict get $candidate $where]
        foreach name [lsort -unique [concat [dict keys $figures] [dict keys $others]]] {
            if {![dict exists $figures $name] || ![dict exists $others $name]} {
                error "figure $name at $where is printed in one run only"
            }
            set value [dict get $figures $name]
            set other [dict get $others $name]
            if {$value != $other} {
                lappend changes [list $where/$name $value $other]
            }
        }
    }
    if {[dict size $candidate] != [dict size $reference]} {
        error "the candidate run has bench outputs that the reference lacks"
    }
    return $changes
}

# The change with the largest size against the larger magnitude of its two values, or an empty
# list for none; the first of equal changes wins.
proc ::damfi::worst_change {changes} {
    set worst {}
    set largest -1.0
    foreach change $changes {
        if {[llength $change] != 3} {
            error "change '$change' is not {name reference candidate}"
        }
        lassign $change name value other
        if {![string is double -strict $value] || ![string is double -strict $other]} {
            error "change of $name from '$value' to '$other' is not numeric"
        }
        set scale [expr {max(abs(double($value)), abs(double($other)))}]
        set size [expr {$scale == 0 ? 0.0 : abs(double($other) - $value) / $scale}]
        if {$size > $largest} {
            set largest $size
            set worst $change
        }
    }
    return $worst
}
