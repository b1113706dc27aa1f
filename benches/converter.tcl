namespace eval ::damfi {
    variable vrefn 0.6
    variable vrefp 1.4
    variable lsb [expr {(1.4 - 0.6) / 64.0}]
    variable period 500e-9
    variable warmup 2
}

# Times of the clock: rising edges at k periods, falling edges half a period later.
proc ::damfi::hold_time {k} {
    variable period
    expr {$k * $period + $period / 2.0}
}

# Sample n is held at falling edge n + warmup, decided at the next rising edge and registered
# on the falling edge after it; the code is read 150 ns later.
proc ::damfi::read_time {n} {
    variable warmup
    expr {[hold_time [expr {$n + $warmup + 1}]] + 150e-9}
}

# lead holds the warm-up levels held before the first measured one, one a sample of warmup; kind
# chooses the simulator settings. options may replace the free-running clock (clock, PWL points),
# the grounded PD (pd, PWL points), the stop time (stop) and the largest time step (largest).
proc ::damfi::converter_deck {kind title levels encoder saves {lead {}} {table converter.txt} {top cells/damfi.spice} {options {}}} {
    variable period
    variable warmup
    variable vrefn
    variable vrefp
    set image build/encoder/damfi_encoder.vvp
    if {![file exists $image]} {
        error "missing $image: build the encoder first"
    }
    file copy -force $image [environment SIGNOFF_DIR]
    set lines [deck_head $title [concat $encoder [list $top]]]
    lappend lines "" "* SUPPLIES AND REFERENCES"
    lappend lines "vdd vdd 0 {vdd}"
    lappend lines "vrefp refp 0 $vrefp" "rrefp refp vrefp 100"
    lappend lines "vrefn refn 0 $vrefn" "rrefn refn vrefn 100"

    lappend lines "" "* CLOCK AND RESET THROUGH THEIR SOURCE IMPEDANCES"
    if {[dict exists $options clock]} {
        lappend lines {*}[pwl_lines vclk clksrc 0 [dict get $options clock]]
    } else {
        set high [expr {$period / 2.0 - 1e-9}]
        lappend lines "vclk clksrc 0 pulse(0 {vdd} 0 1n 1n [format %.4e $high] [format %.4e $period])"
    }
    lappend lines "rclk clksrc clk 200"
    lappend lines "vrst rstsrc 0 pwl(0 0 40n 0 41n {vdd})"
    lappend lines "rrst rstsrc rst_n 1k"
    if {[dict exists $options pd]} {
        lappend lines "" "* POWER-DOWN THROUGH ITS SOURCE IMPEDANCE"
        lappend lines {*}[pwl_lines vpd pdsrc 0 [dict get $options pd]]
    } else {
        lappend lines "" "* POWER-DOWN, HELD LOW THROUGH ITS SOURCE IMPEDANCE"
        lappend lines "vpd pdsrc 0 0"
    }
    lappend lines "rpd pdsrc pd 1k"

    lappend lines "" "* INPUT, CHANGED 20 NS INTO EACH HOLD PHASE"
    if {[llength $lead] == 0} {
        set lead [lrepeat $warmup [lindex $levels 0]]
    }
    if {[llength $lead] != $warmup} {
        error "converter deck needs $warmup warm-up levels, got [llength $lead]"
    }
    set held [concat $lead $levels]
    set changes {}
    for {set k 0} {$k < [llength $held]} {incr k} {
        lappend changes [expr {[hold_time [expr {$k - 1}]] + 20e-9}]
    }
    lappend lines [pwl_steps vin insrc 0 $held $changes 5e-9]
    lappend lines "rin insrc vin 1k"

    lappend lines "" "* CONVERTER"
    lappend lines "xadc vdd 0 vin vrefp vrefn clk rst_n pd dout0 dout1 dout2 dout3 dout4 dout5 ovr damfi"
    # With PD and CLK low the release latch of the clock generator holds either state, and the
    # operating point otherwise settles between them; the run starts awake.
    lappend lines ".ic v(xadc.xclk.asleep)=0"
    lappend lines "* each output drives a pad buffer input"
    foreach bit {dout0 dout1 dout2 dout3 dout4 dout5 ovr} {
        lappend lines "c$bit $bit 0 10f"
    }

    if {[dict exists $options stop]} {
        set stop [dict get $options stop]
    } else {
        set stop [expr {[read_time [expr {[llength $levels] - 1}]] + 10e-9}]
    }
    lappend lines {*}[strobe_marks $kind [clock_rises $period $stop]]
    lappend lines "" ".control" {*}[spice_settings $kind]
    lappend lines "save [join $saves]"
    if {[dict exists $options largest]} {
        lappend lines [tran_line $kind 5n $stop 0 [dict get $options largest]]
    } else {
        lappend lines [tran_line $kind 5n $stop]
    }
    lappend lines "wrdata $table [join $saves]"
    lappend lines "rusage all"
    lappend lines ".endc" ".end"
    return $lines
}

