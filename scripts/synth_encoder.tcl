yosys -import

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set liberty $kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set cell_spice $kit/spice/sky130_fd_sc_hd.spice
set out build/encoder
file mkdir $out

# SYNTHESIS
read_liberty -lib $liberty
read_slang rtl/damfi_encoder.sv --top damfi_encoder
hierarchy -check -top damfi_encoder
synth -top damfi_encoder -flatten
dfflibmap -liberty $liberty
# Probe and low-power cells are kept out, as in the platform dont-use list.
abc -liberty $liberty -dont_use *probe* -dont_use *lpflow*
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean
check -assert
tee -o $out/damfi_encoder_hd.stat stat -liberty $liberty
write_verilog -noattr -noexpr $out/damfi_encoder_hd.v
write_blif $out/damfi_encoder_hd.blif

# CELL PINS FROM THE KIT SPICE
set channel [open $cell_spice]
set text [string map [list "\n+" " "] [read $channel]]
close $channel
foreach line [split $text \n] {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name pins]} {
        set cell_pins($name) [regexp -all -inline {\S+} [lindex [split $pins =] 0]]
    }
}

# SPICE NETLIST
proc flat {net} {
    if {[regexp {^(\w+)\[(\d+)\]$} $net -> base bit]} {
        return $base$bit
    }
    return $net
}

set ports [list clk rst_n]
foreach bus {fine coarse} {
    for {set i 0} {$i < 8} {incr i} {
        lappend ports $bus$i
    }
}
lappend ports range_hi range_lo
for {set i 0} {$i < 6} {incr i} {
    lappend ports dout$i
}
lappend ports ovr

set channel [open $out/damfi_encoder_hd.blif]
set text [string map [list "\\\n" " "] [read $channel]]
close $channel

set cells {}
set declared {}
set internal 0
set unconnected 0
array set names {}
set lines [split $text \n]
for {set i 0} {$i < [llength $lines]} {incr i} {
    set words [regexp -all -inline {\S+} [lindex $lines $i]]
    switch -- [lindex $words 0] {
        .inputs - .outputs {
            foreach net [lrange $words 1 end] {
                lappend declared [flat $net]
                set names($net) [flat $net]
            }
        }
        .names {
            # Only the constant drivers may stay, and nothing may use them.
            if {[lindex $words 1] ni {$false $true $undef} || [llength $words] != 2} {
                error "direct connection left in the netlist: [lindex $lines $i]"
            }
        }
        .subckt - .gate {
            lappend cells [lrange $words 1 end]
        }
    }
}
if {[lsort $declared] ne [lsort $ports]} {
    error "ports differ from the expected list: $declared"
}

set body {}
set count 0
foreach cell $cells {
    set type [lindex $cell 0]
    if {![info exists cell_pins($type)]} {
        error "$type has no subcircuit in $cell_spice"
    }
    array unset pin
    foreach pair [lrange $cell 1 end] {
        lassign [split $pair =] name net
        if {$net in {$false $true $undef}} {
            error "$type uses the constant $net"
        }
        if {![info exists names($net)]} {
            set names($net) n[incr internal]
        }
        set pin($name) $names($net)
    }
    set nodes {}
    foreach name $cell_pins($type) {
        switch -- $name {
            VPWR - VPB {lappend nodes vdd}
            VGND - VNB {lappend nodes vss}
            default {
                if {[info exists pin($name)]} {
                    lappend nodes $pin($name)
                } else {
                    lappend nodes unconnected[incr unconnected]
                }
            }
        }
    }
    lappend body "x[incr count] [join $nodes] $type"
}

set channel [open $out/damfi_encoder_hd.spice w]
puts $channel ".subckt damfi_encoder [join $ports] vdd vss"
puts $channel [join $body \n]
puts $channel ".ends damfi_encoder"
close $channel
puts "damfi_encoder_hd.spice: $count cells"
