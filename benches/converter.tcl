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
# chooses the simulator settings.
proc ::damfi::converter_deck {kind title levels encoder saves {lead {}} {table converter.txt} {top cells/damfi.spice}} {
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
    set high [expr {$period / 2.0 - 1e-9}]
    lappend lines "vclk clksrc 0 pulse(0 {vdd} 0 1n 1n [format %.4e $high] [format %.4e $period])"
    lappend lines "rclk clksrc clk 200"
    lappend lines "vrst rstsrc 0 pwl(0 0 40n 0 41n {vdd})"
    lappend lines "rrst rstsrc rst_n 1k"
    lappend lines "" "* POWER-DOWN, HELD LOW THROUGH ITS SOURCE IMPEDANCE"
    lappend lines "vpd pdsrc 0 0" "rpd pdsrc pd 1k"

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
    lappend lines "* each output drives a pad buffer input"
    foreach bit {dout0 dout1 dout2 dout3 dout4 dout5 ovr} {
        lappend lines "c$bit $bit 0 10f"
    }

    set stop [expr {[read_time [expr {[llength $levels] - 1}]] + 10e-9}]
    lappend lines {*}[strobe_marks $kind [clock_rises $period $stop]]
    lappend lines "" ".control" {*}[spice_settings $kind]
    lappend lines "save [join $saves]"
    lappend lines [tran_line $kind 5n $stop]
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
