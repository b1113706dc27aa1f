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
# sees only the gates of the comparators, so they can go. Lines in ahead come before the blocks.
proc ::damfi::core_deck {title period {strobed 1} {ahead {}}} {
    variable vrefn
    variable vrefp
    set lines [deck_head $title {}]
    lappend lines "" "* SUPPLIES AND REFERENCES"
    lappend lines "vdd vdd 0 {vdd}"
    lappend lines "vrefp refp 0 $vrefp" "rrefp refp vrefp 100"
    lappend lines "vrefn refn 0 $vrefn" "rrefn refn vrefn 100"
    if {$strobed} {
        lappend lines "vclk clksrc 0 pulse(0 {vdd} 0 1n 1n [format %.4e [expr {$period / 2.0 - 1e-9}]] [format %.4e $period])"
        lappend lines "rclk clksrc clk 200"
    }

    lappend lines "" "* POWER-DOWN, HELD LOW" "vpd pd 0 0"

    if {[llength $ahead] > 0} {
        lappend lines "" {*}$ahead
    }

    lappend lines "" "* BLOCKS"
    set taps [lmap tap [ladder_taps] {tap_name $tap}]
    set odd [lmap tap [ladder_taps] {expr {$tap % 2 ? [tap_name $tap] : [continue]}}]
    lappend lines "xbias vtail pd vdd 0 damfi_bias"
    lappend lines "xext vrefn t72 pd vdd 0 damfi_extref"
    lappend lines "xlad vrefn vrefp t72 0 [join $taps]"
    lappend lines "+ damfi_ladder"
    lappend lines "xcore vh vtail vdd 0 [join $odd]"
    lappend lines "+ [join [lmap m {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {string cat n $m}]] damfi_core"
    if {!$strobed} {
        return $lines
    }
    lappend lines "vrst rst_n 0 {vdd}"
    lappend lines "xclk clk rst_n pd strobe coarse_strobe track track_b clk_enc rst_enc_n vdd 0 damfi_clkgen"
    lappend lines ".ic v(xclk.asleep)=0"
    for {set m 0} {$m < 8} {incr m} {
        lappend lines "xf$m n$m n[expr {$m + 8}] strobe fine$m fine${m}_b vtail pd vdd 0 damfi_cmp_fine"
    }
    lappend lines "* the hold capacitor that vh carries in the converter"
    for {set i 1} {$i <= 4} {incr i} {
        lappend lines "xch$i vh 0 sky130_fd_pr__cap_mim_m3_1 w=28 l=28"
    }
    lappend lines "* track and clock-encoder loads"
    lappend lines "ctrack track 0 60f" "ctrackb track_b 0 60f" "cenc clk_enc 0 20f"
    return $lines
}

proc ::damfi::control_lines {kind saves stop {step 1n} {table core.txt}} {
    list "" ".control" {*}[spice_settings $kind] "save [join $saves]" [tran_line $kind $step $stop] \
        "wrdata $table [join $saves]" "rusage all" ".endc" ".end"
}

# The eight comparator inputs as {plus minus} ring nodes.
proc ::damfi::ring_signals {} {
    lmap m {0 1 2 3 4 5 6 7} {list v(n$m) v(n[expr {$m + 8}])}
}

# Slow ramp of vh from tap -12 to tap 76, 10 mV per us after 20 us of start-up, past the fold
# boundaries at taps -8 and 72 that the range comparators need. A DC sweep would do, but the
# start-up branches make every DC point a hard solve. extra lists more vectors to keep.
proc ::damfi::sweep_job {{extra {}} {ahead {}}} {
    set saves [concat v(vh) {*}[ring_signals] $extra]
    set lines [core_deck "DAMFI ring transfer" 500e-9 0 $ahead]
    lappend lines "vvh vh 0 pwl(0 0.45 20u 0.45 130u 1.55)"
    lappend lines "" ".control" {*}[spice_settings sweep] "save [join $saves]" \
        [tran_line sweep 25n 130u 20u 25n] "wrdata sweep.txt [join $saves]" "rusage all" ".endc" ".end"
    list sweep $lines sweep.txt
}

proc ::damfi::sweep_table {{extra {}} {ahead {}}} {
    run_decks [list [sweep_job $extra $ahead]]
    return [read_table [file join [environment SIGNOFF_DIR] sweep.txt]]
}

