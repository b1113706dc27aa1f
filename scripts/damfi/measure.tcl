package require Tcl 8.6
namespace eval ::damfi {}

# TABLES

# Read a wrdata file written with wr_singlescale and wr_vecnames: a header of names, then numeric rows.
proc ::damfi::read_table {path} {
    if {![file exists $path]} {
        error "no table at $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set lines [lmap line [split $text "\n"] {
        if {[string trim $line] eq ""} continue
        set line
    }]
    if {[llength $lines] < 2} {
        error "table $path has no data rows"
    }
    set names [lmap name [lindex $lines 0] {string tolower $name}]
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        if {[llength $line] != [llength $names]} {
            error "table $path row $row has [llength $line] fields, expected [llength $names]"
        }
        foreach name $names field $line {
            if {![string is double -strict $field]} {
                error "table $path row $row: '$field' is not a number"
            }
            dict lappend columns $name $field
        }
    }
    return $columns
}

# Write rows of fields under a header line of their names.
proc ::damfi::write_rows {path names rows} {
    set handle [open $path w]
    puts $handle [join $names]
    foreach row $rows {
        if {[llength $row] != [llength $names]} {
            close $handle
            error "row '$row' has [llength $row] fields for [llength $names] names"
        }
        puts $handle [join $row]
    }
    close $handle
}

proc ::damfi::column {table name} {
    set key [string tolower $name]
    if {![dict exists $table $key]} {
        error "table has no column $name (has [dict keys $table])"
    }
    return [dict get $table $key]
}

# Linear interpolation of values at time t; times must rise.
proc ::damfi::value_at {times values t} {
    set count [llength $times]
    if {$count == 0 || $count != [llength $values]} {
        error "value_at needs equal, non-empty time and value lists"
    }
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "time $t lies outside the table ([lindex $times 0] to [lindex $times end])"
    }
    set low 0
    set high [expr {$count - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# CODES

# The first rising clock edge (at whole periods) later than time; a level applied at that time
# is decided there.
proc ::damfi::strobe_after {period time} {
    if {$period <= 0} {
        error "strobe_after needs a positive period"
    }
    expr {(floor($time / $period) + 1) * $period}
}

# Output codes at the given times from bit columns, least significant first, against a logic threshold.
proc ::damfi::codes_at {table bits times threshold} {
    set time [column $table time]
    set codes {}
    foreach t $times {
        set code 0
        set weight 1
        foreach bit $bits {
            if {[value_at $time [column $table $bit] $t] > $threshold} {
                incr code $weight
            }
            set weight [expr {$weight * 2}]
        }
        lappend codes $code
    }
    return $codes
}

# Largest distance from the ideal code and the count of samples below their predecessor.
proc ::damfi::ramp_figures {codes ideal} {
    if {[llength $codes] == 0 || [llength $codes] != [llength $ideal]} {
        error "ramp_figures needs equal, non-empty code and ideal lists"
    }
    set worst 0
    set decreases 0
    set previous {}
    foreach code $codes expected $ideal {
        set error [expr {abs($code - $expected)}]
        if {$error > $worst} {
            set worst $error
        }
        if {$previous ne "" && $code < $previous} {
            incr decreases
        }
        set previous $code
    }
    return [dict create max_error_lsb $worst decreases $decreases]
}

# Share of samples, in percent, on which two code records agree, and their largest difference.
proc ::damfi::code_agreement {codes other} {
    if {[llength $codes] == 0 || [llength $codes] != [llength $other]} {
        error "code_agreement needs two equal, non-empty code lists"
    }
    set equal 0
    set largest 0
    foreach code $codes second $other {
        if {![string is integer -strict $code] || ![string is integer -strict $second]} {
            error "codes '$code' and '$second' must both be integers"
        }
        if {$code == $second} {
            incr equal
        }
        set largest [expr {max($largest, abs($code - $second))}]
    }
    return [dict create match_pct [expr {100.0 * $equal / [llength $codes]}] max_diff $largest]
}

# Ideal code of sample n of the full-scale ramp, which sits at (n + 0.5)/2 LSB above VREFN.
proc ::damfi::ramp_ideal {count} {
    set codes {}
    for {set n 0} {$n < $count} {incr n} {
        lappend codes [expr {int(floor(($n + 0.5) / 2.0))}]
    }
    return $codes
}

# THRESHOLDS

# Input levels at which a comparator's decisions change, from a rising staircase.
# Each threshold is the midpoint of the two steps around the change; the result holds
# {level direction} pairs, direction 1 for a rise of the output and -1 for a fall.
proc ::damfi::thresholds {levels decisions} {
    if {[llength $levels] < 2 || [llength $levels] != [llength $decisions]} {
        error "thresholds needs equal lists of at least two levels and decisions"
    }
    set found {}
    set previous_level [lindex $levels 0]
    set previous [lindex $decisions 0]
    foreach level [lrange $levels 1 end] decision [lrange $decisions 1 end] {
        if {$level <= $previous_level} {
            error "staircase levels must rise ($level after $previous_level)"
        }
        if {$decision ni {0 1}} {
            error "decision '$decision' is not 0 or 1"
        }
        if {$decision != $previous} {
            set direction [expr {$decision ? 1 : -1}]
            lappend found [list [expr {($level + $previous_level) / 2.0}] $direction]
        }
        set previous_level $level
        set previous $decision
    }
    return $found
}

# Errors, in LSB, of the fine transitions on taps first to last. Transition k belongs to comparator
# (k - 1) mod 8, and is its threshold nearest to tap k; each entry of per_comparator lists one
# comparator's thresholds as {level other} pairs. A transition more than window LSB from its tap
# counts as missing, which fails.
proc ::damfi::transition_errors {per_comparator first last {window 1.5}} {
    if {[llength $per_comparator] != 8} {
        error "transition_errors needs the thresholds of 8 comparators"
    }
    set errors {}
    for {set tap $first} {$tap <= $last} {incr tap} {
        set comparator [expr {($tap - 1) % 8}]
        set nearest {}
        foreach item [lindex $per_comparator $comparator] {
            set level [lindex $item 0]
            if {$nearest eq "" || abs($level - $tap) < abs($nearest - $tap)} {
                set nearest $level
            }
        }
        if {$nearest eq "" || abs($nearest - $tap) > $window} {
            error "comparator $comparator has no transition within $window LSB of tap $tap"
        }
        lappend errors [expr {$nearest - $tap}]
    }
    return $errors
}

proc ::damfi::rms {values} {
    if {[llength $values] == 0} {
        error "rms of an empty list"
    }
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + $value * $value}]
    }
    return [expr {sqrt($sum / [llength $values])}]
}

