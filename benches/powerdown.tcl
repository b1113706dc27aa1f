set here [file dirname [info script]]
source [file join $here .. scripts damfi measure.tcl]
source [file join $here .. scripts damfi bench.tcl]
source [file join $here converter.tcl]
source [file join $here .. scripts startup_figures.tcl]

set period $damfi::period
set vdd [damfi::environment SIGNOFF_VDD]
set half [expr {$vdd / 2.0}]

# PD PHASES
# Offsets of PD rising after a CLK rising edge. The fine strobe lasts 19 ns at ff and 36 ns at
# ss, and the T/H closes 31 to 57 ns after the edge, so the regeneration and reset offsets follow
# the process. Every rise is checked against the strobe and track nets before it counts.
set scale [dict get {tt 1.0 ss 1.42 ff 0.77 sf 1.0 fs 1.0} [damfi::environment SIGNOFF_PROCESS]]
set offsets [dict create \
    strobe 2e-9 \
    regeneration [expr {6e-9 * $scale}] \
    reset [expr {33e-9 * $scale}] \
    track 150e-9]

# DECKS
# Each deck converts one level a whole number of LSB above VREFN plus half an LSB, holds PD high
# for 20 us from the fifth rising edge, and reads two conversions held 10 us or more after PD
# falls. With CLK stopped, CLK restarts exactly 10 us after PD falls. The high deck ends with a
# second PD rise in the regeneration phase.
set first_rise [expr {5 * $period}]
set decks [dict create \
    running [dict create code 37 phase strobe fall [expr {45 * $period + 200e-9}] standing {}] \
    low [dict create code 21 phase reset fall [expr {45 * $period}] standing 0] \
    high [dict create code 50 phase track fall [expr {45.5 * $period}] standing 1]]

set bits {v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5)}
# each comparator as {instance low high}: the nets of its latch that read low and high in reset
set comparators {}
foreach k {0 1 2 3 4 5 6 7} {
    lappend comparators [list xf$k fine$k fine${k}_b] [list xc$k coarse$k coarse${k}_b]
}
# PD takes the low range latch to in range, which is outn (range_lo) low at its own pins
lappend comparators {xrh range_hi range_hi_b} {xrl range_lo range_lo_b}
set taps {t65 t67 t68 t69 t71 t72}

set saves [concat $bits v(ovr) v(vdd) i(vdd) v(xadc.strobe) v(xadc.track) \
    i(v.xadc.vmeter_folders) i(v.xadc.vmeter_bias) i(v.xadc.vmeter_t72)]
foreach comparator $comparators {
    lassign $comparator instance low high
    lappend saves v(xadc.$low) v(xadc.$high)
}
foreach tap $taps {
    lappend saves v(xadc.$tap)
}

