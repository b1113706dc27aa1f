set out build/layout
file mkdir $out
snap internal

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc place {def x y} {
    getcell $def child 0 0 parent ${x}um ${y}um
}

proc device {name args} {
    load scratch_$name
    box 0 0 0 0
    magic::gencell sky130::[lindex $args 0] $name {*}[lrange $args 1 end]
    return [lindex [cellname list children scratch_$name] 0]
}

# vias with 0.5 um pads
proc via1 {x y} {
    rect m1 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.18}] [expr {$y - 0.18}] [expr {$x + 0.18}] [expr {$y + 0.18}]
}

# vertical wire of width 0.4 um from y1 to y2
proc vwire {layer x y1 y2} {
    rect $layer [expr {$x - 0.2}] [expr {min($y1, $y2)}] [expr {$x + 0.2}] [expr {max($y1, $y2)}]
}

# horizontal track of height 0.5 um centred on y
proc track {layer x1 x2 y} {
    rect $layer [expr {min($x1, $x2) - 0.25}] [expr {$y - 0.25}] [expr {max($x1, $x2) + 0.25}] [expr {$y + 0.25}]
}

# DEVICES
set pair_dev [device pair sky130_fd_pr__nfet_01v8_lvt w 17 l 1.25 nf 1 guard 0 topc 0 botc 1]
set pair_dummy_dev [device pair_dummy sky130_fd_pr__nfet_01v8_lvt w 17 l 1.25 nf 1 guard 0 topc 1 botc 0]
set tail_dev [device tail sky130_fd_pr__nfet_01v8 w 15.6 l 8 nf 1 guard 0 topc 1 botc 0]
set tail_dummy_dev [device tail_dummy sky130_fd_pr__nfet_01v8 w 15.6 l 8 nf 1 guard 0 topc 0 botc 1]
set load_dev [device load sky130_fd_pr__res_high_po_1p41 l 68.2 guard 0]
set ring_dev [device ring sky130_fd_pr__res_high_po_1p41 l 137.6 guard 0]

# FOLDER GEOMETRY
# eleven columns, each an A B B A pair over its own tail, and a dummy column at either end
set folder_width 135.0
set column_pitch 10.4
set first_column 15.0
set pair_pitch 2.2
set stripe 0.77                  ;# source and drain stripe centres from the gate centre
set tail_y 10.755
set pair_y 31.8
set vtail_y 19.5
set sbar_y 20.5
set vh_y 21.3
set ref_y 22.4
set outp_y 42.25
set outn_y 44.25
set vdd_y 45.55
set rp2_y 46.65
set rn2_y 47.75
set load_y 84.85
set rn13_y 121.95
set rp13_y 123.05
set load_pitch 3.0
set load_x0 56.5
set out_end 4.0                  ;# output tracks stop this far from the folder's edges

proc column_x {i} {
    global first_column column_pitch
    return [expr {$first_column + $i * $column_pitch}]
}

# FOLDER
load damfi_core_folder
set W $folder_width

# substrate ties along the bottom
rect psd 0 0 $W 1.5
rect psc 0.3 0.4 [expr {$W - 0.3}] 1.1
rect li 0.3 0.4 [expr {$W - 0.3}] 1.1
rect mcon 0.5 0.5 [expr {$W - 0.5}] 1.0
rect m1 0 0.2 $W 1.3

# more ties between the rows and above the pairs, to keep every diffusion within 15 um of one
rect psd 0 19.95 $W 20.85
rect psc 0.3 20.2 [expr {$W - 0.3}] 20.6
rect li 0.3 20.1 [expr {$W - 0.3}] 20.7
rect mcon 0.5 20.2 [expr {$W - 0.5}] 20.6
rect m1 0 20.0 $W 20.8
rect psd 0 41.0 $W 41.7
rect psc 0.3 41.2 [expr {$W - 0.3}] 41.5
rect li 0.3 41.1 [expr {$W - 0.3}] 41.6

# buses that abut the next folder
track m1 0.25 [expr {$W - 0.25}] $vtail_y
track m1 0.25 [expr {$W - 0.25}] $vh_y
track m2 0.25 [expr {$W - 0.25}] $vdd_y

set pair_bottom [expr {$pair_y - 8.345}]
set pair_top [expr {$pair_y + 8.655}]
set pad_bottom [expr {$pair_y - 8.735}]
set pad_top [expr {$pair_y - 8.505}]