# Largest magnitude of a list, whichever its position or sign.
proc ::damfi::worst {values} {
    if {[llength $values] == 0} {
        error "worst of an empty list"
    }
    set result 0.0
    foreach value $values {
        if {abs($value) > $result} {
            set result [expr {abs($value)}]
        }
    }
    return $result
}

# SETTLING

# Error of a settling output in LSB-equivalents: its distance from the final value over the crossing slope.
proc ::damfi::settle_error_lsb {value final slope} {
    if {$slope == 0} {
        error "settling error needs a non-zero slope"
    }
    return [expr {abs($value - $final) / abs($slope)}]
}

# Zero crossings of a folded signal from a sweep, as {level slope} pairs: the level interpolated
# between the two points around the crossing, the slope per unit of level between them.
proc ::damfi::crossing_levels {levels values} {
    set count [llength $levels]
    if {$count < 2 || $count != [llength $values]} {
        error "crossings need equal lists of at least two points"
    }
    set found {}
    for {set i 1} {$i < $count} {incr i} {
        set a [lindex $values [expr {$i - 1}]]
        set b [lindex $values $i]
        if {($a < 0 && $b >= 0) || ($a > 0 && $b <= 0)} {
            set x0 [lindex $levels [expr {$i - 1}]]
            set dx [expr {[lindex $levels $i] - $x0}]
            set slope [expr {($b - $a) / $dx}]
            lappend found [list [expr {$x0 - $a / $slope}] $slope]
        }
    }
    if {[llength $found] == 0} {
        error "the signal does not cross zero"
    }
    return $found
}

# Time constant of the tail of a settling response, from its distance to the final value at two
# times after the step: the slowest mode that is left at the later time.
proc ::damfi::decay_tau {times values t_step early late final} {
    if {$late <= $early} {
        error "decay_tau needs the late time after the early one"
    }
    set first [expr {abs([value_at $times $values [expr {$t_step + $early}]] - $final)}]
    set second [expr {abs([value_at $times $values [expr {$t_step + $late}]] - $final)}]
    if {$second <= 0 || $first <= $second} {
        error "the response does not decay between [format %.3e $early] and [format %.3e $late]"
    }
    return [expr {($late - $early) / log($first / $second)}]
}

# FOLD ALIGNMENT

# Margin, in LSB, of each coarse or range threshold tap to the two fold boundaries around it, 4 LSB
# below and above; a boundary is the crossing nearest that place, within 6 LSB. A threshold past
# its boundary gives a negative margin.
proc ::damfi::fold_margins {boundaries thresholds} {
    if {[llength $thresholds] == 0} {
        error "fold_margins needs at least one threshold"
    }
    set margins {}
    foreach tap $thresholds {
        set sides {}
        foreach place [list [expr {$tap - 4}] [expr {$tap + 4}]] {
            set nearest {}
            foreach level $boundaries {
                if {$nearest eq "" || abs($level - $place) < abs($nearest - $place)} {
                    set nearest $level
                }
            }
            if {$nearest eq "" || abs($nearest - $place) > 6} {
                error "no fold boundary within 6 LSB of tap $place"
            }
            lappend sides $nearest
        }
        lassign $sides below above
        lappend margins [expr {min($tap - $below, $above - $tap)}]
    }
    return $margins
}

