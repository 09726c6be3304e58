# babreg divider layout

source [file join [file dirname [file normalize [info script]]] paint.tcl]

# read the string from its netlist
# Lengths and tap nodes come from cells/babreg_divider.spice, which gen_divider.py
# writes, so the drawing and the netlist cannot disagree.
set handle [open cells/babreg_divider.spice]
set string {}
foreach line [split [read $handle] "\n"] {
    if {[regexp {^XR(\d+) (\S+) (\S+) VSS sky130_fd_pr__res_high_po w=2\.85 l=([0-9.]+)} \
            $line - index below above length]} {
        if {$index != [llength $string]} { error "string out of order at XR$index" }
        lappend string [list $below $above $length]
    }
}
close $handle
puts "read [llength $string] string units"

file mkdir build/layout/babreg_divider
cd build/layout/babreg_divider
foreach old [glob -nocomplain *.mag *.gds] { file delete $old }
load babreg_divider
snap internal
addpath $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag

# stack vias from metal1 to metal3
proc stack {x y} {
    via 1 $x $y
    via 2 $x $y
}


# set the array geometry
# Units stand at the generator's own 0.48 um spacing. Rows of an odd count
# end on the far head, so each row joins the next one straight above it.
# Rows are 7.7 um apart so that the implant (rpm) of the longest units in
# facing rows keeps its 0.84 um spacing, corners included.
set pitch_x 3.33
set pitch_y 7.7
set per_row 47
set rows [expr {([llength $string] + $per_row - 1) / $per_row}]
set strap_left [expr {-$pitch_x - 2.1}]
set strap_right [expr {$per_row * $pitch_x + 2.1}]

# make the unit cell of one length and note its half height
set half_height [dict create]
proc unit_cell {length} {
    global half_height
    set name divider_r_[string map {. p} $length]
    device_cell $name sky130_fd_pr__res_high_po_2p85 [list w 2.85 l $length guard 0]
    if {![dict exists $half_height $length]} {
        # head of 2.16 um at each end of a body 0.155 um short of l
        dict set half_height $length [expr {2.16 + ($length - 0.155) / 2.0}]
    }
    return $name
}

proc unit_x {column} { global pitch_x; return [expr {$column * $pitch_x}] }
proc row_y {row} { global pitch_y; return [expr {$row * $pitch_y}] }

# find the y span that the metal1 of neighbouring heads shares (side 1 is the top)
proc head_span {row side lengths} {
    global half_height
    set heights {}
    foreach length $lengths { lappend heights [dict get $half_height $length] }
    set low [expr {[tcl::mathfunc::max {*}$heights] - 2.0}]
    set high [expr {[tcl::mathfunc::min {*}$heights] - 0.2}]
    set yc [row_y $row]
    if {$side} {
        return [list [expr {$yc + $low}] [expr {$yc + $high}]]
    }
    return [list [expr {$yc - $high}] [expr {$yc - $low}]]
}

# join two neighbouring heads of a row on metal1
proc join_heads {row side column lengths} {
    lassign [head_span $row $side $lengths] y1 y2
    rect m1 [unit_x $column] $y1 [unit_x [expr {$column + 1}]] $y2
    return [expr {($y1 + $y2) / 2.0}]
}

# place the string as a serpentine, row 0 at the bottom
# Even rows run left to right. A unit at an even place in its row enters at
# its bottom head and leaves at its top head, and an odd one the other way.
set joints [dict create]
set lengths_at [dict create]
for {set k 0} {$k < [llength $string]} {incr k} {
    lassign [lindex $string $k] below above length
    set row [expr {$k / $per_row}]
    set place_in_row [expr {$k % $per_row}]
    set column [expr {$row % 2 ? $per_row - 1 - $place_in_row : $place_in_row}]
    place [unit_cell $length] [unit_x $column] [row_y $row]
    dict set lengths_at $row,$column $length
    set out_side [expr {$place_in_row % 2 == 0}]
    dict set joints $above [list $row $column $out_side]
}
set last_row [expr {$rows - 1}]
set last_used [expr {([llength $string] - 1) % $per_row}]

