# Drawing procedures shared by the layout scripts

# Coordinates are rounded to Magic's 5 nm grid before they are drawn, so that a sum of offsets
# carrying floating-point noise lands on the grid point meant.
proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x0 y0 x1 y1} {
    lassign [lmap value [list $x0 $y0 $x1 $y1] {on_grid $value}] x0 y0 x1 y1
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

proc place {cell x y {orient ""}} {
    set x [on_grid $x]
    set y [on_grid $y]
    box values ${x}um ${y}um ${x}um ${y}um
    if {$orient eq ""} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orient child 0 0
    }
}

# contacts and vias, centred on x y
proc mcon {x y} {
    rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.145}] [expr {$y - 0.175}] [expr {$x + 0.145}] [expr {$y + 0.175}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m4 [expr {$x - 0.23}] [expr {$y - 0.23}] [expr {$x + 0.23}] [expr {$y + 0.23}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc label_port {name layer x0 y0 x1 y1} {
    box values ${x0}um ${y0}um ${x1}um ${y1}um
    label $name c $layer
    port make
}

# a device drawn once by the kit's generator in its own cell
proc device {cell kind params} {
    load $cell
    box values 0 0 0 0
    sky130::sky130_fd_pr__${kind}_draw [dict merge [sky130::sky130_fd_pr__${kind}_defaults] $params]
}

# p+ guard ring to vss around the cell, with any strips across it given as x0 y0 x1 y1
proc guard_ring {right top {strips {}}} {
    foreach {x0 y0 x1 y1} [list 0 0 $right 1.0 0 [expr {$top - 1.0}] $right $top 0 0 1.0 $top [expr {$right - 1.0}] 0 $right $top {*}$strips] {
        rect psd [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
        rect psc [expr {$x0 + 0.365}] [expr {$y0 + 0.365}] [expr {$x1 - 0.365}] [expr {$y1 - 0.365}]
        rect li [expr {$x0 + 0.2}] [expr {$y0 + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
        rect mcon [expr {$x0 + 0.365}] [expr {$y0 + 0.365}] [expr {$x1 - 0.365}] [expr {$y1 - 0.365}]
        rect m1 $x0 $y0 $x1 $y1
    }
}
