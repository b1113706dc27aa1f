#!/usr/bin/env tclsh

namespace eval startup {
    variable probes {itail_first itail_middle itail_last iext}
    variable ramps {startup_ramp_1us.txt startup_ramp_100us.txt}
    variable live_file startup_live.txt
    variable settle_band 0.01
    variable live_band 0.10
    variable dead_settle_us 1000
}

# WRDATA READER
# Returns a dict from column name to a list of numbers.
proc startup::read_table {path} {
    if {![file exists $path]} {
        error "missing file $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines {}
    foreach line [split $text \n] {
        if {[string trim $line] ne ""} {
            lappend lines $line
        }
    }
    if {[llength $lines] < 2} {
        error "no data in $path"
    }

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach name $names {
        if {[string is double -strict $name]} {
            error "no column names in $path"
        }
    }
    set columns [dict create]
    foreach name $names {
        dict set columns $name {}
    }

    set row 1
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {
            error "row $row of $path has [llength $values] values for [llength $names] columns"
        }
        foreach name $names value $values {
            if {![string is double -strict $value] || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
                error "row $row of $path holds '$value'"
            }
            dict lappend columns $name $value
        }
        incr row
    }
    return $columns
}

proc startup::column {table name path} {
    if {![dict exists $table $name]} {
        error "no column $name in $path"
    }
    return [dict get $table $name]
}

# SUPPLY READY TIME
# First sample at which the supply is within 0.01 % of its last value.
proc startup::ready_time {times supply} {
    set final [lindex $supply end]
    if {$final <= 0} {
        error "supply never rises"
    }
    foreach t $times v $supply {
        if {$v >= $final * (1 - 1e-4)} {
            return $t
        }
    }
    error "supply never reaches its final value"
}

# SETTLING TIME OF ONE SIGNAL
# Time after which the signal stays within band of its last value, measured from ready.
proc startup::settle_time {times values ready band} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "unequal or short signal"
    }
    set final [lindex $values end]
    set limit [expr {abs($final) * $band}]
    set settled [lindex $times 0]
    set count [llength $values]
    for {set index [expr {$count - 1}]} {$index >= 0} {incr index -1} {
        if {abs([lindex $values $index] - $final) > $limit} {
            set settled [lindex $times [expr {min($index + 1, $count - 1)}]]
            break
        }
    }
    return [expr {max(0.0, $settled - $ready)}]
}

proc startup::worst {values} {
    set result [lindex $values 0]
    foreach value $values {
        if {$value > $result} {
            set result $value
        }
    }
    return $result
}

# LIVE CHECK
# Every final probe current must lie within band of its live operating-point value.
proc startup::is_live {finals lives band} {
    foreach final $finals live $lives {
        if {$live <= 0 || abs($final - $live) > $band * $live} {
            return 0
        }
    }
    return 1
}

proc startup::figures {folder} {
    variable probes
    variable ramps
    variable live_file
    variable settle_band
    variable live_band
    variable dead_settle_us

    set live_path [file join $folder $live_file]
    set live_table [read_table $live_path]
    set lives {}
    foreach probe $probes {
        lappend lives [lindex [column $live_table $probe $live_path] 0]
    }

    set settles {}
    set live 1
    foreach ramp $ramps {
        set path [file join $folder $ramp]
        set table [read_table $path]
        set times [column $table time $path]
        set ready [ready_time $times [column $table vsupply $path]]
        set finals {}
        foreach probe $probes {
            set values [column $table $probe $path]
            lappend settles [settle_time $times $values $ready $settle_band]
            lappend finals [lindex $values end]
        }
        if {![is_live $finals $lives $live_band]} {
            set live 0
        }
        if {$ramp eq [lindex $ramps 0]} {
            set first_table $table
            set first_path $path
        }
    }

    set supply [lindex [column $first_table vsupply $first_path] end]
    set tail [lindex [column $first_table itail_first $first_path] end]
    set extension [lindex [column $first_table iext $first_path] end]
    set ladder [lindex [column $first_table icheck $first_path] end]
    set bias [lindex [column $first_table ibias $first_path] end]
    if {$ladder <= 0} {
        error "no ladder current in $first_path"
    }

    if {$live} {
        set settle [expr {[worst $settles] * 1e6}]
    } else {
        set settle $dead_settle_us
    }
    return [list \
        settle_us $settle \
        live $live \
        tail_ua [expr {$tail * 1e6}] \
        ext_ua [expr {$extension * 1e6}] \
        ext_error_pct [expr {100.0 * ($extension / $ladder - 1)}] \
        bias_power_uw [expr {$supply * $bias * 1e6}]]
}

if {[info script] eq $::argv0} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        puts stderr "SIGNOFF_DIR is not set"
        exit 1
    }
    if {[catch {startup::figures $::env(SIGNOFF_DIR)} result]} {
        puts stderr "startup_figures: $result"
        exit 1
    }
    foreach {name value} $result {
        puts [format "%s = %.6g" $name $value]
    }
}
