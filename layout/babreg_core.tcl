# babreg core layout

source [file join [file dirname [file normalize [info script]]] paint.tcl]

file mkdir build/layout/babreg_core
cd build/layout/babreg_core
foreach old [glob -nocomplain *.mag *.gds] { file delete $old }
load babreg_core
snap internal

# gate to poly contact centre of each generator, which sets where its pads land
set gtp [dict create n 0.275 nl 0.275 p 0.32 pl 0.32]
set model [dict create n sky130_fd_pr__nfet_01v8 nl sky130_fd_pr__nfet_01v8_lvt \
    p sky130_fd_pr__pfet_01v8 pl sky130_fd_pr__pfet_01v8_lvt]

set pitch 0.6
set tracks [dict create]
set spine_w [dict create]
set spine_x [dict create]

# record a terminal for the channel below or above
proc terminal {side net x y} {
    global row_terms
    lappend row_terms [list $side $net $x $y]
}

# MOS with gate contacts on top only; yb is the bottom of its diffusion
proc mos {kind w l nf nets x yb} {
    global gtp model
    lassign $nets drain gate source
    set cell [string map {. p} "${kind}_${w}_${l}_${nf}"]
    device_cell $cell [dict get $model $kind] \
        [list w $w l $l nf $nf guard 0 botc 0 topc 1]
    set g [dict get $gtp $kind]
    set p [expr {$l + 0.29}]
    # The generator centres its bounding box, which with pads on top only
    # sits (g + 0.035) / 2 above the middle of the diffusion.
    place $cell $x [expr {$yb + $w / 2.0 + ($g + 0.035) / 2.0}]
    for {set k 0} {$k <= $nf} {incr k} {
        set net [expr {$k % 2 ? $source : $drain}]
        terminal sd $net [expr {$x + ($k - $nf / 2.0) * $p}] $yb
    }
    for {set k 0} {$k < $nf} {incr k} {
        terminal gate $gate [expr {$x + ($k + 0.5 - $nf / 2.0) * $p}] \
            [expr {$yb + $w + $g}]
    }
    return [expr {$nf * $p + 0.29}]
}

