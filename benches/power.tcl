set here [file dirname [info script]]
source [file join $here .. scripts damfi measure.tcl]
source [file join $here .. scripts damfi bench.tcl]
source [file join $here converter.tcl]

# METERED TOP LEVEL
set groups {
    folders {xcore}
    extension {xext}
    bias {xbias}
    fine {xf0 xf1 xf2 xf3 xf4 xf5 xf6 xf7}
    coarse {xc0 xc1 xc2 xc3 xc4 xc5 xc6 xc7 xrh xrl}
    clock {xclk xth xenc}
}
set top [damfi::metered_top $groups]

# CONVERSIONS
set damfi::warmup 4
set levels {}
for {set i 0} {$i < 16} {incr i} {
    lappend levels [expr {$damfi::vrefn + (4 * $i + 2) * $damfi::lsb}]
}
set cells [file join [damfi::environment PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set encoder [list $cells build/encoder/damfi_encoder_hd.spice]
set meters [lmap group [dict keys $groups] {string cat "i(v.xadc.vmeter_" $group ")"}]
set run [damfi::converter_run power $levels $encoder \
    [concat {v(vdd) i(vdd) v(refp) i(vrefp) v(refn) i(vrefn)} $meters] $top]

# the window starts at the first hold edge after warm-up and spans 16 periods
set start [damfi::hold_time $damfi::warmup]
set stop [expr {$start + 16 * $damfi::period}]
set table [dict get $run table]
set watts [damfi::mean_power $table {{v(vdd) i(vdd)} {v(refp) i(vrefp)} {v(refn) i(vrefn)}} $start $stop]
set figures [dict create power_uw [format %.3f [expr {$watts * 1e6}]]]

# BREAKDOWN
# The ladder draws from the reference sources; the extension current copy from vdd.
set parts {}
foreach group [dict keys $groups] {
    dict set parts $group [damfi::mean_power $table [list [list v(vdd) i(v.xadc.vmeter_$group)]] $start $stop]
}
dict set parts ladder [expr {[dict get $parts extension] + \
    [damfi::mean_power $table {{v(refp) i(vrefp)} {v(refn) i(vrefn)}} $start $stop]}]
set accounted 0.0
foreach {name group} {folders_uw folders ladder_uw ladder bias_uw bias fine_comparators_uw fine
    coarse_comparators_uw coarse clock_encoder_uw clock} {
    dict set figures $name [format %.3f [expr {[dict get $parts $group] * 1e6}]]
    set accounted [expr {$accounted + [dict get $parts $group]}]
}
dict set figures unaccounted_uw [format %.3f [expr {($watts - $accounted) * 1e6}]]
damfi::print_figures $figures
