#!/usr/bin/env tclsh

proc fail {message} {
    puts stderr "encoder: $message"
    exit 1
}

# Runs a tool and returns its standard output, failing on a non-zero exit.
proc run {args} {
    if {[catch {exec -ignorestderr {*}$args 2>@1} output options]} {
        puts stderr $output
        fail "[lindex $args 0] failed"
    }
    return $output
}

# The one value printed as "name = N", or a failure when it is missing or repeated.
proc figure {log name} {
    set found [regexp -all -inline -line "^$name = (\\d+)\\s*$" $log]
    if {[llength $found] != 2} {
        puts stderr $log
        fail "no single '$name = N' line"
    }
    return [lindex $found 1]
}

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set temporary [expr {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""}]
if {$temporary} {
    set folder [run mktemp -d /tmp/encoder.XXXXXX]
} else {
    set folder [file normalize $env(SIGNOFF_DIR)]
    file mkdir $folder
}

# FUNCTION
run iverilog -g2012 -Wall -o $folder/encoder_tb.vvp rtl/damfi_encoder.sv tb/damfi_encoder_tb.sv
set log [run vvp -n $folder/encoder_tb.vvp]
set channel [open $folder/encoder_tb.log w]
puts $channel $log
close $channel
set cases [figure $log cases]
set failures [figure $log failures]
if {$cases == 0} {
    fail "the testbench ran no case"
}
if {$failures > 0} {
    puts stderr [join [lrange [split $log \n] 0 19] \n]
}

# RESET
run iverilog -g2012 -Wall -o $folder/encoder_reset_tb.vvp rtl/damfi_encoder.sv tb/damfi_encoder_reset_tb.sv
set log [run vvp -n $folder/encoder_reset_tb.vvp]
set channel [open $folder/encoder_reset_tb.log w]
puts $channel $log
close $channel
set unknown [figure $log reset_unknown_outputs]

if {$temporary} {
    file delete -force $folder
}

puts "cases = $cases"
puts "failures = $failures"
puts "reset_unknown_outputs = $unknown"
