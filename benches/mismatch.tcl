set here [file dirname [info script]]
source [file join $here .. scripts damfi measure.tcl]
source [file join $here .. scripts damfi bench.tcl]
source [file join $here core_bench.tcl]

# Each fine threshold lies where a ring signal, from the slow sweep of vh, meets the offset of its
# comparator, found by a binary search on a ring section like the one of the cmp_fine bench. Both
# decks place the eight comparators ahead of every other block, so that the comparators take
# their mismatch draws ahead of the core's in both and nearly the same ones. At the operating
# point of seed 1 at tt their preamplifier outputs agreed between the decks within 1.2 mV, about
# 0.2 mV at the input.
#
# DAMFI_THRESHOLDS=staircase reads the same transitions through the strobed chain instead
# (make staircase), for about 2.5 times the Newton iterations.
set first 24
set last 40
set method [expr {[info exists ::env(DAMFI_THRESHOLDS)] ? $::env(DAMFI_THRESHOLDS) : "offsets"}]
if {$method ni {offsets staircase}} {
    error "DAMFI_THRESHOLDS is '$method', not offsets or staircase"
}

# RING SECTIONS
# The section of benches/cmp_fine.sp, copied once for each comparator with its nodes and
# instances renamed; its sources there drive fpt and fnt.
proc ::damfi::ring_section {m} {
    set path [file join [pwd] benches cmp_fine.sp]
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {![regexp {\* RING SECTION AROUND EACH INPUT\n(.*?)\n\n\* STROBE} $text -> section]} {
        error "$path has no ring section"
    }
    set lines {}
    foreach line [split $section "\n"] {
        if {[string trim $line] eq "" || [string match "\\**" $line]} {
            continue
        }
        set words [lmap word $line {
            if {$word in {fpt fnt}} {
                string cat [string index $word 0] [string index $word 1] $m
            } elseif {[regexp {^(x[a-z]+\d|r[pn]\d)$} $word]} {
                string cat $word _ $m
            } else {
                set word
            }
        }]
        lappend lines [join $words]
    }
    if {[llength $lines] < 16} {
        error "the ring section of $path has only [llength $lines] devices"
    }
    return $lines
}

proc ::damfi::comparator_fixture {cm} {
    set lines [list "* FINE COMPARATORS ON RING SECTIONS" "vcm cm 0 $cm"]
    for {set m 0} {$m < 8} {incr m} {
        lappend lines "vdp$m fp$m cm dc 0" "vdn$m cm fn$m dc 0" {*}[ring_section $m]
        lappend lines "xo$m rp1_$m rn1_$m ostrobe o${m}p o${m}n vtail opd vdd 0 damfi_cmp_fine"
        lappend lines "co${m}p o${m}p 0 5f" "co${m}n o${m}n 0 5f"
    }
    return $lines
}

# Binary search of all eight offsets at once, as in the cmp_fine bench: each step decides twice
# and keeps the second decision. Strobes 250 ns apart and a 1 ns step moved no offset by more than
# 0.03 mV against the bench's 500 ns and 0.2 ns, in under a fifth of the simulation.
proc ::damfi::offset_deck {cm} {
    set lines [list "DAMFI fine comparator offsets" ".include [environment SIGNOFF_HEADER]" \
                   ".include [environment SIGNOFF_NETLIST]" "" "vdd vdd 0 {vdd}" "vpd pd 0 0" "vopd opd 0 0" \
                   "vstb stbsrc 0 pulse(0 {vdd} 5n 1n 1n 29n 250n)" "rstb stbsrc ostrobe 200" \
                   "cstb ostrobe 0 60f" ""]
    lappend lines {*}[comparator_fixture $cm] "" "xbias vtail pd vdd 0 damfi_bias" ""
    lappend lines ".control" "set num_threads=1"
    for {set m 0} {$m < 8} {incr m} {
        lappend lines "set low$m = -8e-3" "set high$m = 8e-3"
    }
    lappend lines "repeat 12"
    for {set m 0} {$m < 8} {incr m} {
        lappend lines "  let middle$m = (\$low$m + \$high$m) / 2" "  set middle$m = \"\$&middle$m\"" \
            "  let half$m = middle$m / 2" "  set value$m = \"\$&half$m\"" \
            "  alter vdp$m dc = \$value$m" "  alter vdn$m dc = \$value$m"
    }
    lappend lines "  save [join [lmap m {0 1 2 3 4 5 6 7} {string cat v(o${m}p) " " v(o${m}n)}]]" \
        "  tran 1n 295n"
    for {set m 0} {$m < 8} {incr m} {
        lappend lines "  let decided = v(o${m}p)\[length(v(o${m}p)) - 1\] - v(o${m}n)\[length(v(o${m}n)) - 1\]" \
            "  if decided > 0" "    set high$m = \"\$middle$m\"" "  else" "    set low$m = \"\$middle$m\"" "  end"
    }
    lappend lines "  destroy all" "end"
    for {set m 0} {$m < 8} {incr m} {
        lappend lines "let offset$m = (\$low$m + \$high$m) / 2" "echo \"offset$m = \$&offset$m\""
    }
    lappend lines "rusage all" ".endc" ".end"
    list offsets $lines {}
}

