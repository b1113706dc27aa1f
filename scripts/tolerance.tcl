# Runs benches at trtol 1 and at candidate simulator settings, and compares codes, figures and Newton iterations.
# Usage: tclsh scripts/tolerance.tcl ?-benches LIST? ?-corners LIST? ?-candidates LIST? ?-jobs N? ?-samples N?
set here [file dirname [info script]]
source [file join $here damfi tolerance.tcl]

# BENCHES
# Corners of each bench's rows in signoff/damfi.toml and signoff/damfi.limits.toml, and the
# ngspice runs that one of its runs holds at once.
set benches {
    ramp      {corners {tt ss_cold ss_hot ff_hot} width 4}
    mismatch  {corners {tt ss_cold ss_hot ff_hot} width 0}
    power     {corners {tt} width 1}
    model     {corners {ss_cold} width 4}
    overrange {corners {tt ss_hot ff_hot} width 1}
    steps     {corners {tt ss_cold ss_hot ff_hot} width 1}
    th        {corners {tt ss_cold ss_hot ff_hot} width 1}
    motion    {corners {tt ss_cold ss_hot ff_hot} width 1}
    settle    {corners {ss_cold} width 1}
    core      {corners {tt ss_cold ss_hot ff_hot} width 1}
}

# CANDIDATES
# Each is the value of DAMFI_SPICE_SETTINGS for its runs. trtol1 is the reference. The marks
# put a time point every 2 ns from each rising CLK edge to 60 ns after it, which covers the
# fine and coarse strobe edges and the switch closing at every corner.
set marks {}
for {set k 0} {$k <= 30} {incr k} {
    lappend marks [expr {$k * 2e-9}]
}
set candidates [dict create \
    trtol1 {trtol 1} \
    trtol3 {trtol 3} \
    trtol7 {trtol 7} \
    trtol7_step1n {trtol 7 max_step 1e-9} \
    trtol7_step2n {trtol 7 max_step 2e-9} \
    trtol7_marks [list trtol 7 mark_offsets $marks]]

set options [dict create -benches {} -corners {} -candidates {trtol3 trtol7_marks} -jobs 8 -samples 4]
if {[llength $argv] % 2} {
    puts stderr "usage: tclsh scripts/tolerance.tcl ?-benches LIST? ?-corners LIST? ?-candidates LIST? ?-jobs N? ?-samples N?"
    exit 2
}
dict for {name value} $argv {
    if {![dict exists $options $name]} {
        puts stderr "unknown option $name (known: [dict keys $options])"
        exit 2
    }
    if {$name ne "-candidates" || [string trim $value] ne ""} {
        dict set options $name $value
    }
}
set jobs [dict get $options -jobs]
set samples [dict get $options -samples]
if {![string is integer -strict $jobs] || $jobs < 1 || ![string is integer -strict $samples] || $samples < 2} {
    puts stderr "-jobs needs a whole number of at least 1 and -samples one of at least 2"
    exit 2
}

# RUNS
# A bench may be named as BENCH:CORNER,CORNER to narrow its corners.
set chosen [dict get $options -benches]
if {[llength $chosen] == 0} {
    set chosen [dict keys $benches]
}
set corners [string map {, " "} [dict get $options -corners]]
set settings [concat trtol1 [lsearch -all -inline -not -exact [dict get $options -candidates] trtol1]]
foreach setting $settings {
    if {![dict exists $candidates $setting]} {
        puts stderr "unknown candidate $setting (known: [dict keys $candidates])"
        exit 2
    }
}
set pairs {}
foreach item $chosen {
    lassign [split $item :] bench narrowed
    if {![dict exists $benches $bench]} {
        puts stderr "unknown bench $bench (known: [dict keys $benches])"
        exit 2
    }
    set own [dict get $benches $bench corners]
    if {$narrowed ne ""} {
        set own [lmap corner [split $narrowed ,] {expr {$corner in $own ? $corner : [continue]}}]
    }
    if {[llength $corners] > 0} {
        set own [lmap corner $own {expr {$corner in $corners ? $corner : [continue]}}]
    }
    foreach corner $own {
        lappend pairs [list $bench $corner]
    }
}
if {[llength $pairs] == 0} {
    puts stderr "no bench has a row at the corners asked for"
    exit 2
}

# the longest benches go first, each under every setting
set order [dict keys $benches]
set ranked [lmap pair $pairs {list {*}$pair [lsearch $order [lindex $pair 0]]}]
set pairs [lmap item [lsort -integer -index 2 $ranked] {lrange $item 0 1}]
set out build/tolerance
set queue {}
foreach pair $pairs {
    lassign $pair bench corner
    set width [dict get $benches $bench width]
    if {$width == 0} {
        set width $samples
    }
    foreach setting $settings {
        lappend queue [list $setting $bench $corner [expr {min($width, $jobs)}]]
    }
}

# SCHEDULE
# Runs start in queue order while their ngspice runs fit in the cores. signoff sim exits with 1
# where a row is missed as well as where a run fails, so the comparison judges a run by its
# outputs. A run that ended with 0 or 1 under the same settings, commit and sample count is kept
# from an earlier call; with uncommitted changes nothing is kept.
if {[catch {exec git rev-parse HEAD} commit] || [catch {exec git status --porcelain --untracked-files=no} changes]} {
    set commit unknown
} elseif {$changes ne ""} {
    set commit "$commit with changes [clock milliseconds]"
}
proc run_name {setting bench corner} {
    return build/tolerance/$setting/$bench.$corner
}

