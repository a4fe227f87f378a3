# pll_ring layout: four delay cells in a row, written to build/layout/pll_ring.gds

source [file join [file dirname [info script]] draw.tcl]

# Stages sit in the order 1, 2, 4, 3 at a 25.6 um pitch. Each stage apart from its switch pair is
# mirrored about its own centre: the p output and its bank on the left, the n output on the right.
# Distances in the half-stage procedures are measured outward from the centre (u), so one call
# draws both sides.

# MIM bottom plates on different nets must stay 1.2 um apart, which sets the stage pitch.
set pitch 25.6
set origin 13.8
set order {1 2 4 3}
set right [expr {$origin + 3.5 * $pitch}]

# rows
set y_tail 4.0
set y_switch 8.755
set y_dummy 8.6
set y_load 14.8
set y_out 15.0
set y_gate_b [expr {$y_switch + 1.12}]
set y_gate_a [expr {$y_gate_b + 0.6}]
set y_join_b 11.55
set y_join_a 10.95
set y_tie [expr {$y_dummy + 0.87}]
set y_track0 19.4
set track_pitch 1.0
set y_bar 27.8
set y_caps {31.0 35.8 40.6 45.4}
set y_bus 47.6
set y_bit [expr {$y_bus + 1.6}]
set y_band [list [expr {$y_bit + 1.7}] [expr {$y_bit + 2.3}] [expr {$y_bit + 2.9}]]
set y_rail [expr {$y_bit + 4.0}]
set y_res [expr {$y_rail + 13.78}]
set y_pull [list [expr {$y_res + 12.82}] [expr {$y_res + 13.42}] [expr {$y_res + 14.02}]]
set y_gate [expr {$y_res + 15.42}]
set y_feed [list [expr {$y_gate + 1.2}] [expr {$y_gate + 1.8}] [expr {$y_gate + 2.4}]]
set y_vdd [expr {$y_gate + 3.3}]
set top [expr {$y_vdd + 2.3}]

# band capacitor sizes (bits 0 to 2) and the fixed capacitor
set unit_sizes {2.5 2.58 2.71}
set fixed_size 1.15
set bit_width 1.3

# a rectangle given by distances u0..u1 from the stage centre, on the side given by sign
proc half {layer cx sign u0 y0 u1 y1} {
    rect $layer [expr {$cx + $sign * $u0}] $y0 [expr {$cx + $sign * $u1}] $y1
}

# Gate contacts on one end only and, where a strip must pass over them, on local interconnect
# alone, so that every source and drain strip can leave the device on metal 1 without a jog.
device pll_ring_switch nfet_01v8_lvt {w 2 l 0.15 guard 0 topc 1 botc 0 viagate 0}
device pll_ring_tail nfet_01v8 {w 5 l 1 nf 4 guard 0 topc 0 botc 1 viagate 0}
device pll_ring_load pfet_01v8_lvt {w 4 l 0.35 guard 0 topc 0 botc 1}
device pll_ring_dummy nfet_01v8 {w 1.5 l 0.15 guard 0 topc 1 botc 0 viagate 0}
device pll_ring_bit nfet_01v8_lvt [list w $bit_width l 0.15 guard 0 topc 1 botc 0 viagate 0]
foreach bit {0 1 2} size $unit_sizes {
    device pll_ring_unit$bit cap_mim_m3_1 [list w $size l $size]
}
device pll_ring_fixed cap_mim_m3_1 [list w $fixed_size l $fixed_size]
device pll_ring_pull res_xhigh_po_0p35 {l 20 guard 0}
device pll_ring_gate pfet_01v8_lvt {w 0.42 l 0.35 guard 0 topc 0 botc 1}

load pll_ring