# Run the converter on held levels and return its codes and OVR bits at the read times, which
# also go to KIND_codes.txt; encoder lists the files that define damfi_encoder, top the file
# that defines damfi.
proc ::damfi::converter_run {kind levels {encoder cells/damfi_encoder_cosim.spice} {extra {}} {top cells/damfi.spice}} {
    set bits {v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5)}
    set saves [concat $bits v(ovr) $extra]
    run_deck converter [converter_deck $kind "DAMFI $kind" $levels $encoder $saves {} converter.txt $top] converter.txt
    set table [read_table [file join [environment SIGNOFF_DIR] converter.txt]]
    set times {}
    for {set n 0} {$n < [llength $levels]} {incr n} {
        lappend times [read_time $n]
    }
    set threshold [expr {[environment SIGNOFF_VDD] / 2.0}]
    set codes [codes_at $table $bits $times $threshold]
    set ovr [codes_at $table {v(ovr)} $times $threshold]
    set rows [lmap level $levels code $codes over $ovr {list $level $code $over}]
    write_rows [file join [environment SIGNOFF_DIR] ${kind}_codes.txt] {level code ovr} $rows
    return [dict create codes $codes ovr $ovr table $table]
}

# The same on consecutive segments of the levels, simulated side by side. Each segment starts from
# its own operating point and holds the warmup levels before it as warm-up; before lists the levels
# that precede the first one, so that the first segment's warm-up is real as well.
proc ::damfi::converter_segments {kind levels segments {encoder cells/damfi_encoder_cosim.spice} {before {}}} {
    variable warmup
    set bits {v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5)}
    set saves [concat $bits v(ovr)]
    set count [llength $levels]
    set size [expr {($count + $segments - 1) / $segments}]
    set all [concat $before $levels]
    set jobs {}
    set parts {}
    for {set first 0} {$first < $count} {incr first $size} {
        set last [expr {min($first + $size, $count) - 1}]
        set part [lrange $levels $first $last]
        set start [expr {$first + [llength $before] - $warmup}]
        if {$start < 0} {
            set lead {}
        } else {
            set lead [lrange $all $start [expr {$start + $warmup - 1}]]
        }
        set name converter[llength $parts]
        lappend jobs [list $name [converter_deck $kind "DAMFI $kind, samples $first to $last" $part $encoder $saves $lead $name.txt] $name.txt]
        lappend parts $part
    }
    run_decks $jobs

    set threshold [expr {[environment SIGNOFF_VDD] / 2.0}]
    set codes {}
    set ovr {}
    foreach part $parts job $jobs {
        set table [read_table [file join [environment SIGNOFF_DIR] [lindex $job 2]]]
        set times {}
        for {set n 0} {$n < [llength $part]} {incr n} {
            lappend times [read_time $n]
        }
        lappend codes {*}[codes_at $table $bits $times $threshold]
        lappend ovr {*}[codes_at $table {v(ovr)} $times $threshold]
    }
    return [dict create codes $codes ovr $ovr]
}