for {set i 0} {$i < 11} {incr i} {
    set c [column_x $i]
    set odd [expr {($i - 2) % 2 != 0}]
    set ax1 [expr {$c - 1.5 * $pair_pitch}]
    set bx1 [expr {$c - 0.5 * $pair_pitch}]
    set bx2 [expr {$c + 0.5 * $pair_pitch}]
    set ax2 [expr {$c + 1.5 * $pair_pitch}]
    foreach x [list $ax1 $bx1 $bx2 $ax2] {
        place $pair_dev $x $pair_y
    }

    # sources shared between A and B, drains of B merged in the middle
    rect m1 [expr {$ax1 + $stripe - 0.115}] $pair_bottom [expr {$bx1 - $stripe + 0.115}] $pair_top
    rect m1 [expr {$bx2 + $stripe - 0.115}] $pair_bottom [expr {$ax2 - $stripe + 0.115}] $pair_top
    rect m1 [expr {$bx1 + $stripe - 0.115}] $pair_bottom [expr {$bx2 - $stripe + 0.115}] $pair_top

    # drains up to the output tracks (an even pair's A drain on outn)
    set a_drain_y [expr {$odd ? $outp_y : $outn_y}]
    set b_drain_y [expr {$odd ? $outn_y : $outp_y}]
    foreach x [list [expr {$ax1 - $stripe}] [expr {$ax2 + $stripe}]] {
        vwire m1 $x $pair_top $a_drain_y
        via1 $x $a_drain_y
    }
    vwire m1 $c $pair_top $b_drain_y
    via1 $c $b_drain_y

    # A gates to vh
    foreach x [list $ax1 $ax2] {
        rect m1 [expr {$x - 0.3}] [expr {$vh_y - 0.25}] [expr {$x + 0.3}] $pad_top
    }

    # B gates bridged and taken down to the tap pin on metal 3
    rect m1 [expr {$bx1 - 0.605}] $pad_bottom [expr {$bx2 + 0.605}] $pad_top
    vwire m1 $c $pad_top $ref_y
    via1 $c $ref_y
    via2 $c $ref_y
    vwire m3 $c 0 $ref_y

    # sources down to the tail
    set tail_drain [expr {$c + 4.145}]
    foreach x [list [expr {$c - $pair_pitch}] [expr {$c + $pair_pitch}]] {
        via1 $x [expr {$pair_bottom + 1.0}]
        vwire m2 $x $sbar_y [expr {$pair_bottom + 1.0}]
    }
    track m2 [expr {$c - $pair_pitch}] $tail_drain $sbar_y
    vwire m2 $tail_drain $sbar_y [expr {$tail_y + 5.0}]
    via1 $tail_drain [expr {$tail_y + 5.0}]

    # tail: gate up to vtail, source down to the rail
    place $tail_dev $c $tail_y
    rect m1 [expr {$c - 3.98}] [expr {$tail_y + 7.805}] [expr {$c + 3.98}] $vtail_y
    rect m1 [expr {$c - 4.26}] 1.0 [expr {$c - 4.03}] [expr {$tail_y - 7.9}]
}

# dummies tied to the rail at both ends of each row
foreach x [list [expr {[column_x 0] - 2.5 * $pair_pitch}] [expr {[column_x 10] + 2.5 * $pair_pitch}]] {
    place $pair_dummy_dev $x $pair_y
    rect m1 [expr {$x - 0.885}] [expr {$pair_y - 6.0}] [expr {$x + 0.885}] [expr {$pair_y + 8.735}]
    vwire m2 $x 0.75 [expr {$pair_y - 5.5}]
    via1 $x [expr {$pair_y - 5.5}]
    via1 $x 0.75
    via1 $x 20.4
    rect m1 [expr {$x - 0.885}] [expr {$pair_y + 8.5}] [expr {$x + 0.885}] 41.7
    rect mcon [expr {$x - 0.3}] 41.2 [expr {$x + 0.3}] 41.5
}
foreach i {-1 11} {
    set c [column_x $i]
    place $tail_dummy_dev $c $tail_y
    rect m1 [expr {$c - 4.26}] 1.0 [expr {$c + 4.26}] [expr {$tail_y - 7.3}]
}

# LOADS
# The units go P N N P P N N P, so both loads share one centroid. The heads at vdd, rp2, rn2
# and the outputs face the pairs.
set load_order {p1 n1 n2 p2 p3 n3 n4 p4}
set near {p1 vdd n1 vdd p2 rp2 p3 rp2 n2 rn2 n3 rn2 p4 outp n4 outn}
set far {p1 rp1 p2 rp1 n1 rn1 n2 rn1 p3 rp3 p4 rp3 n3 rn3 n4 rn3}
array set track_y [list vdd $vdd_y rp2 $rp2_y rn2 $rn2_y outp $outp_y outn $outn_y \
    rp1 $rp13_y rp3 $rp13_y rn1 $rn13_y rn3 $rn13_y]
array set near_net $near
array set far_net $far
set head_bottom [expr {$load_y - 36.15}]
set head_top [expr {$load_y + 36.15}]
foreach name $load_order {
    set x [expr {$load_x0 + [lsearch $load_order $name] * $load_pitch}]
    set unit_x($name) $x
    place $load_dev $x $load_y
    set y $track_y($near_net($name))
    vwire m1 $x $head_bottom $y
    via1 $x $y
    set y $track_y($far_net($name))
    vwire m1 $x $head_top $y
    via1 $x $y
}
foreach {net a b} {rp2 p2 p3 rn2 n2 n3 rp1 p1 p2 rp3 p3 p4 rn1 n1 n2 rn3 n3 n4} {
    track m2 $unit_x($a) $unit_x($b) $track_y($net)
}