# one half of a delay cell and its band capacitors
proc side {cx sign dummy} {
    global y_tail y_switch y_dummy y_load y_out y_caps y_bus y_bit y_band y_bar y_rail y_res y_pull
    global unit_sizes fixed_size bit_width

    # load pair: diode outside, load inside
    place pll_ring_load [expr {$cx + $sign * 3.2}] $y_load
    place pll_ring_load [expr {$cx + $sign * 1.6}] $y_load
    half m1 $cx $sign 1.805 [expr {$y_load - 1.82}] 2.995 [expr {$y_load + 2.18}]
    half m1 $cx $sign 2.765 [expr {$y_load - 2.255}] 3.2 [expr {$y_load - 1.6}]
    via1 [expr {$cx + $sign * 1.6}] [expr {$y_load - 2.14}]
    half m1 $cx $sign 3.405 [expr {$y_load + 2.18}] 3.635 17.4
    half m1 $cx $sign 1.165 [expr {$y_load + 2.18}] 1.395 17.4

    # output up to the channel and the capacitor tops
    via1 [expr {$cx + $sign * 2.4}] $y_out
    via2 [expr {$cx + $sign * 2.4}] $y_out
    half m3 $cx $sign 2.25 $y_out 2.55 $y_bar
    via3 [expr {$cx + $sign * 2.4}] $y_bar

    # converter input load, held in inversion from the output
    if {$dummy} {
        place pll_ring_dummy [expr {$cx + $sign * 4.6}] $y_dummy
        set inner [expr {$sign < 0 ? 2.055 : 2.535}]
        half li $cx $sign $inner [expr {$y_dummy + 0.785}] 4.765 [expr {$y_dummy + 0.955}]
        half m1 $cx $sign 4.265 1.0 4.495 [expr {$y_dummy - 0.905}]
        half m1 $cx $sign 4.705 1.0 4.935 [expr {$y_dummy - 0.905}]
    }

    # vbn tap of the tail gate line
    mcon [expr {$cx + $sign * 3.4}] 1.38
    via1 [expr {$cx + $sign * 3.4}] 1.38

    # capacitors: bank 2 outside; bank 0, bank 1 and the fixed one inside; bottom plates reached
    # on metal 2. The kit's MIM cell has its top plate centred 0.73 um off its origin.
    set orient [expr {$sign < 0 ? "" : "h"}]
    foreach y $y_caps inner {pll_ring_unit0 pll_ring_unit1 pll_ring_unit1 pll_ring_fixed} {
        place pll_ring_unit2 [expr {$cx + $sign * 9.5}] $y $orient
        place $inner [expr {$cx + $sign * 3.15}] $y $orient
    }
    lassign $y_caps c0 c1 c2 c3
    lassign $unit_sizes s0 s1 s2
    set outer [expr {$s2 / 2 + 0.93}]
    half m3 $cx $sign [expr {9.5 - $outer}] [expr {$c0 - $s2 / 2 - 0.2}] [expr {9.5 + $outer}] [expr {$c3 + $s2 / 2 + 0.2}]
    set inner [expr {$s1 / 2 + 0.93}]
    half m3 $cx $sign [expr {3.15 - $inner}] [expr {$c1 - $s1 / 2 - 0.2}] [expr {3.15 + $inner}] [expr {$c2 + $s1 / 2 + 0.2}]
    set outer [expr {$s2 / 2 - 0.195}]
    set inner [expr {$fixed_size / 2 - 0.195}]
    half m4 $cx $sign 2.2 [expr {$y_bar - 0.3}] [expr {10.23 + $outer}] [expr {$y_bar + 0.3}]
    half m4 $cx $sign [expr {3.88 - $inner}] [expr {$y_bar - 0.3}] [expr {3.88 + $inner}] [expr {$c3 + $inner}]
    half m4 $cx $sign [expr {10.23 - $outer}] [expr {$y_bar - 0.3}] [expr {10.23 + $outer}] [expr {$c3 + $outer}]

    # fixed capacitor's bottom plate up to the vss rail
    half m3 $cx $sign 4.15 $c3 4.45 $y_rail
    via2 [expr {$cx + $sign * 4.3}] $y_rail
    via1 [expr {$cx + $sign * 4.3}] $y_rail
    via2 [expr {$cx + $sign * 0.9}] $c0
    via2 [expr {$cx + $sign * 1.45}] $c1
    via2 [expr {$cx + $sign * 1.45}] $c2
    via2 [expr {$cx + $sign * 7.8}] $c3
    half m2 $cx $sign 0.8 $c0 1.0 $y_bus
    half m2 $cx $sign 1.35 $c1 1.55 $y_bus
    half m2 $cx $sign 7.7 $c3 7.9 $y_bus

    # bank switches: drains down to their bank, sources up to vss, gates on li to a band riser
    # The kit's cell puts the channel from w/2 + 0.155 below its origin to w/2 - 0.155 above.
    set half_width [expr {$bit_width / 2}]
    set banks {{0 {0.55} 1.0 0.9} {1 {2.8 1.6} 3.55 2.2} {2 {9.0 7.8 6.6 5.4} 9.75 7.0}}
    foreach bank $banks line {0.9 1.45 7.8} {
        lassign $bank band units riser pull
        foreach u $units {
            place pll_ring_bit [expr {$cx + $sign * $u}] $y_bit
            set drain [expr {$band == 0 ? $u + 0.22 : $u - 0.22}]
            set source [expr {$band == 0 ? $u - 0.22 : $u + 0.22}]
            half m1 $cx $sign [expr {$drain - 0.115}] [expr {$y_bus - 0.22}] [expr {$drain + 0.115}] [expr {$y_bit - $half_width - 0.155}]
            half m1 $cx $sign [expr {$source - 0.115}] [expr {$y_bit + $half_width - 0.155}] [expr {$source + 0.115}] [expr {$y_rail - 0.5}]
        }
        set first [lindex $units 0]
        set last [lindex $units end]
        set ends [list [expr {$line - 0.13}] [expr {$line + 0.13}]]
        foreach u $units {
            set drain [expr {$band == 0 ? $u + 0.22 : $u - 0.22}]
            lappend ends [expr {$drain - 0.115}] [expr {$drain + 0.115}]
        }
        set ends [lsort -real $ends]
        half m1 $cx $sign [lindex $ends 0] [expr {$y_bus - 0.22}] [lindex $ends end] [expr {$y_bus + 0.22}]
        via1 [expr {$cx + $sign * $line}] $y_bus
        set gates [lsort -real [list $riser [expr {$first - 0.165}] [expr {$first + 0.165}] [expr {$last - 0.165}] [expr {$last + 0.165}]]]
        half li $cx $sign [lindex $gates 0] [expr {$y_bit + $half_width + 0.035}] [lindex $gates end] [expr {$y_bit + $half_width + 0.205}]
        set xr [expr {$cx + $sign * $riser}]
        set yr [expr {$y_bit + $half_width + 0.3}]
        half li $cx $sign [expr {$riser - 0.165}] [expr {$y_bit + $half_width + 0.035}] [expr {$riser + 0.165}] $yr
        mcon $xr $yr
        set yb [lindex $y_band $band]
        half m1 $cx $sign [expr {$riser - 0.13}] $yr [expr {$riser + 0.13}] $yb
        via1 $xr $yb

        # plate pull: metal 3 from the bank up to its resistor, whose far end joins the bit's pull line
        set xp [expr {$cx + $sign * $pull}]
        set yp [expr {$y_res - 11.0}]
        via1 $xp $y_bus
        via2 $xp $y_bus
        rect m3 [expr {$xp - 0.15}] $y_bus [expr {$xp + 0.15}] $yp
        via2 $xp $yp
        via1 $xp $yp
        place pll_ring_pull $xp $y_res
        set yl [lindex $y_pull $band]
        rect m1 [expr {$xp - 0.13}] [expr {$y_res + 10.0}] [expr {$xp + 0.13}] $yl
        via1 $xp $yl
    }
}