proc stamp {settings} {
    return "$settings\ncommit $::commit samples $::samples"
}

proc finished {folder settings} {
    if {![file exists $folder.rc] || ![file exists $folder.settings]} {
        return 0
    }
    set handle [open $folder.rc r]
    set code [string trim [read $handle]]
    close $handle
    set handle [open $folder.settings r]
    set used [string trim [read $handle]]
    close $handle
    expr {$code in {0 1} && $used eq [stamp $settings] && $::commit ne "unknown"}
}

set running {}
set free $jobs
while {[llength $queue] > 0 || [llength $running] > 0} {
    set waiting {}
    foreach job $queue {
        lassign $job setting bench corner width
        set folder [run_name $setting $bench $corner]
        set value [dict get $candidates $setting]
        if {[finished $folder $value]} {
            puts "kept $setting $bench $corner"
            continue
        }
        if {$width > $free} {
            lappend waiting $job
            continue
        }
        file mkdir [file dirname $folder]
        file delete -force $folder.rc
        set handle [open $folder.settings w]
        puts $handle [stamp $value]
        close $handle
        set command [list signoff sim signoff/damfi.toml $bench --corner $corner --out $folder -j $width]
        if {$bench eq "mismatch"} {
            lappend command --samples $samples
        }
        set ::env(DAMFI_SPICE_SETTINGS) $value
        exec sh -c "[join $command] > $folder.log 2>&1; echo \$? > $folder.rc" &
        unset ::env(DAMFI_SPICE_SETTINGS)
        puts "started $setting $bench $corner on $width core(s)"
        lappend running [list $folder $width]
        incr free -$width
    }
    set queue $waiting
    after 5000
    set still {}
    foreach item $running {
        lassign $item folder width
        if {[file exists $folder.rc]} {
            incr free $width
        } else {
            lappend still $item
        }
    }
    set running $still
}

# COMPARISON
proc exit_code {folder} {
    if {![file exists $folder.rc]} {
        return missing
    }
    set handle [open $folder.rc r]
    set code [string trim [read $handle]]
    close $handle
    return $code
}

proc count_text {value} {
    regsub -all {\d(?=(\d{3})+$)} $value {&,} text
    return $text
}

set lines {}
set failures 0
lappend lines [format "%-10s %-8s %-14s %12s %10s %7s %6s %8s  %s" bench corner setting iterations timepoints ratio codes figures "largest figure change"]
set details {}
foreach pair $pairs {
    lassign $pair bench corner
    set reference [run_name trtol1 $bench $corner]
    set expected [expr {$bench eq "mismatch" ? $samples : 1}]
    foreach setting $settings {
        set folder [run_name $setting $bench $corner]
        set status [catch {
            foreach run [list $reference $folder] {
                if {[exit_code $run] ni {0 1}} {
                    error "signoff sim ended with [exit_code $run] (see $run.log)"
                }
                set outputs [dict size [damfi::run_figures $run]]
                if {$outputs != $expected} {
                    error "$run holds $outputs bench outputs, not $expected (see $run.log)"
                }
            }
            set counts [dict get [damfi::run_counts $folder] total]
            set base [dict get [damfi::run_counts $reference] total]
            set codes [damfi::compare_codes [damfi::run_codes $reference] [damfi::run_codes $folder]]
            set changes [damfi::compare_figures [damfi::run_figures $reference] [damfi::run_figures $folder]]
            set worst [damfi::worst_change $changes]
            set largest -
            if {[llength $worst] > 0} {
                lassign $worst name value other
                set largest "[file tail $name] $value -> $other"
            }
            set ratio [format %.3f [expr {double([dict get $counts iterations]) / [dict get $base iterations]}]]
            lappend lines [format "%-10s %-8s %-14s %12s %10s %7s %6d %8d  %s" $bench $corner $setting \
                [count_text [dict get $counts iterations]] [count_text [dict get $counts timepoints]] \
                $ratio [llength $codes] [llength $changes] $largest]
            if {$setting ne "trtol1"} {
                foreach difference $codes {
                    lassign $difference file row value other
                    lappend details "$bench $corner $setting: $file row $row: $value -> $other"
                }
                foreach change $changes {
                    lassign $change name value other
                    lappend details "$bench $corner $setting: $name $value -> $other"
                }
            }
        } message]
        if {$status} {
            incr failures
            lappend lines [format "%-10s %-8s %-14s failed: %s" $bench $corner $setting [lindex [split $message \n] 0]]
        }
    }
}

set text [join $lines "\n"]
append text "\n\nDifferences from trtol1 (codes: file, row, reference -> candidate; figures: reference -> candidate)\n"
append text [expr {[llength $details] ? [join $details "\n"] : "none"}]
append text "\n\nCandidates:\n"
foreach setting $settings {
    set value [dict get $candidates $setting]
    if {[dict exists $value mark_offsets]} {
        set offsets [dict get $value mark_offsets]
        set first [format %.3g [lindex $offsets 0]]
        set last [format %.3g [lindex $offsets end]]
        dict set value mark_offsets "[llength $offsets] marks from $first to $last s after each rising CLK edge"
    }
    append text "  $setting: $value\n"
}
puts $text
set handle [open [file join $out summary.txt] w]
puts $handle $text
close $handle
exit [expr {$failures > 0}]
