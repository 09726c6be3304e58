# babreg pass device layout

source [file join [file dirname [file normalize [info script]]] paint.tcl]

file mkdir build/layout/babreg_pass
cd build/layout/babreg_pass
foreach old [glob -nocomplain *.mag *.gds] { file delete $old }
load babreg_pass
snap internal

# via from the kit's own generator, enclosures included
proc kit_via {n x y} {
    set half [dict get {1 0.13 2 0.14 3 0.16} $n]
    box values [grid [expr {$x - $half}]]um [grid [expr {$y - $half}]]um \
        [grid [expr {$x + $half}]]um [grid [expr {$y + $half}]]um
    sky130::via${n}_draw
}

proc port_at {name layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c $layer
    port make
}

# One row of 200 fingers, so that every finger sits between the same two
# straps and both its gate bars hang off trees of one shape. Two rows would
# shorten the straps but run one row's straps past the other row's gates.
set nf 200
set pitch 0.48
set half_w 2.5
set xspan [expr {$nf * $pitch / 2.0}]

# rows, ring and tree tracks, from the row's centre line
set pad_y 2.82
set ring_x 48.8
set ring_y 3.6
set track0 4.4
set track_step 0.8

# Straps for 10 mA at 85 C, from the PDK's typical sheet resistances and
# their tc1: metal1 and metal2 0.149 ohm/sq, metal3 and metal4 0.057 ohm/sq.
# A column is 0.26 um of metal1 and metal2 over the 5 um finger (19 sq each,
# counted at half because the current enters along it) and 5.1 um of metal2
# on to its strap (20 sq), 3.6 ohm, so VIN's 101 columns and VOUT's 100 give
# 0.036 ohm each. A strap is 8 um of metal2, metal3 and metal4 in parallel
# (0.024 ohm/sq). Met at its middle, each 53 um half (6.6 sq, 0.16 ohm)
# gathers 5 mA along its length and drops 0.4 mV at its far end. From the
# VIN port to the VOUT port that is 0.72 mV in the columns and 0.8 mV in the
# straps, 1.5 mV (1.8 mV with the PDK's high sheet resistances).
set strap_gap 7.6
set strap_w 8.0
set x_left -52.0
set x_right 54.5

# place the pass transistor, every finger contacted top and bottom
# The kit alternates the gate contacts below l = 0.26 um, so min_allc is
# zeroed to get both ends, and the rows of pads are joined below.
device_cell pass_pfet sky130_fd_pr__pfet_01v8 \
    [list w 5 l 0.15 nf $nf guard 0 min_allc 0]
place pass_pfet 0 0

# draw the n-tap guard ring on VIN in a cell of its own
if {[lsearch [cellname list allcells] pass_ring] < 0} {
    cellname create pass_ring
    pushstack pass_ring
    box values 0 0 0 0
    sky130::guard_ring [expr {2 * $ring_x}] [expr {2 * $ring_y}] \
        [dict merge $sky130::ruleset {plus_diff_type nsd plus_contact_type nsc sub_type nwell viagt 100}]
    popstack
}
place pass_ring 0 0