# Switch pair, common centroid: fingers A B B A in one row, A driving the p output and B the n
# output. Each finger is a device of its own, so every drain is an end strip and both outputs
# carry the same diffusion. A's outer drains join on the lower metal 2 bar and B's inner drains
# on the upper one. With the bars the other way round B's drains would cross A's bar once less,
# but the p output came out 0.3 fF heavier than the n output in extraction.
proc switches {cx} {
    global y_tail y_switch y_gate_a y_gate_b y_join_a y_join_b y_tie y_load
    set top [expr {$y_switch + 0.845}]
    foreach u {-1.75 -0.65 0.65 1.75} {
        place pll_ring_switch [expr {$cx + $u}] $y_switch
    }

    # sources down to the tail
    foreach u {-1.53 -0.87 0.87 1.53} {
        rect m1 [expr {$cx + $u - 0.115}] [expr {$y_tail + 3.1}] [expr {$cx + $u + 0.115}] [expr {$y_switch - 1.155}]
    }

    # drain bars and the columns up to the loads
    foreach {u y} [list -1.97 $y_join_a 1.97 $y_join_a -0.43 $y_join_b 0.43 $y_join_b] {
        rect m1 [expr {$cx + $u - 0.115}] $top [expr {$cx + $u + 0.115}] $y
        via1 [expr {$cx + $u}] $y
    }
    rect m2 [expr {$cx - 2.53}] [expr {$y_join_a - 0.13}] [expr {$cx + 2.1}] [expr {$y_join_a + 0.13}]
    rect m2 [expr {$cx - 0.56}] [expr {$y_join_b - 0.13}] [expr {$cx + 2.83}] [expr {$y_join_b + 0.13}]
    via1 [expr {$cx - 2.4}] $y_join_a
    via1 [expr {$cx + 2.7}] $y_join_b
    rect m1 [expr {$cx - 2.515}] [expr {$y_join_a - 0.16}] [expr {$cx - 2.285}] [expr {$y_load - 1.82}]
    rect m1 [expr {$cx + 2.585}] [expr {$y_tie - 0.175}] [expr {$cx + 2.815}] [expr {$y_load - 1.82}]

    # The n column reaches down to the dummy's gate line because A's drain on the right is in
    # the way. On the left that line runs straight into A's outer drain.
    mcon [expr {$cx + 2.7}] $y_tie

    # B's gates are joined along the contact row and A's one row higher. B's line runs on to
    # 1.4 um either side so that the two inputs carry about the same li.
    rect li [expr {$cx - 1.415}] [expr {$y_gate_b - 0.085}] [expr {$cx + 1.415}] [expr {$y_gate_b + 0.085}]
    rect li [expr {$cx - 1.755}] [expr {$y_gate_a - 0.085}] [expr {$cx + 1.755}] [expr {$y_gate_a + 0.085}]
    foreach sign {-1 1} {
        rect li [expr {$cx + $sign * 1.585}] [expr {$y_gate_b - 0.085}] [expr {$cx + $sign * 1.755}] $y_gate_a
    }
    foreach {u y} [list -1.2 $y_gate_a 0 $y_gate_b] {
        mcon [expr {$cx + $u}] $y
        via1 [expr {$cx + $u}] $y
        via2 [expr {$cx + $u}] $y
    }

    # The input risers keep their places 0.6 um either side of the centre, clear of the output
    # risers, so both gate stacks step across to them on metal 3.
    rect m3 [expr {$cx - 1.4}] [expr {$y_gate_a - 0.2}] [expr {$cx - 0.45}] [expr {$y_gate_a + 0.2}]
    rect m3 [expr {$cx - 0.2}] [expr {$y_gate_b - 0.2}] [expr {$cx + 0.75}] [expr {$y_gate_b + 0.2}]
}