# place dummies at both ends of every row and past the end of the string
set dummy_length 1.375
for {set row 0} {$row < $rows} {incr row} {
    set columns [list -1 $per_row]
    if {$row == $last_row} {
        for {set c [expr {$last_used + 1}]} {$c < $per_row} {incr c} { lappend columns $c }
    }
    foreach column $columns {
        place [unit_cell $dummy_length] [unit_x $column] [row_y $row]
        dict set lengths_at $row,$column $dummy_length
    }
}
puts "placed $rows rows of $per_row units at [format %.2f $pitch_x] um by [format %.2f $pitch_y] um"

# join the heads along each row and up to the next row
set tap_y [dict create]
for {set k 0} {$k < [llength $string] - 1} {incr k} {
    lassign [lindex $string $k] below above
    lassign [dict get $joints $above] row column side
    set next_row [expr {($k + 1) / $per_row}]
    if {$next_row == $row} {
        set next_column [expr {$row % 2 ? $column - 1 : $column + 1}]
        set left [expr {min($column, $next_column)}]
        set y [join_heads $row $side $left \
            [list [dict get $lengths_at $row,$column] [dict get $lengths_at $row,$next_column]]]
        dict set tap_y $above [list $row $left $y]
    } else {
        lassign [head_span $row 1 [list [dict get $lengths_at $row,$column]]] y1
        lassign [head_span $next_row 0 [list [dict get $lengths_at $next_row,$column]]] - y2
        set x [unit_x $column]
        rect m1 [expr {$x - 1.0}] $y1 [expr {$x + 1.0}] $y2
    }
}

# tie the dummies and the foot of the string to VSS straps at both sides
for {set row 0} {$row < $rows} {incr row} {
    foreach side {0 1} {
        lassign [head_span $row $side [list $dummy_length]] y1 y2
        rect m1 [expr {$strap_left - 0.25}] $y1 [unit_x -1] $y2
        rect m1 [unit_x $per_row] $y1 [expr {$strap_right + 0.25}] $y2
        if {$row == $last_row} {
            for {set c [expr {$last_used + 1}]} {$c < $per_row} {incr c} {
                join_heads $row $side $c [list $dummy_length $dummy_length]
            }
        }
    }
}
join_heads 0 0 -1 [list $dummy_length [lindex $string 0 2]]
set array_top [expr {[row_y $last_row] + $pitch_y / 2.0}]
set bar_y [expr {-$pitch_y / 2.0 - 0.3}]
rect m1 [expr {$strap_left - 0.5}] [expr {$bar_y - 0.5}] $strap_left $array_top
rect m1 $strap_right [expr {$bar_y - 0.5}] [expr {$strap_right + 0.5}] $array_top

# line up the spines on the left
set spine_nets {VIN VSS D0 DB0 D1 DB1 D2 DB2 D3 DB3 D4 DB4}
set spine_x [dict create]
set spine_span [dict create]
set x0 [expr {$strap_left - 3.0 - ([llength $spine_nets] - 1) * 1.0}]
foreach net $spine_nets {
    dict set spine_x $net $x0
    set x0 [expr {$x0 + 1.0}]
}
proc reach {net y} {
    global spine_span
    if {[dict exists $spine_span $net]} {
        lassign [dict get $spine_span $net] y1 y2
        dict set spine_span $net [list [expr {min($y1, $y)}] [expr {max($y2, $y)}]]
    } else {
        dict set spine_span $net [list $y $y]
    }
}

# run a VSS bar under the array out to its spine
rect m1 [dict get $spine_x VSS] [expr {$bar_y - 0.5}] [expr {$strap_right + 0.5}] $bar_y
stack [dict get $spine_x VSS] [expr {$bar_y - 0.25}]
reach VSS [expr {$bar_y - 0.25}]

# take VOUT from the last unit up to the top edge
set block_top [expr {$array_top + 1.0}]
lassign [dict get $joints VOUT] row column side
lassign [head_span $row $side [list [dict get $lengths_at $row,$column]]] y1 y2
set x [unit_x $column]
stack $x [expr {($y1 + $y2) / 2.0}]
rect m3 [expr {$x - 0.3}] [expr {($y1 + $y2) / 2.0}] [expr {$x + 0.3}] $block_top