# For each ring signal, its crossings as {level slope} in LSB and volts per LSB, and its smallest
# slope magnitude inside the range.
proc ::damfi::ring_sweep {{sweep {}}} {
    variable vrefn
    variable lsb
    if {$sweep eq ""} {
        set sweep [sweep_table]
    }
    set levels [lmap volts [column $sweep v(vh)] {expr {($volts - $vrefn) / $lsb}}]
    set result {}
    foreach pair [ring_signals] {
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

# Time constant of each ring signal from its decay 40 to 120 ns after a 1 LSB step of vh across
# one of its crossings, with the fine comparators held in reset as in the hold phase. Step m crosses
# tap 33 + m, which comparator m resolves, and vh is driven through 100 Ohm. Two full-scale steps,
# up and then down, follow the last of them and show the slow residue that is left after the ring
# has settled.
namespace eval ::damfi {
    variable ring_start 20e-6
    variable ring_spacing 1e-6
    variable residue_spacing 2e-6
}

proc ::damfi::ring_job {} {
    variable vrefn
    variable vrefp
    variable lsb
    variable ring_start
    variable ring_spacing
    variable residue_spacing
    set lines [lsearch -all -inline -not -glob [core_deck "DAMFI ring settling" 500e-9] "vclk *"]
    lappend lines "vclk clksrc 0 0"
    set levels {}
    set times {}
    for {set m 0} {$m <= 8} {incr m} {
        lappend levels [format %.6f [expr {$vrefn + (32.5 + $m) * $lsb}]]
        lappend times [expr {$ring_start + ($m - 1) * $ring_spacing}]
    }
    set last [expr {$ring_start + 8 * $ring_spacing}]
    lappend levels $vrefn $vrefp $vrefn
    lappend times $last [expr {$last + $residue_spacing}] [expr {$last + 2 * $residue_spacing}]
    lappend lines [pwl_steps vvh vhsource 0 $levels $times 1e-9] "rvh vhsource vh 100"
    set saves [concat {*}[ring_signals]]
    # a 5 ns step gave the same time constants as 1 ns within 0.05 ns, in a quarter of the time
    lappend lines {*}[control_lines ring $saves [expr {$last + 3 * $residue_spacing}] 5n ring.txt]
    list tau $lines ring.txt
}

# From the ring deck's table: the time constants (s) of the eight ring signals, and the slow residue
# after the full-scale steps up and down, extrapolated to the step. The sixteen residues share one
# time constant, found from their sum, each signed as it decays, at three points 0.5, 1.2 and 1.9 us
# after its step: with x = e^(-0.7 us / tau), x = (u2 - u3) / (u1 - u2), which needs no settled
# final value. Each signal's own final value then follows from the same three points. The first
# point lies past the strobe of a sample held right after the step, because until about 400 ns
# the ring's own decay and faster parts of the residue still add to it.
#
# The part of each step's residues that is proportional to the settled levels scales the whole
# ring, as a change of the tail current would, and moves no crossing; it is returned as a share
# (residue_gain_up, residue_gain_down). What is left is an offset of each signal (V), which does.
proc ::damfi::ring_settling {} {
    variable ring_start
    variable ring_spacing
    variable residue_spacing
    set table [read_table [file join [environment SIGNOFF_DIR] ring.txt]]
    set time [column $table time]
    set signals [lmap pair [ring_signals] {
        lassign $pair plus minus
        lmap a [column $table $plus] b [column $table $minus] {expr {$a - $b}}
    }]

    set taus {}
    foreach values $signals m {0 1 2 3 4 5 6 7} {
        set step [expr {$ring_start + $m * $ring_spacing}]
        set final [value_at $time $values [expr {$step + 0.95 * $ring_spacing}]]
        lappend taus [decay_tau $time $values $step 40e-9 120e-9 $final]
    }

    # residues
    set first 0.5e-6
    set spacing 0.7e-6
    set readings {}
    foreach k {1 2} {
        set step [expr {$ring_start + 8 * $ring_spacing + $k * $residue_spacing}]
        set points [lmap i {0 1 2} {expr {$step + $first + $i * $spacing}}]
        lappend readings [lmap values $signals {lmap t $points {value_at $time $values $t}}]
    }
    set sum {0.0 0.0 0.0}
    foreach reading [concat {*}$readings] {
        set sign [expr {[lindex $reading 0] < [lindex $reading 2] ? -1.0 : 1.0}]
        set sum [lmap part $sum value $reading {expr {$part + $sign * $value}}]
    }
    lassign $sum u1 u2 u3
    set ratio [expr {$u1 == $u2 ? 0.0 : ($u2 - $u3) / ($u1 - $u2)}]
    if {$ratio <= 0 || $ratio >= 1} {
        error "the ring's residue after the full-scale steps does not decay as one exponential"
    }
    set tau [expr {-$spacing / log($ratio)}]
    set result [dict create taus $taus residue_tau $tau]
    foreach direction {up down} steps $readings {
        set levels {}
        set residues {}
        foreach reading $steps {
            lassign $reading v1 v2 v3
            set settled [expr {$v3 - ($v2 - $v3) * $ratio / (1.0 - $ratio)}]
            lappend levels $settled
            lappend residues [expr {($v1 - $settled) * exp($first / $tau)}]
        }
        set product 0.0
        set squares 0.0
        foreach level $levels residue $residues {
            set product [expr {$product + $level * $residue}]
            set squares [expr {$squares + $level * $level}]
        }
        set gain [expr {$product / $squares}]
        dict set result residue_gain_$direction $gain
        dict set result residue_$direction [lmap level $levels residue $residues {
            expr {$residue - $gain * $level}
        }]
    }
    return $result
}

# Common sources of the 44 pairs, which are the drains of the folder tails. The extracted core is
# flat, and its nets keep the schematic's path with underscores (xf0_s0 for xf0.s0).
proc ::damfi::tail_nodes {} {
    set handle [open [environment SIGNOFF_NETLIST] r]
    set netlist [read $handle]
    close $handle
    set separator [expr {[regexp {\mxf0_sm2\M} $netlist] ? "_" : "."}]
    set nodes {}
    foreach folder {0 1 2 3} {
        foreach pair {m2 m1 0 1 2 3 4 5 6 7 8} {
            lappend nodes v(xcore.xf$folder${separator}s$pair)
        }
    }
    return $nodes
}

# The coarse and range comparators that load vh in the converter, on the ladder's taps.
proc ::damfi::coarse_lines {} {
    set lines [list "* coarse and range comparators that load vh in the converter"]
    foreach tap {4 12 20 28 36 44 52 60 68} {
        set name [tap_name $tap]
        lappend lines "xc$name vh $name coarse_strobe c$name c${name}_b pd vdd 0 damfi_cmp_coarse"
    }
    lappend lines "xctm4 vh tm4 coarse_strobe ctm4 ctm4_b pd vdd 0 damfi_cmp_coarse_p"
    return $lines
}