# delay cell: both halves, the switch pair, the tail and its gate line
proc stage {cx dummy} {
    global y_tail
    side $cx -1 $dummy
    side $cx 1 $dummy
    switches $cx
    place pll_ring_tail $cx $y_tail
    foreach u {-2.58 0 2.58} {
        rect m1 [expr {$cx + $u - 0.115}] 1.0 [expr {$cx + $u + 0.115}] [expr {$y_tail - 2.345}]
    }
    foreach u {-1.29 1.29} {
        rect m1 [expr {$cx + $u - 0.115}] [expr {$y_tail + 2.655}] [expr {$cx + $u + 0.115}] [expr {$y_tail + 2.8}]
    }
    rect m1 [expr {$cx - 2.295}] [expr {$y_tail + 2.8}] [expr {$cx + 2.295}] [expr {$y_tail + 3.1}]
    rect li [expr {$cx - 3.485}] [expr {$y_tail - 2.705}] [expr {$cx + 3.485}] [expr {$y_tail - 2.535}]
}

set centre {}
foreach number $order position {0 1 2 3} {
    set cx [expr {$origin + $position * $pitch}]
    dict set centre $number $cx
    stage $cx [expr {$number != 4}]
}

# Every ring node runs two stage pitches and 3 um on its own channel track, the longest hop,
# so that all eight nodes carry the same wire whatever the distance between their stages.
# The 1 um track pitch keeps the coupling between neighbouring nodes near 2.5 fF.
set tracks {
    s1p 1 -1 2 1
    s2p 2 -1 3 1
    s3p 3 -1 4 1
    op  4 -1 1 -1
    s1n 1 1 2 -1
    s2n 2 1 3 -1
    s3n 3 1 4 -1
    on  4 1 1 1
}
set length [expr {2 * $pitch + 3.0}]
set row 0
foreach {node from fromsign to tosign} $tracks {
    set y [expr {$y_track0 + $track_pitch * $row}]
    set xs [expr {[dict get $centre $from] + $fromsign * 2.4}]
    set xd [expr {[dict get $centre $to] + $tosign * 0.6}]
    set yd [expr {$tosign < 0 ? $y_gate_a : $y_gate_b}]
    set x0 [expr {min($xs, $xd)}]
    set x1 [expr {$x0 + $length}]
    if {$x1 > $right - 1.5} {
        set x1 [expr {max($xs, $xd)}]
        set x0 [expr {$x1 - $length}]
    }
    rect m2 $x0 [expr {$y - 0.1}] $x1 [expr {$y + 0.1}]
    via2 $xs $y
    via2 $xd $y
    rect m3 [expr {$xd - 0.15}] $yd [expr {$xd + 0.15}] $y
    if {$node eq "op" || $node eq "on"} {
        label_port $node m2 $x0 [expr {$y - 0.1}] [expr {$x0 + 0.4}] [expr {$y + 0.1}]
    }
    incr row
}