# find where the tap lines of each bank come down
# Bank A's lines run left of the gap between their units and bank B's right
# of it, so a line from one bank passes the other's joints clear.
set tap_x [dict create]
foreach bank {A B} offset {-0.6 0.6} {
    set xs {}
    for {set k 0} {$k < 32} {incr k} {
        lassign [dict get $tap_y T$bank$k] row left y
        set x [expr {[unit_x $left] + $pitch_x / 2.0 + $offset}]
        dict set tap_x T$bank$k [list $x $y]
        lappend xs $x
    }
    # The tree below puts its leaves one pitch apart, so the taps of a bank
    # must sit in one row at consecutive gaps.
    set step [expr {([lindex $xs 31] - [lindex $xs 0]) / 31.0}]
    if {abs(abs($step) - $pitch_x) > 1e-6} { error "bank $bank taps are not one row at consecutive gaps" }
}

# set the tree's gate nets and track pitch
set gate_nets {D0 DB0 D1 DB1 D2 DB2 D3 DB3 D4 DB4}
set track 0.6

# draw the tree of one bank as a tier, its leaves one pitch apart under its taps
proc tier {bank root top} {
    global tap_x gate_nets track spine_x block_right inverter_rows root_y

    # stack gate channel, p row, node channel, n row and gate channel from the top
    set gate_p [expr {$top - 0.8}]
    set yb_p [expr {$gate_p - 9 * $track - 0.7 - 8.32}]
    set ntap [expr {$yb_p - 0.6}]
    set level0 [expr {$yb_p - 1.4}]
    set yt_n [expr {$yb_p - 6.2}]
    set ptap [expr {$yt_n + 0.6}]
    set yb_n [expr {$yt_n - 8.0}]
    set gate_n [expr {$yb_n - 0.975}]
    lappend inverter_rows [expr {$yb_p + 0.5}] [expr {$yb_p + 4.6}] [expr {$yb_n + 0.5}] [expr {$yb_n + 4.6}]

    # order the leaves from left to right (bank A counts up, bank B down)
    set leaves {}
    for {set k 0} {$k < 32} {incr k} { lappend leaves [list [lindex [dict get $tap_x T$bank$k] 0] $k] }
    set leaves [lsort -real -index 0 $leaves]
    set descending [expr {[lindex $leaves 0 1] != 0}]
    set xline {}
    foreach leaf $leaves { lappend xline [lindex $leaf 0] }

    # list the switches as child, parent, x, n gate, p gate and level
    # A node over slots a to a + 2^m - 1 switches to its parent at the middle of
    # its span, and a leaf at its own tap.
    set switches {}
    foreach m {1 2 3 4 5} {
        set size [expr {1 << $m}]
        for {set a 0} {$a < 32} {incr a $size} {
            set j [expr {$descending ? (32 - $a) / $size - 1 : $a / $size}]
            set parent [expr {$m == 5 ? $root : "${bank}_L${m}_$j"}]
            foreach half {0 1} {
                set start [expr {$a + $half * $size / 2}]
                set child_index [expr {$descending ? 2 * $j + 1 - $half : 2 * $j + $half}]
                set bit [expr {$m - 1}]
                if {$bit == 0} {
                    set child T$bank$child_index
                    set x [expr {[lindex $xline $start] + 0.32}]
                } else {
                    set child "${bank}_L${bit}_$child_index"
                    set middle [expr {$start + $size / 4 - 1}]
                    set x [expr {([lindex $xline $middle] + [lindex $xline [expr {$middle + 1}]]) / 2.0 + 0.32}]
                }
                set high [expr {$child_index % 2}]
                set n_gate [expr {$high ? "D$bit" : "DB$bit"}]
                set p_gate [expr {$high ? "DB$bit" : "D$bit"}]
                lappend switches [list $child $parent $x $n_gate $p_gate $bit]
            }
        }
    }

    # place each switch as an n and p pair with shared stubs
    set spans [dict create]
    set gate_ends [dict create]
    foreach switch $switches {
        lassign $switch child parent x n_gate p_gate bit
        device_cell divider_nsw sky130_fd_pr__nfet_01v8_lvt {w 8 l 0.35 nf 1 guard 0 topc 0 botc 1}
        device_cell divider_psw sky130_fd_pr__pfet_01v8_lvt {w 8 l 0.35 nf 1 guard 0 topc 1 botc 0}
        place divider_nsw $x [expr {$yb_n + 4.0 - 0.155}]
        place divider_psw $x [expr {$yb_p + 4.0 + 0.1775}]
        foreach net [list $child $parent] xs [list [expr {$x - 0.32}] [expr {$x + 0.32}]] level [list $bit [expr {$bit + 1}]] {
            rect m1 [expr {$xs - 0.13}] $yt_n [expr {$xs + 0.13}] $yb_p
            set y [expr {$level0 - ($net eq $child && $bit == 0 ? 0 : $level) * $track}]
            via 1 $xs $y
            if {$net eq $child && $bit == 0} {
                via 2 $xs $y
                lassign [dict get $tap_x $net] xt yt
                rect m3 [expr {$xt - 0.15}] $y [expr {$xt + 0.15}] $yt
                stack $xt $yt
                label_at $net m3 $xt [expr {$top + 0.5}]
            } else {
                dict lappend spans $net $xs
            }
        }
        set y [expr {$gate_p - [lsearch $gate_nets $p_gate] * $track}]
        rect m1 [expr {$x - 0.13}] [expr {$yb_p + 8.32}] [expr {$x + 0.13}] $y
        via 1 $x $y
        dict lappend gate_ends p$p_gate $x
        set y [expr {$gate_n - [lsearch $gate_nets $n_gate] * $track}]
        rect m1 [expr {$x - 0.13}] $y [expr {$x + 0.13}] [expr {$yb_n - 0.275}]
        via 1 $x $y
        dict lappend gate_ends n$n_gate $x
    }

    # draw the node tracks, the root out to the right edge
    foreach net [dict keys $spans] {
        set xs [dict get $spans $net]
        set level [expr {$net eq $root ? 5 : [string index [lindex [split $net _] 1] 1]}]
        set y [expr {$level0 - $level * $track}]
        set x2 [expr {$net eq $root ? $block_right : [tcl::mathfunc::max {*}$xs] + 0.19}]
        rect m2 [expr {[tcl::mathfunc::min {*}$xs] - 0.19}] [expr {$y - 0.19}] $x2 [expr {$y + 0.19}]
        if {$net eq $root} { dict set root_y $root $y }
    }

    # run the gate tracks back to their spines
    foreach side {p n} base [list $gate_p $gate_n] dir {-1 -1} {
        foreach net $gate_nets {
            set y [expr {$base + $dir * [lsearch $gate_nets $net] * $track}]
            set xs [dict get $spine_x $net]
            rect m2 [expr {$xs - 0.19}] [expr {$y - 0.19}] [expr {[tcl::mathfunc::max {*}[dict get $gate_ends $side$net]] + 0.19}] [expr {$y + 0.19}]
            via 2 $xs $y
            reach $net $y
        }
    }

    # draw well taps along each row, tied at their left ends
    set x1 [expr {[lindex $xline 0] - 0.7}]
    set x2 [expr {[lindex $xline end] + 2.6}]
    foreach y [list $ntap $ptap] kind {n p} net {VIN VSS} {
        rect ${kind}sc $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
        rect ${kind}sd [expr {$x1 - 0.12}] [expr {$y - 0.085}] [expr {$x2 + 0.12}] [expr {$y + 0.085}]
        rect li [expr {$x1 - 0.7}] [expr {$y - 0.085}] [expr {$x2 + 0.08}] [expr {$y + 0.085}]
        box values [grid [expr {$x1 - 0.6}]]um [grid [expr {$y - 0.085}]]um [grid [expr {$x1 - 0.43}]]um [grid [expr {$y + 0.085}]]um
        sky130::mcon_draw
        set xs [dict get $spine_x $net]
        rect m1 $xs [expr {$y - 0.145}] [expr {$x1 - 0.45}] [expr {$y + 0.145}]
        stack $xs $y
        reach $net $y
    }
    rect nwell [expr {$x1 - 0.6}] [expr {$yb_p - 1.0}] [expr {$x2 + 0.6}] [expr {$yb_p + 8.65}]

    puts "placed bank $bank: [llength $switches] switch pairs from y = [format %.2f $gate_n] to [format %.2f $top]"
    return [expr {$gate_n - 9 * $track - 0.5}]
}

