# babreg layout paint helpers

# grid and paint, in um on the 5 nm grid
proc grid {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

proc via {n x y} {
    set half [dict get {1 0.13 2 0.14 3 0.16} $n]
    box values [grid [expr {$x - $half}]]um [grid [expr {$y - $half}]]um \
        [grid [expr {$x + $half}]]um [grid [expr {$y + $half}]]um
    if {$n == 1} {
        # Widen metal1 along the stub, not across it, so that the stubs of
        # l = 0.15 devices fit at their contact pitch.
        paint via1
        rect m1 [expr {$x - $half}] [expr {$y - $half - 0.05}] [expr {$x + $half}] [expr {$y + $half + 0.05}]
    } else {
        sky130::via${n}_draw
    }
}

proc label_at {name layer x y {port 0}} {
    box values [grid [expr {$x - 0.1}]]um [grid [expr {$y - 0.1}]]um \
        [grid [expr {$x + 0.1}]]um [grid [expr {$y + 0.1}]]um
    label $name c $layer
    if {$port} { port make }
}

# generate a device cell once, drawn about its own origin
proc device_cell {name type params} {
    if {[lsearch [cellname list allcells] $name] < 0} {
        cellname create $name
        pushstack $name
        box values 0 0 0 0
        sky130::${type}_draw [dict merge [sky130::${type}_defaults] $params]
        popstack
    }
}

# place a cell with its origin at x y
proc place {cell x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell child 0 0
}