# body tie: a contact column with metal1 over it
proc tap {kind net x yb h} {
    set y1 [expr {$yb + 0.2}]
    set y2 [expr {$yb + $h - 0.2}]
    rect [expr {$kind eq "n" ? "nsc" : "psc"}] [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
    rect li [expr {$x - 0.085}] [expr {$y1 - 0.08}] [expr {$x + 0.085}] [expr {$y2 + 0.08}]
    rect [expr {$kind eq "n" ? "nsd" : "psd"}] [expr {$x - 0.085}] [expr {$y1 - 0.12}] \
        [expr {$x + 0.085}] [expr {$y2 + 0.12}]
    box values [grid [expr {$x - 0.085}]]um [grid $y1]um [grid [expr {$x + 0.085}]]um [grid $y2]um
    sky130::mcon_draw vert
    terminal sd $net $x [expr {$y1 - 0.06}]
}

# res_high_po 0.35 as straight segments in series, both ends at the bottom
proc resistor {segments l nets x yb} {
    set cell [string map {. p} "r_${l}"]
    device_cell $cell sky130_fd_pr__res_high_po_0p35 [list w 0.35 l $l guard 0]
    set height [expr {$l + 4.16}]
    set step 1.2
    for {set k 0} {$k < $segments} {incr k} {
        set xs [expr {$x + $k * $step}]
        place $cell $xs [expr {$yb + $height / 2.0}]
        # join alternate heads on li
        if {$k > 0} {
            set y [expr {$k % 2 ? $yb + $height - 1.8 : $yb + 0.3}]
            rect li [expr {$xs - $step + 0.175}] $y [expr {$xs - 0.175}] [expr {$y + 1.5}]
        }
    }
    foreach net $nets xs [list $x [expr {$x + ($segments - 1) * $step}]] {
        rect li [expr {$xs - 0.175}] [expr {$yb - 1.2}] [expr {$xs + 0.175}] $yb
        box values [grid [expr {$xs - 0.085}]]um [grid [expr {$yb - 1.0}]]um \
            [grid [expr {$xs + 0.085}]]um [grid [expr {$yb - 0.2}]]um
        sky130::mcon_draw vert
        terminal sd $net $xs [expr {$yb - 1.06}]
    }
    return [expr {($segments - 1) * $step + 0.35}]
}

# Every row has its source and drain channel below and its gate channel above.
# Terminals drop to metal2 tracks on metal1 stubs, and metal3 spines on the left
# join the tracks of each net, so no two nets share a wire on any layer.
# draw the channels of one row: stubs, vias and tracks
proc channels {sd_top gate_bottom} {
    global row_terms tracks pitch
    set ytop $gate_bottom
    foreach side {sd gate} {
        set nets {}
        foreach t $row_terms {
            lassign $t s net
            if {$s eq $side && [lsearch $nets $net] < 0} { lappend nets $net }
        }
        set i 0
        foreach net $nets {
            if {$side eq "sd"} {
                set y [expr {$sd_top - 0.8 - $i * $pitch}]
            } else {
                set y [expr {$gate_bottom + 0.8 + $i * $pitch}]
            }
            set ytop [expr {max($ytop, $y + 0.5)}]
            set xmin 1e9
            set xmax -1e9
            foreach t $row_terms {
                lassign $t s n x yt
                if {$s ne $side || $n ne $net} continue
                rect m1 [expr {$x - 0.13}] [expr {min($y, $yt)}] [expr {$x + 0.13}] [expr {max($y, $yt)}]
                via 1 $x $y
                set xmin [expr {min($xmin, $x)}]
                set xmax [expr {max($xmax, $x)}]
            }
            dict lappend tracks $net [list $y $xmin $xmax]
            incr i
        }
    }
    set row_terms {}
    return $ytop
}

# one row of devices between its two channels
proc build_row {kind bulk items {ring 0}} {
    global ycursor xstart pitch row_terms nwells

    # count the source and drain nets to size the channel below
    set nets [list $bulk]
    set height 0
    set drop 0
    foreach item $items {
        lassign $item what
        if {$what eq "tap"} continue
        if {$what eq "mos"} {
            lassign $item - - w - - pins
            set ends [list [lindex $pins 0] [lindex $pins 2]]
            set height [expr {max($height, $w)}]
        } else {
            lassign $item - - l ends
            set height [expr {max($height, $l + 4.16)}]
            set drop 1.3
        }
        foreach net $ends {
            if {[lsearch $nets $net] < 0} { lappend nets $net }
        }
    }
    set margin [expr {$ring ? 1.0 : 0.0}]
    set depth [expr {0.8 + [llength $nets] * $pitch + $drop + $margin}]
    set yb [expr {$ycursor + $depth + 0.6}]

    # place the devices left to right
    set tie [expr {$kind eq "p" ? "n" : "p"}]
    set space [expr {$drop > 0 ? 1.0 : 0.6}]
    set x $xstart
    if {!$ring} {
        tap $tie $bulk $x $yb $height
        set x [expr {$x + 0.2 + $space}]
    }
    foreach item $items {
        lassign $item what
        if {$what eq "tap"} {
            tap $tie $bulk [expr {$x + 0.2}] $yb $height
            set x [expr {$x + 1.0}]
            continue
        }
        if {$what eq "mos"} {
            lassign $item - type w l nf pins
            set width [expr {$nf * ($l + 0.29) + 0.29}]
            mos $type $w $l $nf $pins [expr {$x + $width / 2.0}] $yb
        } else {
            lassign $item - segments l ends
            set width [resistor $segments $l $ends [expr {$x + 0.175}] $yb]
        }
        set x [expr {$x + $width + 0.6}]
    }
    set xend [expr {$x - 0.6}]
    if {!$ring} {
        tap $tie $bulk [expr {$xend + $space}] $yb $height
        set xend [expr {$xend + $space}]
    }

    # gate pads sit above the tallest diffusion
    set pads [expr {$yb + $height + 0.5}]
    set sd_top [expr {$yb - $drop}]

    if {$ring} {
        # guard ring on the bulk net, tied at both lower corners
        set x1 [expr {$xstart - 0.8}]
        set x2 [expr {$xend + 0.8}]
        set y1 [expr {$yb - 0.8}]
        set y2 [expr {$pads + 0.6}]
        box values [grid [expr {($x1 + $x2) / 2.0}]]um [grid [expr {($y1 + $y2) / 2.0}]]um \
            [grid [expr {($x1 + $x2) / 2.0}]]um [grid [expr {($y1 + $y2) / 2.0}]]um
        sky130::guard_ring [grid [expr {$x2 - $x1}]] [grid [expr {$y2 - $y1}]] \
            [dict merge $sky130::ruleset {plus_diff_type nsd plus_contact_type nsc sub_type nwell}]
        foreach xt [list $x1 $x2] {
            box values [grid [expr {$xt - 0.085}]]um [grid [expr {$y1 - 0.085}]]um \
                [grid [expr {$xt + 0.085}]]um [grid [expr {$y1 + 0.085}]]um
            sky130::mcon_draw vert
            terminal sd $bulk $xt [expr {$y1 - 0.145}]
        }
        set sd_top [expr {$y1 - 0.4}]
        set pads [expr {$y2 + 0.4}]
    } elseif {$kind eq "p"} {
        rect nwell [expr {$xstart - 0.6}] [expr {$yb - 0.6}] [expr {$xend + 0.6}] [expr {$yb + $height + 0.6}]
    }

    set ycursor [channels $sd_top $pads]
    puts "placed [llength $items] items at y = [format %.2f $yb] um"
}

set row_terms {}
set xstart 0.0
set ycursor 0.0

# error amplifier: output mirror units, l = 12
build_row n VSS {
    {mos nl 6 12 1 {s5 a1 VSS}}
    {mos nl 6 12 1 {s2 a2 VSS}}
    {tap}
    {mos nl 6 12 1 {s1 a1 VSS}}
    {mos nl 6 12 1 {s6 a2 VSS}}
    {tap}
    {mos nl 6 12 1 {s5 a1 VSS}}
    {mos nl 3 12 1 {xbn ybn VSS}}
}

# error amplifier: NMOS cascodes, power-down pull-downs
build_row n VSS {
    {mos nl 8 2 1 {a1 nbn s1}}
    {mos nl 8 2 1 {a2 nbn s2}}
    {mos nl 8 2 2 {GATE nbn s5}}
    {mos nl 8 2 1 {a3 nbn s6}}
    {mos nl 4 2 1 {ybn nbn xbn}}
    {mos n 0.42 0.15 1 {nbn PD VSS}}
    {mos n 0.42 0.15 1 {a1 PD VSS}}
    {mos n 0.42 0.15 1 {a2 PD VSS}}
}

# bias and compensation resistors
build_row n VSS {
    {res 2 1.5 {GATE mid}}
    {res 2 16.5 {yb ybm}}
    {res 4 13.75 {ybm IB_EA}}
    {res 8 15.625 {nbn ybn}}
    {res 16 15.625 {VB VH}}
}

# error amplifier: PMOS mirrors, tail copies around their reference
build_row p VIN {
    {mos pl 24 1.5 1 {tails yb VIN}}
    {mos pl 24 1.5 1 {ybs yb VIN}}
    {mos pl 24 1.5 1 {tails yb VIN}}
    {mos pl 12 1.5 1 {nbn yb VIN}}
    {tap}
    {mos pl 48 3 2 {t8 a3 VIN}}
    {mos pl 48 3 2 {t7 a3 VIN}}
    {mos pl 48 3 2 {t8 a3 VIN}}
}

# error amplifier: PMOS cascodes, power-down pull-ups
# The GATE pull-up sits next to the GATE spine and the other two at the far end,
# so that GATE's track barely grows. The inner taps keep every p-diffusion of the
# row within 15 um of a well tap (LU.3).
build_row p VIN {
    {mos pl 4 2 1 {GATE PDB VIN}}
    {mos pl 24 1.5 4 {yb ybm ybs}}
    {tap}
    {mos pl 24 1.5 8 {tail ybm tails}}
    {mos pl 48 3 2 {a3 ybm t7}}
    {tap}
    {mos pl 48 3 4 {GATE ybm t8}}
    {mos p 0.42 0.15 1 {a3 PDB VIN}}
    {mos p 0.42 0.15 1 {yb PDB VIN}}
}

# error amplifier input pair, ABBA with dummies
set units [list {mos pl 10 0.5 1 {tail tail tail}}]
for {set k 0} {$k < 8} {incr k} {
    lappend units {mos pl 10 0.5 1 {a1 VFB tail}} {mos pl 10 0.5 1 {a2 VR1 tail}} \
        {mos pl 10 0.5 1 {a2 VR1 tail}} {mos pl 10 0.5 1 {a1 VFB tail}}
}
lappend units {mos pl 10 0.5 1 {tail tail tail}}
build_row p tail $units 1

# enhancer: NMOS units on VH and VB, the OTA's 3:2:1 mirror, output
# M9, M10 and the X pull-down sit next to the spines, because every femtofarad
# of wiring on X slows the pull-down burst. The HOLD copy of M13 closes the
# mirror group, so that the group's own order is kept.
build_row n VSS {
    {mos n 1 0.25 1 {X X VSS}}
    {mos n 6 0.25 1 {GATE X VSS}}
    {mos n 0.42 0.15 1 {X PD VSS}}
    {tap}
    {mos n 2 2 1 {X VH VSS}}
    {mos n 2 2 1 {X VH VSS}}
    {mos n 2 2 1 {VB VB VSS}}
    {mos n 2 2 1 {X VH VSS}}
    {mos n 2 2 1 {Y VH VSS}}
    {mos n 2 2 1 {X VH VSS}}
    {mos n 2 2 1 {G4 VB VSS}}
    {mos n 2 2 1 {X VH VSS}}
    {tap}
    {mos n 2 2 1 {X VH VSS}}
    {mos n 2 2 1 {X VH VSS}}
    {mos n 2 2 1 {X VH VSS}}
    {mos n 2 2 1 {X VH VSS}}
    {mos n 2 2 1 {X VH VSS}}
    {tap}
    {mos n 2 2 1 {W W VSS}}
    {mos n 2 2 1 {Z W VSS}}
    {mos n 2 2 1 {W W VSS}}
    {mos n 2 2 1 {Z Z VSS}}
    {mos n 2 2 1 {G4 Z VSS}}
    {mos n 2 2 1 {Z W VSS}}
    {mos n 2 2 1 {W W VSS}}
    {mos n 2 2 1 {HOLD Z VSS}}
    {mos n 0.42 0.15 1 {HOLD PD VSS}}
}

# enhancer: PMOS units on IB and G4, hold, output
# The HOLD reference closes the IB group, so that the group's own order is kept,
# and its second, half-width unit sits past the tap, where LU.3 leaves room.
build_row p VIN {
    {mos p 4 2 1 {X G4 VIN}}
    {mos p 4 2 1 {X G4 VIN}}
    {mos p 4 2 1 {G4 G4 VIN}}
    {mos p 4 2 1 {X G4 VIN}}
    {mos p 4 2 1 {X G4 VIN}}
    {mos p 0.42 0.15 1 {G4 PDB VIN}}
    {tap}
    {mos p 4 2 1 {IB_SRE IB_SRE VIN}}
    {mos p 4 2 1 {Y IB_SRE VIN}}
    {mos p 4 2 1 {T IB_SRE VIN}}
    {mos p 4 2 1 {VB IB_SRE VIN}}
    {mos p 4 2 1 {T IB_SRE VIN}}
    {mos p 4 2 1 {Y IB_SRE VIN}}
    {mos p 4 2 1 {IB_SRE IB_SRE VIN}}
    {mos p 4 2 1 {HOLD IB_SRE VIN}}
    {mos p 1 0.15 1 {Y HOLD VIN}}
    {mos p 0.42 0.15 1 {IB_SRE PDB VIN}}
    {tap}
    {mos p 2 2 1 {HOLD IB_SRE VIN}}
    {mos p 2 0.25 1 {Y Y VIN}}
    {mos p 10 0.25 1 {GATE Y VIN}}
    {mos p 10 0.25 1 {GATE Y VIN}}
    {mos p 10 0.25 1 {GATE Y VIN}}
    {mos p 10 0.25 1 {GATE Y VIN}}
}

# enhancer OTA pair, ABBA with dummies
build_row p T {
    {mos pl 10 1 1 {T T T}}
    {mos pl 10 1 1 {Z VFB1 T}}
    {mos pl 10 1 1 {W VR2 T}}
    {mos pl 10 1 1 {W VR2 T}}
    {mos pl 10 1 1 {Z VFB1 T}}
    {mos pl 10 1 1 {T T T}}
} 1

# MIM columns: Cc above C3 and Cz above Cc, each split into equal units
set cap_step 1.6
set cap_units [dict create Cc {29.5 mid VOUT 6} C3 {16 VH VOUT 4} Cz {11.5 GATE mid 2}]
set spine_ports {VOUT VIN VSS GATE VR1 VFB VR2 VFB1 IB_EA IB_SRE PD PDB}
set ybottom -3.0

# stack the columns and note where each plate's strap runs
# The gap keeps the straps of facing plates on different nets apart.
set straps [dict create]
set caps {}
set ybase 0.0
foreach name {C3 Cc Cz} {
    lassign [dict get $cap_units $name] side top bottom count
    set half [expr {$count / 2.0 * ($side + $cap_step)}]
    set yc [expr {$ybase + 2.0 + $half}]
    dict lappend straps $top [expr {$yc + $half + 1.5}]
    dict lappend straps $bottom [expr {$yc - $half - 1.5}]
    lappend caps [list $name $side $top $bottom $yc $half $count]
    set ybase [expr {$yc + $half + 4.0}]
}

# span of every net that leaves its channel
set order {VOUT mid VH VSS GATE VIN}
foreach net [lsort [dict keys $tracks]] {
    if {[lsearch $order $net] < 0} { lappend order $net }
}
set spans [dict create]
foreach net $order {
    set ys {}
    if {[dict exists $tracks $net]} {
        foreach t [dict get $tracks $net] { lappend ys [lindex $t 0] }
    }
    if {[dict exists $straps $net]} { lappend ys {*}[dict get $straps $net] }
    if {[lsearch $spine_ports $net] >= 0} { lappend ys $ybottom }
    if {[llength $ys] > 1} {
        dict set spans $net [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
    }
}

# share a spine column between nets whose spans do not overlap
set widths [dict create GATE 2.0 VIN 1.0 VSS 1.0]
set columns {}
foreach net $order {
    if {![dict exists $spans $net]} continue
    lassign [dict get $spans $net] y1 y2
    set found -1
    if {![dict exists $widths $net] && [lsearch {VOUT mid VH} $net] < 0} {
        for {set c 0} {$c < [llength $columns]} {incr c} {
            lassign [lindex $columns $c] shared used
            if {!$shared} continue
            set free 1
            foreach span $used {
                if {$y1 < [lindex $span 1] + 1.5 && $y2 > [lindex $span 0] - 1.5} { set free 0 }
            }
            if {$free} { set found $c; break }
        }
    }
    if {$found < 0} {
        set shared [expr {![dict exists $widths $net] && [lsearch {VOUT mid VH} $net] < 0}]
        lappend columns [list $shared {} {}]
        set found [expr {[llength $columns] - 1}]
    }
    lassign [lindex $columns $found] shared used members
    lset columns $found [list $shared [concat $used [list [list $y1 $y2]]] [concat $members $net]]
}
set total 0.0
foreach column $columns {
    set net [lindex $column 2 0]
    set w [expr {[dict exists $widths $net] ? [dict get $widths $net] : 0.4}]
    set total [expr {$total + $w + 0.6}]
}
set x [expr {$xstart - 1.0 - $total}]
set spine_left $x
foreach column $columns {
    set net [lindex $column 2 0]
    set w [expr {[dict exists $widths $net] ? [dict get $widths $net] : 0.4}]
    foreach member [lindex $column 2] {
        dict set spine_x $member [grid [expr {$x + $w / 2.0}]]
        dict set spine_w $member $w
    }
    set x [expr {$x + $w + 0.6}]
}

# place the capacitor columns and run metal4 straps to the spines
foreach cap $caps {
    lassign $cap name side top bottom yc half count
    device_cell cap_$name sky130_fd_pr__cap_mim_m3_1 [list w $side l $side nx 1 ny $count]
    set xc [expr {$spine_left - 3.0 - $side / 2.0 - 0.93}]
    place cap_$name $xc $yc
    # top plate leaves from the north end, bottom plate from the south end
    foreach {net xs yend dir} [list $top [expr {$xc - 0.73}] [expr {$yc + $half}] 1 \
            $bottom [expr {$xc + $side / 2.0 + 0.67}] [expr {$yc - $half}] -1] {
        set ys [expr {$yend + $dir * 1.5}]
        rect m4 [expr {$xs - 0.5}] [expr {min($yend, $ys) - 0.5}] [expr {$xs + 0.5}] [expr {max($yend, $ys) + 0.5}]
        rect m4 [expr {$xs - 0.5}] [expr {$ys - 0.5}] [expr {[dict get $spine_x $net] + 0.5}] [expr {$ys + 0.5}]
        via 3 [dict get $spine_x $net] $ys
    }
}

# tracks, spines and their vias
foreach net $order {
    if {![dict exists $tracks $net]} continue
    foreach t [dict get $tracks $net] {
        lassign $t y xmin xmax
        if {[dict exists $spine_x $net]} {
            set xmin [dict get $spine_x $net]
            via 2 $xmin $y
        }
        rect m2 [expr {$xmin - 0.19}] [expr {$y - 0.19}] [expr {$xmax + 0.19}] [expr {$y + 0.19}]
    }
}
dict for {net span} $spans {
    set xs [dict get $spine_x $net]
    set half [expr {[dict get $spine_w $net] / 2.0}]
    rect m3 [expr {$xs - $half}] [expr {[lindex $span 0] - 0.2}] [expr {$xs + $half}] [expr {[lindex $span 1] + 0.2}]
}

# port labels at the foot of each spine, probe labels on X and Y
foreach net $spine_ports {
    label_at $net m3 [dict get $spine_x $net] $ybottom 1
}
foreach net {X Y} {
    label_at $net m3 [dict get $spine_x $net] [lindex [dict get $tracks $net] 0 0]
}

# write the views
puts "writing babreg_core.mag and babreg_core.gds in [pwd]"
select top cell
writeall force
gds write babreg_core
quit -noprompt