# place both tiers below the array, bank A first
set block_right [expr {$strap_right + 1.5}]
set inverter_rows {}
set root_y [dict create]
set bottom [tier A VFB [expr {$bar_y - 1.5}]]
set bottom [tier B VFB1 [expr {$bottom - 0.5}]]
set block_bottom [expr {$bottom - 1.0}]

# place the kit's inverters beside the trees, each with the kit's tap cell
set x_inverter [expr {[dict get $spine_x VIN] - 3.0}]
for {set bit 0} {$bit < 5} {incr bit} {
    set y [lindex $inverter_rows $bit]
    box values [grid [expr {$x_inverter - 0.46}]]um [grid $y]um [grid [expr {$x_inverter - 0.46}]]um [grid $y]um
    getcell sky130_fd_sc_hd__tapvpwrvgnd_1 child 0 0
    box values [grid $x_inverter]um [grid $y]um [grid $x_inverter]um [grid $y]um
    getcell sky130_fd_sc_hd__inv_1 child 0 0

    # tie the rails to VIN and VSS
    rect m1 [expr {$x_inverter + 1.38}] [expr {$y + 2.48}] [dict get $spine_x VIN] [expr {$y + 2.96}]
    stack [dict get $spine_x VIN] [expr {$y + 2.72}]
    reach VIN [expr {$y + 2.72}]
    rect m1 [expr {$x_inverter + 1.38}] [expr {$y - 0.24}] [dict get $spine_x VSS] [expr {$y + 0.24}]
    stack [dict get $spine_x VSS] $y
    reach VSS $y

    # bring input and output to their spines on metal2
    foreach net [list D$bit DB$bit] px {0.485 0.885} py {1.195 2.0} {
        set xp [expr {$x_inverter + $px}]
        set yp [expr {$y + $py}]
        box values [grid [expr {$xp - 0.085}]]um [grid [expr {$yp - 0.085}]]um \
            [grid [expr {$xp + 0.085}]]um [grid [expr {$yp + 0.085}]]um
        sky130::mcon_draw vert
        via 1 $xp $yp
        set xs [dict get $spine_x $net]
        rect m2 [expr {$xp - 0.2}] [expr {$yp - 0.17}] $xs [expr {$yp + 0.17}]
        via 2 $xs $yp
        reach $net $yp
    }
}