# join the gate pads into bars on poly, li and metal1
set pad_x [expr {$xspan - $pitch / 2.0}]
foreach side {1 -1} {
    set y [expr {$side * $pad_y}]
    rect poly [expr {-$pad_x - 0.165}] [expr {$y - 0.165}] [expr {$pad_x + 0.165}] [expr {$y + 0.165}]
    rect li [expr {-$pad_x - 0.085}] [expr {$y - 0.085}] [expr {$pad_x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {-$pad_x - 0.145}] [expr {$y - 0.115}] [expr {$pad_x + 0.145}] [expr {$y + 0.115}]
}

# drop every column to metal2, VIN's up and VOUT's down
# The even columns, the two outer ones among them, are VIN, so the drain's
# junction lies wholly inside the row. VIN's columns tie the ring as they
# cross it.
for {set j 0} {$j <= $nf} {incr j} {
    set x [expr {($j - $nf / 2) * $pitch}]
    rect m1 [expr {$x - 0.13}] -$half_w [expr {$x + 0.13}] $half_w
    rect via1 [expr {$x - 0.13}] [expr {-$half_w + 0.1}] [expr {$x + 0.13}] [expr {$half_w - 0.1}]
    if {$j % 2 == 0} {
        rect m2 [expr {$x - 0.13}] [expr {-$half_w + 0.07}] [expr {$x + 0.13}] $strap_gap
        kit_via 1 $x $ring_y
    } else {
        rect m2 [expr {$x - 0.13}] -$strap_gap [expr {$x + 0.13}] [expr {$half_w - 0.07}]
    }
}

# Gate tree, one per bar: leaves in pairs on metal3 tracks, each pair fed at
# its middle from the next track out, so every leaf has the same length of
# wire back to the root. Top leaves sit on VOUT columns and bottom leaves on
# VIN columns, where no metal2 of the other net passes over the bar, so the
# two trees differ by one column (0.48 um of metal3) in their first arms.
proc gate_tree {side leaves} {
    global pad_y track0 track_step
    set y_pad [expr {$side * $pad_y}]
    set y_track [expr {$side * $track0}]
    # drop each leaf from its track to the bar
    foreach x $leaves {
        kit_via 1 $x [expr {$y_pad + $side * 0.06}]
        rect m2 [expr {$x - 0.13}] [expr {min($y_pad, $y_track)}] [expr {$x + 0.13}] [expr {max($y_pad, $y_track)}]
        kit_via 2 $x $y_track
    }
    set nodes $leaves
    set level 0
    while {[llength $nodes] > 1} {
        set y [expr {$side * ($track0 + $level * $track_step)}]
        set next {}
        foreach {xa xb} $nodes {
            rect m3 $xa [expr {$y - 0.2}] $xb [expr {$y + 0.2}]
            lappend next [expr {($xa + $xb) / 2.0}]
        }
        # jog from each new middle to the next track out
        set y_up [expr {$y + $side * $track_step}]
        foreach x $next {
            rect m3 [expr {$x - 0.2}] [expr {min($y, $y_up) - 0.2}] [expr {$x + 0.2}] [expr {max($y, $y_up) + 0.2}]
        }
        set nodes $next
        incr level
    }
    return [expr {$side * ($track0 + $level * $track_step)}]
}

# eight leaves a bar, about 25 fingers apart
set top_leaves {}
set bottom_leaves {}
foreach column {-87 -63 -37 -13 13 37 63 87} {
    lappend top_leaves [expr {$column * $pitch}]
}
foreach column {-88 -62 -38 -12 12 38 62 88} {
    lappend bottom_leaves [expr {$column * $pitch}]
}
set root_top [gate_tree 1 $top_leaves]
set root_bottom [gate_tree -1 $bottom_leaves]

# feed both roots from a trunk at the left edge, GATE at its middle
# The trunk faces the core, whose GATE spine is on metal3 too.
set trunk_x -50.6
rect m3 [expr {$trunk_x - 0.3}] [expr {$root_bottom - 0.2}] [expr {$trunk_x + 0.3}] [expr {$root_top + 0.2}]
foreach y [list $root_top $root_bottom] {
    rect m3 [expr {$trunk_x - 0.3}] [expr {$y - 0.2}] 0.2 [expr {$y + 0.2}]
}
rect m3 $x_left -0.5 $trunk_x 0.5

# straps on metal2, metal3 and metal4 along the top and bottom edges
foreach side {1 -1} {
    set y1 [expr {$side * $strap_gap}]
    set y2 [expr {$side * ($strap_gap + $strap_w)}]
    set ylo [expr {min($y1, $y2)}]
    set yhi [expr {max($y1, $y2)}]
    foreach layer {m2 m3 m4} { rect $layer $x_left $ylo $x_right $yhi }
    # keep via2 and via3 in separate halves, so that no via stands on another
    set ymid [expr {($ylo + $yhi) / 2.0}]
    rect via2 [expr {$x_left + 0.3}] [expr {$ylo + 0.3}] [expr {$x_right - 0.3}] [expr {$ymid - 0.3}]
    rect via3 [expr {$x_left + 0.3}] [expr {$ymid + 0.3}] [expr {$x_right - 0.3}] [expr {$yhi - 0.3}]
}

# discharge switch with its own p-tap ring, right of the well
set xd 51.5
set yd -3.5
device_cell pass_discharge sky130_fd_pr__nfet_01v8 {w 2 l 0.15 nf 1 guard 1 viagr 100}
place pass_discharge $xd $yd

# drain down to the VOUT strap
kit_via 1 [expr {$xd - 0.22}] $yd
rect m2 [expr {$xd - 0.35}] -$strap_gap [expr {$xd - 0.09}] $yd

# source across to the ring, ring out to VSS
rect m1 [expr {$xd + 0.22}] [expr {$yd - 0.2}] [expr {$xd + 0.79}] [expr {$yd + 0.2}]
kit_via 1 [expr {$xd + 0.79}] $yd
rect m2 [expr {$xd + 0.79}] [expr {$yd - 0.3}] $x_right [expr {$yd + 0.3}]

# widen the bottom gate pad, which no wire reaches, to metal1's minimum area
rect m1 [expr {$xd - 0.145}] [expr {$yd - 1.5}] [expr {$xd + 0.145}] [expr {$yd - 1.16}]

# gate from the top pad out to PD
set y_pd [expr {$yd + 3.0}]
kit_via 1 $xd [expr {$yd + 1.3}]
rect m2 [expr {$xd - 0.13}] [expr {$yd + 1.3}] [expr {$xd + 0.13}] [expr {$y_pd + 0.3}]
rect m2 [expr {$xd - 0.13}] [expr {$y_pd - 0.3}] $x_right [expr {$y_pd + 0.3}]

# label the ports at the block's edges, in the schematic's order
set y_top [expr {$strap_gap + $strap_w}]
port_at VIN m4 $x_left [expr {$y_top - 1.0}] $x_right $y_top
port_at VSS m2 [expr {$x_right - 0.6}] [expr {$yd - 0.3}] $x_right [expr {$yd + 0.3}]
port_at GATE m3 $x_left -0.5 [expr {$x_left + 0.6}] 0.5
port_at VOUT m4 $x_left -$y_top $x_right [expr {-$y_top + 1.0}]
port_at PD m2 [expr {$x_right - 0.6}] [expr {$y_pd - 0.3}] $x_right [expr {$y_pd + 0.3}]

# write the views
puts "writing babreg_pass.mag and babreg_pass.gds in [pwd]"
select top cell
writeall force
gds write babreg_pass
quit -noprompt