# LOGIC WAVEFORMS
# Points of a logic signal that starts at initial (0 or 1) and takes each {time level} edge in
# 1 ns; an edge to the level already held is dropped.
proc ::damfi::edge_points {initial edges} {
    set points [list 0 $initial]
    set level $initial
    foreach edge $edges {
        lassign $edge t next
        if {$next ni {0 1}} {
            error "edge level '$next' is not 0 or 1"
        }
        if {$next == $level} continue
        if {$t < [lindex $points end-1]} {
            error "edge at $t comes before the previous one ends"
        }
        if {$t > 0} {
            lappend points $t $level
        }
        lappend points [expr {$t + 1e-9}] $next
        set level $next
    }
    return $points
}

# Edges of CLK from 0 to stop, rising at whole periods. Inside pause, {from to level}, CLK stands
# at level, and after it the clock goes on with the first edge that leaves that level.
proc ::damfi::clock_edges {stop {pause {}}} {
    variable period
    set edges {}
    set level 0
    for {set k 0} {$k * $period < $stop} {incr k} {
        foreach t [list [expr {$k * $period}] [expr {($k + 0.5) * $period}]] next {1 0} {
            if {$t >= $stop} break
            if {[llength $pause] == 3} {
                lassign $pause from to standing
                if {$t >= $from && $t < $to && $next != $standing} continue
            }
            if {$next != $level} {
                lappend edges [list $t $next]
                set level $next
            }
        }
    }
    return $edges
}

# A PWL source of logic points, 0 or 1 for VSS or VDD, over continuation lines.
proc ::damfi::pwl_lines {name plus minus points} {
    set words {}
    foreach {t level} $points {
        lappend words [format %.6e $t] [expr {$level ? "{vdd}" : 0}]
    }
    set lines [list "$name $plus $minus pwl("]
    for {set i 0} {$i < [llength $words]} {incr i 16} {
        lappend lines "+ [join [lrange $words $i [expr {$i + 15}]]]"
    }
    lappend lines "+ )"
    return $lines
}

# METERED TOP LEVEL
# A copy of the top level in the run folder feeds each group of blocks from vdd through its own
# 0 V source (v.xadc.vmeter_GROUP), so a breakdown comes from the same run as the total. Each
# {instance net} of breaks moves that port onto a net of its own and measures the current that
# the instance sends into net through v.xadc.vmeter_NET.
proc ::damfi::metered_top {groups {breaks {}}} {
    set handle [open cells/damfi.spice r]
    set text [read $handle]
    close $handle
    set text [string map [list "\n+" ""] $text]
    set metered {}
    foreach line [split $text "\n"] {
        set name [lindex [split $line] 0]
        set supply {}
        dict for {group members} $groups {
            if {$name in $members} {
                set supply vdd_$group
            }
        }
        if {$supply ne ""} {
            set words [split $line]
            set count [llength [lsearch -all -exact $words vdd]]
            if {$count != 1} {
                error "instance $name names vdd $count times"
            }
            set line [join [lreplace $words [lsearch -exact $words vdd] [lsearch -exact $words vdd] $supply]]
        }
        foreach pair $breaks {
            lassign $pair instance net
            if {$name eq $instance} {
                set words [split $line]
                set count [llength [lsearch -all -exact $words $net]]
                if {$count != 1} {
                    error "instance $name names $net $count times"
                }
                set line [join [lreplace $words [lsearch -exact $words $net] [lsearch -exact $words $net] ${net}_metered]]
            }
        }
        if {$line eq ".ends damfi"} {
            foreach group [dict keys $groups] {
                lappend metered "vmeter_$group vdd_$group vdd 0"
            }
            foreach pair $breaks {
                set net [lindex $pair 1]
                lappend metered "vmeter_$net ${net}_metered $net 0"
            }
        }
        lappend metered $line
    }
    foreach group [dict keys $groups] {
        if {[lsearch -glob $metered "* vdd_$group *"] < 0} {
            error "group $group feeds no instance"
        }
    }
    foreach pair $breaks {
        set net [lindex $pair 1]
        if {[llength [lsearch -all -glob $metered "* ${net}_metered *"]] != 2} {
            error "no instance [lindex $pair 0] on net $net"
        }
    }
    set top [file join [environment SIGNOFF_DIR] damfi_metered.spice]
    set handle [open $top w]
    puts $handle [join $metered "\n"]
    close $handle
    return $top
}