# draw the spines
foreach net {VIN VSS D0 D1 D2 D3 D4} { reach $net $block_bottom }
dict for {net span} $spine_span {
    set xs [dict get $spine_x $net]
    rect m3 [expr {$xs - 0.2}] [expr {[lindex $span 0] - 0.2}] [expr {$xs + 0.2}] [expr {[lindex $span 1] + 0.2}]
}

# label the ports in the order of the schematic
foreach net {VIN VSS} { label_at $net m3 [dict get $spine_x $net] $block_bottom 1 }
label_at VOUT m3 [unit_x [lindex [dict get $joints VOUT] 1]] [expr {$block_top - 0.2}] 1
foreach net {VFB VFB1} { label_at $net m2 [expr {$block_right - 0.2}] [dict get $root_y $net] 1 }
foreach net {D4 D3 D2 D1 D0} { label_at $net m3 [dict get $spine_x $net] $block_bottom 1 }

# write the views
puts "writing babreg_divider.mag and babreg_divider.gds in [pwd]"
# Write only this block's own cells. A plain writeall also rewrites the
# kit's standard cells in the PDK, where Magic drops part of their mask hints.
select top cell
set own {}
foreach cell [cellname list allcells] {
    if {$cell eq "babreg_divider" || [string match divider_* $cell]} { lappend own $cell }
}
writeall force {*}$own
gds write babreg_divider
quit -noprompt