# straps across the four cells
set x0 1.5
set x1 [expr {$right - 1.5}]
rect m2 $x0 1.15 $x1 1.6
rect m2 $x0 [expr {$y_load - 2.35}] $x1 [expr {$y_load - 1.95}]
foreach y $y_band {
    rect m2 $x0 [expr {$y - 0.15}] $x1 [expr {$y + 0.15}]
}

# divider PMOS, one a bit, at the left end: gates up from the band straps on metal 3, drains to
# the feed lines, sources to a vdd line fed on metal 4 from the loads' n-well taps
set x_strap {2.05 2.8 3.55}
set x_gate {3.0 4.4 5.8}
set y_jog {58.0 57.0 56.0}
set x_divider {26.6 52.2 77.8}
foreach band {0 1 2} xs $x_strap xg $x_gate yj $y_jog yb $y_band yf $y_feed xd $x_divider {
    via1 $xs $yb
    via2 $xs $yb
    rect m3 [expr {$xs - 0.15}] $yb [expr {$xs + 0.15}] $yj
    rect m3 [expr {$xs - 0.15}] [expr {$yj - 0.15}] [expr {$xg + 0.15}] [expr {$yj + 0.15}]
    rect m3 [expr {$xg - 0.15}] $yj [expr {$xg + 0.15}] [expr {$y_gate - 0.53}]
    via2 $xg [expr {$y_gate - 0.53}]
    via1 $xg [expr {$y_gate - 0.53}]
    place pll_ring_gate $xg $y_gate
    rect m1 [expr {$xg - 0.435}] $y_gate [expr {$xg - 0.205}] $y_vdd
    rect m1 [expr {$xg + 0.205}] $y_gate [expr {$xg + 0.435}] $yf
    via1 [expr {$xg + 0.32}] $yf
    rect m2 [expr {$xg + 0.19}] [expr {$yf - 0.15}] [expr {$xd - 2.47}] [expr {$yf + 0.15}]
}

