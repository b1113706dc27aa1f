set here [file dirname [info script]]
source [file join $here .. scripts damfi measure.tcl]
source [file join $here .. scripts damfi bench.tcl]
source [file join $here converter.tcl]
source [file join $here .. scripts startup_figures.tcl]

set period $damfi::period
set vdd [damfi::environment SIGNOFF_VDD]

# DECKS
# CLK runs for five periods, PD rises in the track phase and CLK then stands low to the end, so
# the bias starts with no clock activity around it. The wait after PD falls is twice the start-up
# row's 10 us, and the final currents are read at its end. No code is read here, so the largest
# time step is 20 ns rather than the converter decks' 5 ns.
set rise [expr {5 * $period + 150e-9}]
set wait 20e-6
set widths {50ns 50e-9 500ns 500e-9}

# The extracted core carries one vtail net to the gates of its 44 identical tails, whose drains
# stay in saturation, so the core's VDD current is 44 times each tail current and settles to 1 %
# when every tail does.
set top [damfi::metered_top {folders {xcore}}]
set cells [file join [damfi::environment PDK_ROOT] sky130A libs.ref sky130_fd_sc_hd spice sky130_fd_sc_hd.spice]
set encoder [list $cells build/encoder/damfi_encoder_hd.spice]
set level [expr {$damfi::vrefn + 37.5 * $damfi::lsb}]
set saves {v(vdd) i(v.xadc.vmeter_folders)}

set jobs {}
foreach {name width} $widths {
    set fall [expr {$rise + $width}]
    set stop [expr {$fall + $wait}]
    set edges [damfi::clock_edges $stop [list $rise $stop 0]]
    set options [dict create clock [damfi::edge_points 0 $edges] \
        pd [damfi::edge_points 0 [list [list $rise 1] [list $fall 0]]] stop $stop largest 20n]
    lappend jobs [list pdpulse_$name \
        [damfi::converter_deck pdpulse "DAMFI PD pulse of $name" [list $level] $encoder $saves \
             [list $level $level] pdpulse_$name.txt $top $options] \
        pdpulse_$name.txt]
}
damfi::run_decks $jobs

# START-UP
# A run whose final tail current is not within 10 % of the current before PD never started, and
# reads as a start-up far beyond any limit.
set figures [dict create]
set worst 0.0
foreach {name width} $widths {
    set table [damfi::read_table [file join [damfi::environment SIGNOFF_DIR] pdpulse_$name.txt]]
    set time [damfi::column $table time]
    set current [lmap i [damfi::column $table i(v.xadc.vmeter_folders)] {expr {-$i}}]

    set running [expr {[damfi::mean_power $table {{v(vdd) i(v.xadc.vmeter_folders)}} \
                            [expr {$rise - 150e-9 - $period}] [expr {$rise - 150e-9}]] / $vdd}]
    set fall [expr {$rise + $width}]
    set first [lsearch -real -sorted -bisect $time $fall]
    set window [lrange $time $first end]
    set values [lrange $current $first end]
    if {[startup::is_live [list [lindex $values end]] [list $running] 0.10]} {
        set settle [expr {[startup::settle_time $window $values $fall 0.01] * 1e6}]
    } else {
        set settle $startup::dead_settle_us
    }
    puts [format "PD pulse of %s: folder current %.3f uA before, %.3f uA at the end, start-up %.3f us" \
              $name [expr {$running * 1e6}] [expr {[lindex $values end] * 1e6}] $settle]
    dict set figures startup_${name}_us [format %.3f $settle]
    set worst [expr {max($worst, $settle)}]
}
dict set figures startup_us [format %.3f $worst]
damfi::print_figures $figures