# DECISIONS

# First time after `after` at which values rise through level, interpolated between points.
proc ::damfi::rising_time {times values level after} {
    if {[llength $times] < 2 || [llength $times] != [llength $values]} {
        error "rising_time needs equal lists of at least two points"
    }
    set previous_t {}
    set previous_v {}
    foreach t $times v $values {
        if {$t >= $after && $previous_t ne "" && $previous_v < $level && $v >= $level} {
            return [expr {$previous_t + ($level - $previous_v) * ($t - $previous_t) / ($v - $previous_v)}]
        }
        set previous_t $t
        set previous_v $v
    }
    error "the signal never rises through $level after $after"
}

# Motion of a comparator input while its latch regenerates: the largest distance of input from
# its value at the strobe, up to the time when the latch difference first reaches threshold in
# magnitude. Returns {motion regeneration_time}.
proc ::damfi::decision_motion {times input latch strobe_time threshold} {
    set count [llength $times]
    if {$count < 2 || $count != [llength $input] || $count != [llength $latch]} {
        error "decision_motion needs equal lists of at least two points"
    }
    if {$threshold <= 0} {
        error "decision_motion needs a positive threshold"
    }
    set start [value_at $times $input $strobe_time]
    set motion 0.0
    foreach t $times v $input d $latch {
        if {$t <= $strobe_time} continue
        set motion [expr {max($motion, abs($v - $start))}]
        if {abs($d) >= $threshold} {
            return [list $motion $t]
        }
    }
    error "the latch never regenerates after $strobe_time"
}

# POWER

# Average power over [t0, t1] drawn from supplies; each source is {voltage_column current_column}
# with ngspice's sign, in which a source that delivers power shows a negative current.
proc ::damfi::mean_power {table sources t0 t1} {
    if {$t1 <= $t0} {
        error "power window must have t1 after t0"
    }
    set time [column $table time]
    if {$t0 < [lindex $time 0] || $t1 > [lindex $time end]} {
        error "power window $t0 to $t1 lies outside the table"
    }
    set energy 0.0
    foreach source $sources {
        lassign $source vname iname
        set voltage [column $table $vname]
        set current [column $table $iname]
        set previous_t $t0
        set previous_p [expr {-[value_at $time $voltage $t0] * [value_at $time $current $t0]}]
        foreach t $time v $voltage i $current {
            if {$t <= $t0} continue
            if {$t >= $t1} break
            set p [expr {-$v * $i}]
            set energy [expr {$energy + 0.5 * ($p + $previous_p) * ($t - $previous_t)}]
            set previous_t $t
            set previous_p $p
        }
        set p [expr {-[value_at $time $voltage $t1] * [value_at $time $current $t1]}]
        set energy [expr {$energy + 0.5 * ($p + $previous_p) * ($t1 - $previous_t)}]
    }
    return [expr {$energy / ($t1 - $t0)}]
}

# TRACKING

# Time constant of a first-order step response from the times it reaches 1 - 1/e and 1 - 1/e^2
# of its final step; the difference of the two is one time constant.
proc ::damfi::step_tau {times values t_step initial final} {
    set step [expr {$final - $initial}]
    if {$step == 0} {
        error "step_tau needs a non-zero step"
    }
    set targets [list [expr {1.0 - exp(-1)}] [expr {1.0 - exp(-2)}]]
    set crossings {}
    foreach target $targets {
        set crossed {}
        set previous_t {}
        set previous_share {}
        foreach t $times v $values {
            if {$t < $t_step} continue
            set share [expr {($v - $initial) / $step}]
            if {$previous_t ne "" && $previous_share < $target && $share >= $target} {
                set crossed [expr {$previous_t + ($target - $previous_share) * ($t - $previous_t) / ($share - $previous_share)}]
                break
            }
            set previous_t $t
            set previous_share $share
        }
        if {$crossed eq ""} {
            error "the step never reaches [format %.3f $target] of its final value"
        }
        lappend crossings $crossed
    }
    return [expr {[lindex $crossings 1] - [lindex $crossings 0]}]
}

# LOGS

# The one value that an ngspice log echoes as "name = X".
proc ::damfi::echoed {text name} {
    set found [regexp -all -inline -line "^$name = (\\S+)\\s*$" $text]
    if {[llength $found] != 2} {
        error "the log does not echo exactly one '$name = X' line"
    }
    set value [lindex $found 1]
    if {![string is double -strict $value]} {
        error "'$name = $value' is not a number"
    }
    return $value
}

# FIGURES

proc ::damfi::print_figures {figures} {
    dict for {name value} $figures {
        if {![string is double -strict $value]} {
            error "figure $name is not a number: $value"
        }
        puts "$name = $value"
    }
}
