namespace eval ::damfi {
    variable vrefn 0.6
    variable vrefp 1.4
    variable lsb [expr {(1.4 - 0.6) / 64.0}]
}

proc ::damfi::tap_name {tap} {
    expr {$tap < 0 ? "tm[expr {-$tap}]" : "t$tap"}
}

proc ::damfi::ladder_taps {} {
    set taps {}
    for {set tap -15} {$tap <= 71} {incr tap 2} {
        lappend taps $tap
    }
    lappend taps -4 68 {*}[lmap i {0 1 2 3 4 5 6 7} {expr {8 * $i + 4}}]
    return [lsort -integer -unique $taps]
}

# With strobed false the deck holds no clock, no comparator and no hold capacitor: a DC sweep
# sees only the gates of the comparators, so they can go.
proc ::damfi::core_deck {title period {strobed 1}} {
    variable vrefn
    variable vrefp
    set lines [deck_head $title {cells/damfi_core.spice}]
    lappend lines "" "* SUPPLIES AND REFERENCES"
    lappend lines "vdd vdd 0 {vdd}"
    lappend lines "vrefp refp 0 $vrefp" "rrefp refp vrefp 100"
    lappend lines "vrefn refn 0 $vrefn" "rrefn refn vrefn 100"
    if {$strobed} {
        lappend lines "vclk clksrc 0 pulse(0 {vdd} 0 1n 1n [format %.4e [expr {$period / 2.0 - 1e-9}]] [format %.4e $period])"
        lappend lines "rclk clksrc clk 200"
    }

    lappend lines "" "* BLOCKS"
    set taps [lmap tap [ladder_taps] {tap_name $tap}]
    set odd [lmap tap [ladder_taps] {expr {$tap % 2 ? [tap_name $tap] : [continue]}}]
    lappend lines "xbias vtail vdd 0 damfi_bias"
    lappend lines "xext vrefn t72 vdd 0 damfi_extref"
    lappend lines "xlad vrefn vrefp t72 0 [join $taps]"
    lappend lines "+ damfi_ladder"
    lappend lines "xcore vh vtail vdd 0 [join $odd]"
    lappend lines "+ [join [lmap m {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {string cat n $m}]] damfi_core"
    if {!$strobed} {
        return $lines
    }
    lappend lines "xclk clk strobe coarse_strobe track track_b clk_enc vdd 0 damfi_clkgen"
    for {set m 0} {$m < 8} {incr m} {
        lappend lines "xf$m n$m n[expr {$m + 8}] strobe fine$m fine${m}_b vdd 0 damfi_cmp_fine"
    }
    lappend lines "* the hold capacitor that vh carries in the converter"
    for {set i 1} {$i <= 4} {incr i} {
        lappend lines "xch$i vh 0 sky130_fd_pr__cap_mim_m3_1 w=28 l=28"
    }
    lappend lines "* track and clock-encoder loads"
    lappend lines "ctrack track 0 60f" "ctrackb track_b 0 60f" "cenc clk_enc 0 20f"
    return $lines
}

proc ::damfi::control_lines {saves stop {step 1n}} {
    list "" ".control" {*}[spice_settings] \
        "save [join $saves]" "tran $step [format %.4e $stop]" "wrdata core.txt [join $saves]" ".endc" ".end"
}

# The eight comparator inputs as {plus minus} ring nodes.
proc ::damfi::ring_signals {} {
    lmap m {0 1 2 3 4 5 6 7} {list v(n$m) v(n[expr {$m + 8}])}
}

# Slow ramp of vh over the range, 10 mV per us after 20 us of start-up: for each ring signal,
# its crossings as {level slope} in LSB and volts per LSB, and its smallest in-range slope
# magnitude. A DC sweep would do, but the start-up branches make every DC point a hard solve.
proc ::damfi::ring_sweep {} {
    variable vrefn
    variable lsb
    set signals [ring_signals]
    set saves [concat v(vh) {*}$signals]
    set lines [core_deck "DAMFI ring transfer" 500e-9 0]
    lappend lines "vvh vh 0 pwl(0 0.6 20u 0.6 100u 1.4)"
    lappend lines "" ".control" {*}[spice_settings] \
        "save [join $saves]" "tran 25n 100u 20u 25n" "wrdata sweep.txt [join $saves]" ".endc" ".end"
    run_deck sweep $lines sweep.txt
    set sweep [read_table [file join [environment SIGNOFF_DIR] sweep.txt]]
    set levels [lmap volts [column $sweep v(vh)] {expr {($volts - $vrefn) / $lsb}}]
    set result {}
    foreach pair $signals {
        lassign $pair plus minus
        set values [lmap a [column $sweep $plus] b [column $sweep $minus] {expr {$a - $b}}]
        set crossings [crossing_levels $levels $values]
        set inside [lmap item $crossings {
            expr {[lindex $item 0] > 0.5 && [lindex $item 0] < 63.5 ? abs([lindex $item 1]) : [continue]}
        }]
        if {[llength $inside] == 0} {
            error "signal $plus - $minus never crosses zero inside the range"
        }
        lappend result [dict create crossings $crossings slope [tcl::mathfunc::min {*}$inside]]
    }
    return $result
}

# The coarse and range comparators that load vh in the converter, on the ladder's taps.
proc ::damfi::coarse_lines {} {
    set lines [list "* coarse and range comparators that load vh in the converter"]
    foreach tap {4 12 20 28 36 44 52 60 68} {
        set name [tap_name $tap]
        lappend lines "xc$name vh $name strobe c$name c${name}_b vdd 0 damfi_cmp_coarse"
    }
    lappend lines "xctm4 vh tm4 strobe ctm4 ctm4_b vdd 0 damfi_cmp_coarse_p"
    return $lines
}