set top [damfi::metered_top {folders {xcore} bias {xbias}} {{xext t72}}]
set cells [file join [damfi::environment PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set encoder [list $cells build/encoder/damfi_encoder_hd.spice]

set jobs {}
dict for {name deck} $decks {
    set rise [expr {$first_rise + [dict get $offsets [dict get $deck phase]]}]
    set fall [dict get $deck fall]
    set restart [expr {$fall + 10e-6}]
    set level [expr {$damfi::vrefn + ([dict get $deck code] + 0.5) * $damfi::lsb}]

    # samples: before PD, those read before it rises; after PD, every falling edge that follows
    # the first rising edge after PD falls, until two are held 10 us or more after PD falls
    set pause {}
    if {[dict get $deck standing] ne ""} {
        set pause [list $rise $restart [dict get $deck standing]]
    }
    set edges [damfi::clock_edges [expr {$restart + 4e-6}] $pause]
    set falls {}
    set release {}
    foreach edge $edges {
        lassign $edge t next
        if {$next == 0} {
            lappend falls $t
        } elseif {$release eq "" && $t > $fall} {
            set release $t
        }
    }
    set samples {}
    set counted 0
    foreach t [lrange $falls 0 end-1] next [lrange $falls 1 end] {
        set read [expr {$next + 150e-9}]
        if {$t < 2 * $period || ($t < $rise && $read > $rise) || ($t > $rise && $t < $release)} continue
        set late [expr {$t >= $fall + 10e-6}]
        lappend samples [list $t $read $late]
        incr counted $late
        if {$counted == 2} break
    }
    set rises [list [list $rise [dict get $deck phase]]]
    set stop [expr {[lindex $samples end 1] + 10e-9}]
    set pulses [list [list $rise 1] [list $fall 0]]
    if {$name eq "high"} {
        set again [expr {[damfi::strobe_after $period $stop] + [dict get $offsets regeneration]}]
        lappend rises [list $again regeneration]
        lappend pulses [list $again 1]
        set stop [expr {$again + 20e-9}]
    }
    set kept {}
    foreach edge $edges {
        if {[lindex $edge 0] < $stop} {
            lappend kept $edge
        }
    }
    set options [dict create clock [damfi::edge_points 0 $kept] pd [damfi::edge_points 0 $pulses] stop $stop]
    dict set decks $name rises $rises
    dict set decks $name samples $samples
    dict set decks $name level $level
    dict set decks $name release $release
    dict set decks $name restart $restart

    set title "DAMFI power-down, CLK [expr {$name eq "running" ? "running" : "standing $name"}]"
    lappend jobs [list powerdown_$name \
        [damfi::converter_deck powerdown $title [list $level] $encoder $saves [list $level $level] \
             powerdown_$name.txt $top $options] \
        powerdown_$name.txt]
}
damfi::run_decks $jobs

# FIGURES
set wrong_codes 0
set latches_not_reset 0
set standby [dict create]
set wake [dict create bias {} tail {} extension {} taps {}]
dict for {name deck} $decks {
    set table [damfi::read_table [file join [damfi::environment SIGNOFF_DIR] powerdown_$name.txt]]
    set time [damfi::column $table time]
    set fall [dict get $deck fall]
    set expected [expr {int(floor(([dict get $deck level] - $damfi::vrefn) / $damfi::lsb))}]

    # codes
    foreach sample [dict get $deck samples] {
        lassign $sample hold read counted
        set code [lindex [damfi::codes_at $table $bits [list $read] $half] 0]
        set over [lindex [damfi::codes_at $table {v(ovr)} [list $read] $half] 0]
        set when [format "%.2f us" [expr {($hold - $fall) * 1e6}]]
        if {$counted} {
            if {$code != $expected || $over} {
                incr wrong_codes
            }
            puts "$name: held $when after PD falls: code $code ovr $over (expected $expected)"
        } elseif {$hold < $fall} {
            puts "$name: held before PD: code $code ovr $over (expected $expected)"
        } else {
            puts "$name: held $when after PD falls, waking: code $code ovr $over"
        }
    }

    # latches 10 ns after each PD rise
    foreach item [dict get $deck rises] {
        lassign $item rise phase
        set strobe [damfi::value_at $time [damfi::column $table v(xadc.strobe)] $rise]
        set track [damfi::value_at $time [damfi::column $table v(xadc.track)] $rise]
        set inside [dict get [dict create \
            strobe [expr {$strobe > $half}] \
            regeneration [expr {$strobe > $half}] \
            reset [expr {$strobe < $half && $track < $half}] \
            track [expr {$track > $half}]] $phase]
        if {!$inside} {
            error "$name: PD rose at [format %.4e $rise] outside the $phase phase (strobe $strobe V, track $track V)"
        }
        set check [expr {$rise + 10e-9}]
        set missed {}
        foreach comparator $comparators {
            lassign $comparator instance low high
            set p [damfi::value_at $time [damfi::column $table v(xadc.$low)] $check]
            set n [damfi::value_at $time [damfi::column $table v(xadc.$high)] $check]
            if {$p > $half || $n < $half} {
                lappend missed $instance
            }
        }
        foreach bit [concat $bits v(ovr)] {
            if {[damfi::value_at $time [damfi::column $table $bit] $check] > $half} {
                lappend missed $bit
            }
        }
        incr latches_not_reset [llength $missed]
        puts "$name: PD rose in the $phase phase, not reset 10 ns later: [expr {[llength $missed] ? [join $missed] : "none"}]"
    }

    # VDD current over the 2 us that end 100 ns before PD falls, four whole clock periods
    set to [expr {$fall - 100e-9}]
    set watts [damfi::mean_power $table {{v(vdd) i(vdd)}} [expr {$to - 2e-6}] $to]
    dict set standby $name [expr {$watts / $vdd * 1e6}]

    # wake-up with CLK stopped, from PD falling to the restart, against the values at the restart
    if {$name eq "running"} continue
    set restart [dict get $deck restart]
    set first [lsearch -real -sorted -bisect $time $fall]
    set last [lsearch -real -sorted -bisect $time $restart]
    set window [lrange $time $first $last]
    foreach {part column sign} {bias i(v.xadc.vmeter_bias) -1 tail i(v.xadc.vmeter_folders) -1
                                extension i(v.xadc.vmeter_t72) 1} {
        set values [lmap v [lrange [damfi::column $table $column] $first $last] {expr {$sign * $v}}]
        if {[lindex $values end] <= 0} {
            error "$name: no $part current at the restart"
        }
        dict lappend wake $part [startup::settle_time $window $values $fall 0.01]
    }
    # each tap within a tenth of an LSB
    foreach tap $taps {
        set values [lrange [damfi::column $table v(xadc.$tap)] $first $last]
        set band [expr {0.1 * $damfi::lsb / abs([lindex $values end])}]
        dict lappend wake taps [startup::settle_time $window $values $fall $band]
    }
}

set figures [dict create \
    standby_ua [format %.4f [tcl::mathfunc::max {*}[dict values $standby]]] \
    standby_running_ua [format %.4f [dict get $standby running]] \
    standby_low_ua [format %.4f [dict get $standby low]] \
    standby_high_ua [format %.4f [dict get $standby high]] \
    wrong_codes $wrong_codes \
    latches_not_reset $latches_not_reset]
foreach part {bias tail extension taps} {
    dict set figures wake_${part}_us [format %.3f [expr {[startup::worst [dict get $wake $part]] * 1e6}]]
}
damfi::print_figures $figures