# output tracks nearly as wide as the folder, so that a riser can stand anywhere beside the loads
track m2 [expr {$out_end + 0.25}] [expr {$W - $out_end - 0.25}] $outp_y
track m2 [expr {$out_end + 0.25}] [expr {$W - $out_end - 0.25}] $outn_y

# RING
# Half a of segment k sits at position k and half b at 31 - k, so every segment has its centroid
# at the middle of the row. Half a joins n(k) at the bottom, which faces the folders, to s(k) at
# the top, and half b joins s(k) to n(k+1).
set ring_pitch 3.0
set ring_head 70.85
set ring_track_pitch 1.1
load damfi_core_ring
for {set q 0} {$q < 32} {incr q} {
    set x [expr {$q * $ring_pitch}]
    place $ring_dev $x 0
    if {$q < 16} {
        set node $q
        set mid $q
    } else {
        set node [expr {(32 - $q) % 16}]
        set mid [expr {31 - $q}]
    }
    set y [expr {-$ring_head - 0.8 - $node * $ring_track_pitch}]
    vwire m1 $x [expr {-$ring_head + 1.0}] $y
    via1 $x $y
    lappend node_x($node) $x
    set y [expr {$ring_head + 0.8 + $mid * $ring_track_pitch}]
    vwire m1 $x [expr {$ring_head - 1.0}] $y
    via1 $x $y
    lappend mid_x($mid) $x
}
for {set k 0} {$k < 16} {incr k} {
    track m2 [lindex $node_x($k) 0] [lindex $node_x($k) 1] [expr {-$ring_head - 0.8 - $k * $ring_track_pitch}]
    track m2 [lindex $mid_x($k) 0] [lindex $mid_x($k) 1] [expr {$ring_head + 0.8 + $k * $ring_track_pitch}]
}

# CORE
# The ring stands above the middle of the folder row with its node tracks facing down.
load damfi_core
for {set f 0} {$f < 4} {incr f} {
    getcell damfi_core_folder child 0 0 parent [expr {$f * $folder_width}]um 0um
}
set ring_x 218.0
set ring_y 240.0
getcell damfi_core_ring child 0 0 parent ${ring_x}um ${ring_y}um

proc node_y {k} {
    global ring_y ring_head ring_track_pitch
    return [expr {$ring_y - $ring_head - 0.8 - $k * $ring_track_pitch}]
}

# ROUTES
# Folder f sends outp to n(2f) and outn to n(2f+8), up on metal 3, across on metal 4 and up again
# to the node track. Every route is route_length long, so each riser stands where the rest of that
# length puts it. The drop columns keep the risers off the loads and 12 um apart within a folder.
# The outp lines come first and the lines are 3 um apart, because the coupling between n(m) and
# n(m+8) counts twice in their difference.
set route_length 252.0
set line_y 127.0                 ;# lowest metal 4 line, above the load heads
set drop_column {0 2 8 10 2 29 10 21 4 8 12 12 6 25 14 17}
for {set f 0} {$f < 4} {incr f} {
    set side [expr {$f < 2 ? -1 : 1}]
    foreach k [list [expr {2 * $f}] [expr {2 * $f + 8}]] y0 [list $outp_y $outn_y] line [list $f [expr {$f + 4}]] {
        set x_drop [expr {$ring_x + ([dict get $drop_column $k] + 0.5) * $ring_pitch}]
        set y_node [node_y $k]
        set x_rise [expr {$x_drop + $side * ($route_length - ($y_node - $y0))}]
        set y4 [expr {$line_y + $line * 3.0}]
        via2 $x_rise $y0
        vwire m3 $x_rise $y0 $y4
        via3 $x_rise $y4
        track m4 $x_rise $x_drop $y4
        via3 $x_drop $y4
        vwire m3 $x_drop $y4 $y_node
        via2 $x_drop $y_node
    }
}

# PORT LABELS
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    port make
}
pin vss m1 0 0.2 0.5 1.3
pin vtail m1 0 [expr {$vtail_y - 0.25}] 0.5 [expr {$vtail_y + 0.25}]
pin vh m1 0 [expr {$vh_y - 0.25}] 0.5 [expr {$vh_y + 0.25}]
pin vdd m2 0 [expr {$vdd_y - 0.25}] 0.5 [expr {$vdd_y + 0.25}]
set taps {
    {tm15 tm7 t1 t9 t17 t25 t33 t41 t49 t57 t65}
    {tm13 tm5 t3 t11 t19 t27 t35 t43 t51 t59 t67}
    {tm11 tm3 t5 t13 t21 t29 t37 t45 t53 t61 t69}
    {tm9 tm1 t7 t15 t23 t31 t39 t47 t55 t63 t71}
}
for {set f 0} {$f < 4} {incr f} {
    for {set i 0} {$i < 11} {incr i} {
        set x [expr {$f * $folder_width + [column_x $i]}]
        pin [lindex $taps $f $i] m3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] 0.5
    }
}
for {set k 0} {$k < 16} {incr k} {
    set x [expr {$ring_x + [lindex [lsort -real $node_x($k)] 0]}]
    set y [node_y $k]
    pin n$k m2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# OUTPUT
select top cell
gds write $out/damfi_core.gds
quit -noprompt