proc ::damfi::offset_thresholds {} {
    variable vrefn
    variable lsb

    # ring transfer, with the idle comparators in reset and their latches held by a PD of their own
    set idle [list "vstb ostrobe 0 0" "vopd opd 0 {vdd}"]
    set table [sweep_table {} [concat $idle [comparator_fixture {{vdd-0.45}}]]]
    set vh [column $table v(vh)]
    set sum 0.0
    set count 0
    foreach pair [ring_signals] {
        foreach node $pair {
            foreach volts $vh value [column $table $node] {
                if {$volts >= $vrefn && $volts <= $vrefn + 64 * $lsb} {
                    set sum [expr {$sum + $value}]
                    incr count
                }
            }
        }
    }
    set cm [format %.4f [expr {$sum / $count}]]

    # comparator offsets at the ring's common mode
    set text [lindex [run_decks [list [offset_deck $cm]]] 0]
    set offsets [lmap m {0 1 2 3 4 5 6 7} {echoed $text offset$m}]

    set levels [lmap volts $vh {expr {($volts - $vrefn) / $lsb}}]
    set per_comparator [lmap pair [ring_signals] offset $offsets {
        lassign $pair plus minus
        crossing_levels $levels [lmap a [column $table $plus] b [column $table $minus] {
            expr {$a - $b - $offset}
        }]
    }]
    puts "ring common mode $cm V, comparator offsets (mV): [lmap offset $offsets {format %+.3f [expr {1e3 * $offset}]}]"
    list $per_comparator [dict create offset_rms_mv [format %.4f [expr {1e3 * [rms $offsets]}]]]
}

# STAIRCASE
# At 10 MHz the reset kickback of the comparators was still on the ring at the next strobe and
# moved every threshold by 0.2 to 0.6 LSB, so the strobe runs at 5 MHz, and the step is 1/4 LSB.
# With no mismatch the quarter-LSB steps alone read 0.125 LSB RMS over taps 16 to 48. The
# staircase reaches 1 LSB past the end taps, because a transition there can lie more than half
# an LSB out.
proc ::damfi::staircase_thresholds {first last} {
    variable vrefn
    variable lsb
    set period 200e-9
    set warmup 3
    set levels {}
    for {set step 0} {$step <= 4 * ($last - $first + 2)} {incr step} {
        lappend levels [expr {$first - 1 + $step / 4.0}]
    }

    set lines [core_deck "DAMFI fine thresholds" $period]
    lappend lines "" "* STAIRCASE ON VH, CHANGED 40 NS AFTER EACH STROBE"
    set held [concat [lrepeat $warmup [lindex $levels 0]] $levels]
    set volts [lmap level $held {expr {$vrefn + $level * $lsb}}]
    set changes {}
    for {set k 0} {$k < [llength $held]} {incr k} {
        lappend changes [expr {($k - 1) * $period + 40e-9}]
    }
    lappend lines [pwl_steps vvh vhsrc 0 $volts $changes 2e-9]
    lappend lines "rvh vhsrc vh 1k"

    set fines [lmap m {0 1 2 3 4 5 6 7} {string cat v(fine$m)}]
    set stop [expr {([llength $held] + 1) * $period}]
    lappend lines {*}[strobe_marks mismatch [clock_rises $period $stop]]
    lappend lines {*}[control_lines mismatch $fines $stop 5n]
    run_deck mismatch $lines core.txt
    set table [read_table [file join [environment SIGNOFF_DIR] core.txt]]

    # each level is decided at the first strobe after it is applied and read 45 ns later
    set times {}
    for {set k $warmup} {$k < [llength $held]} {incr k} {
        lappend times [expr {[strobe_after $period [lindex $changes $k]] + 45e-9}]
    }
    set threshold [expr {[environment SIGNOFF_VDD] / 2.0}]
    set per_comparator {}
    set columns {}
    foreach fine $fines {
        set decisions [codes_at $table [list $fine] $times $threshold]
        lappend columns $decisions
        lappend per_comparator [thresholds $levels $decisions]
    }
    set rows {}
    for {set i 0} {$i < [llength $levels]} {incr i} {
        lappend rows [concat [lindex $levels $i] [lmap column $columns {lindex $column $i}]]
    }
    write_rows [file join [environment SIGNOFF_DIR] mismatch_decisions.txt] \
        [concat level [lmap m {0 1 2 3 4 5 6 7} {string cat fine $m}]] $rows
    list $per_comparator {}
}

# The staircase reaches only 1 LSB past its end taps. A comparator's crossings lie 8 LSB apart,
# so the one nearest a tap is its own within 4 LSB.
if {$method eq "offsets"} {
    lassign [damfi::offset_thresholds] per_comparator extra
    set window 4
} else {
    lassign [damfi::staircase_thresholds $first $last] per_comparator extra
    set window 1.5
}
set errors [damfi::transition_errors $per_comparator $first $last $window]
set rows {}
set tap $first
foreach error $errors {
    lappend rows [list $tap [format %+.4f $error]]
    incr tap
}
damfi::write_rows [file join [damfi::environment SIGNOFF_DIR] mismatch_transitions.txt] {tap error_lsb} $rows
damfi::print_figures [dict merge [dict create fine_rms_lsb [format %.4f [damfi::rms $errors]] \
                                      fine_max_lsb [format %.4f [damfi::worst $errors]]] $extra]