# pull lines across the block
foreach yl $y_pull {
    rect m2 6.3 [expr {$yl - 0.15}] [expr {$right - 1.5}] [expr {$yl + 0.15}]
}

# Each bit's divider stands between two stages: two resistors from the feed line down and up to
# the pull line, and three on down to the vss rail, joined end to end on metal 1.
foreach band {0 1 2} xd $x_divider yf $y_feed yl $y_pull {
    set strips {}
    foreach offset {-2.6 -1.3 0 1.3 2.6} {
        set x [expr {$xd + $offset}]
        lappend strips $x
        place pll_ring_pull $x $y_res
    }
    lassign $strips upper0 upper1 lower0 lower1 lower2
    set low [expr {$y_res - 11.0}]
    set high [expr {$y_res + 11.0}]
    foreach {x y} [list $upper0 $yf $upper1 $yl $lower0 $yl] {
        rect m1 [expr {$x - 0.13}] [expr {$y_res + 10.0}] [expr {$x + 0.13}] $y
        via1 $x $y
    }
    foreach {from to y} [list $upper0 $upper1 $low $lower0 $lower1 $low $lower1 $lower2 $high] {
        rect m1 [expr {$from - 0.13}] [expr {$y - 0.15}] [expr {$to + 0.13}] [expr {$y + 0.15}]
    }
    rect m1 [expr {$lower2 - 0.13}] [expr {$y_rail + 0.3}] [expr {$lower2 + 0.13}] [expr {$y_res - 10.0}]
}
rect nwell 2.1 [expr {$y_gate - 1.0}] 6.6 [expr {$y_vdd + 0.6}]
rect nsd 2.4 [expr {$y_vdd - 0.25}] 6.3 [expr {$y_vdd + 0.25}]
rect nsc 2.6 [expr {$y_vdd - 0.085}] 6.1 [expr {$y_vdd + 0.085}]
rect li 2.4 [expr {$y_vdd - 0.25}] 6.3 [expr {$y_vdd + 0.25}]
rect mcon 2.6 [expr {$y_vdd - 0.085}] 6.1 [expr {$y_vdd + 0.085}]
rect m1 1.35 [expr {$y_vdd - 0.25}] 6.3 [expr {$y_vdd + 0.25}]
foreach y [list 17.85 $y_vdd] {
    via1 1.6 $y
    via2 1.6 $y
    via3 1.6 $y
    rect m3 1.35 [expr {$y - 0.25}] 1.85 [expr {$y + 0.25}]
}
rect m4 1.45 17.85 1.75 $y_vdd

# n-well of the loads with its vdd taps
rect nwell $x0 12.2 $x1 18.6
rect nsd [expr {$x0 + 0.4}] 17.6 [expr {$x1 - 0.4}] 18.1
rect nsc [expr {$x0 + 0.6}] 17.765 [expr {$x1 - 0.6}] 17.935
rect li [expr {$x0 + 0.4}] 17.6 [expr {$x1 - 0.4}] 18.1
rect mcon [expr {$x0 + 0.6}] 17.765 [expr {$x1 - 0.6}] 17.935
rect m1 $x0 17.4 $x1 18.3

# p+ guard ring to vss, its lower side and a strip across it under the vss rails
set rail [list 0 [expr {$y_rail - 0.5}] $right [expr {$y_rail + 0.5}]]
guard_ring $right $top $rail

# ports
label_port vss m1 0.2 0.2 0.8 0.8
label_port vdd m1 $x0 17.5 [expr {$x0 + 0.5}] 18.2
label_port vbn m2 $x0 1.2 [expr {$x0 + 0.5}] 1.55
label_port vbp m2 $x0 [expr {$y_load - 2.3}] [expr {$x0 + 0.5}] [expr {$y_load - 2.0}]
foreach y $y_band name {band0 band1 band2} {
    label_port $name m2 $x0 [expr {$y - 0.1}] [expr {$x0 + 0.5}] [expr {$y + 0.1}]
}

select top cell
file mkdir build/layout
gds write build/layout/pll_ring.gds
quit -noprompt
