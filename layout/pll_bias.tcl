# pll_bias layout: replicas, amplifier, power-down and hold string, written to build/layout/pll_bias.gds

source [file join [file dirname [info script]] draw.tcl]

# The two replicas on the left copy the left half of a ring stage from layout/pll_ring.tcl: the
# same tail, switch fingers and loads at the same offsets from their centre line. Everything else
# stands in two rows, NMOS below with gates on top and PMOS above with gates below. Source and
# drain strips run straight to metal 2 tracks in the channel under the NMOS row (A) or over the
# PMOS row (C), gates to tracks in the channel between the rows (B), and metal 3 links join a
# net's tracks across channels. The hold string sits on top.

# the hold level's tap, as divN in circuits/pll_bias.spice
set tap 19

# replica rows, as in the ring
set y_tail 4.0
set y_switch 8.755
set y_load 14.8
set y_out 15.0
set y_join 10.95
set y_gate [expr {$y_switch + 1.12}]
set replicas {5.2 13.2}

# rows and channels
set x_start 18.4
set y_strap 1.375
set y_ntop 13.4
set y_pbottom 24.4
set y_rail 39.25
set track_pitch 0.7
set channels {
    A 2.2 {common mirror pmirror kick_supply pdb pd_mid holdb vctrl pass_mid tap}
    B 14.8 {vbn pmirror kick pd pdb hold vss prop vctrl vbp mirror holdb vdd}
    C 29.1 {mirror amp_supply vbn pcommon pmirror kick_supply pdb vbp vctrl pd_mid div0 holdb pass_mid tap}
    D 40.9 {tap div0}
}

# hold string: two rows of 18 units
set string_x 3.2
set string_pitch 2.6
set string_rows {45.3 51.9}
set top 55.9

# replica cells, exactly the ring's
device pll_bias_switch nfet_01v8_lvt {w 2 l 0.15 guard 0 topc 1 botc 0 viagate 0}
device pll_bias_tail nfet_01v8 {w 5 l 1 nf 4 guard 0 topc 0 botc 1 viagate 0}
device pll_bias_load pfet_01v8_lvt {w 4 l 0.35 guard 0 topc 0 botc 1}

# NMOS row: gate contacts on top; PMOS row: below. Gates on local interconnect only. The
# shape of each (w, l, fingers) is kept for placing it in its row.
set shape {}
foreach {cell kind w l nf} {
    pll_bias_ntail nfet_01v8 2.5 1 1
    pll_bias_npair nfet_01v8_lvt 4 0.5 2
    pll_bias_ndummy nfet_01v8_lvt 4 0.5 1
    pll_bias_nmirror nfet_01v8 4 1 1
    pll_bias_none nfet_01v8 1 0.15 1
    pll_bias_nmin nfet_01v8 0.42 0.15 1
    pll_bias_nhold nfet_01v8 0.5 0.15 1
    pll_bias_npass nfet_01v8_lvt 4 0.15 1
} {
    device $cell $kind [list w $w l $l nf $nf guard 0 topc 1 botc 0 viagate 0]
    dict set shape $cell [list $w $l $nf]
}
foreach {cell kind w l nf} {
    pll_bias_pmirror pfet_01v8_lvt 4 1 1
    pll_bias_ppair pfet_01v8_lvt 4 1 2
    pll_bias_pdummy pfet_01v8_lvt 4 1 1
    pll_bias_ptail pfet_01v8_lvt 4 0.35 1
    pll_bias_pswitch pfet_01v8 4 0.15 1
    pll_bias_pinv pfet_01v8 0.84 0.15 1
    pll_bias_pone pfet_01v8 1 0.15 1
    pll_bias_pmin pfet_01v8 0.42 0.15 1
    pll_bias_pcut pfet_01v8_hvt 4 0.15 1
    pll_bias_ppass pfet_01v8_lvt 4 0.35 4
} {
    device $cell $kind [list w $w l $l nf $nf guard 0 topc 0 botc 1 viagate 0]
    dict set shape $cell [list $w $l $nf]
}
device pll_bias_unit res_high_po_1p41 {l 1 guard 0}

load pll_bias

# track heights by channel and net
set track {}
foreach {channel first nets} $channels {
    set y $first
    foreach net $nets {
        dict set track $channel $net $y
        set y [expr {$y + $track_pitch}]
    }
}
set reach {}
proc touch {channel net x} {
    global reach
    set xs {}
    if {[dict exists $reach $channel $net]} {
        set xs [dict get $reach $channel $net]
    }
    dict set reach $channel $net [lappend xs $x]
}

# replica: the left half of a ring stage, switch fingers A only
proc replica {cx output gate} {
    global y_tail y_switch y_load y_out y_join y_gate y_strap track
    place pll_bias_tail $cx $y_tail
    foreach u {-2.58 0 2.58} {
        rect m1 [expr {$cx + $u - 0.115}] 1.0 [expr {$cx + $u + 0.115}] [expr {$y_tail - 2.345}]
    }
    foreach u {-1.29 1.29} {
        rect m1 [expr {$cx + $u - 0.115}] [expr {$y_tail + 2.655}] [expr {$cx + $u + 0.115}] [expr {$y_tail + 2.8}]
    }
    rect m1 [expr {$cx - 2.295}] [expr {$y_tail + 2.8}] [expr {$cx + 2.295}] [expr {$y_tail + 3.1}]
    rect li [expr {$cx - 3.485}] [expr {$y_tail - 2.705}] [expr {$cx + 3.485}] [expr {$y_tail - 2.535}]
    foreach u {-3.4 3.4} {
        mcon [expr {$cx + $u}] $y_strap
        via1 [expr {$cx + $u}] $y_strap
    }

    # switch fingers, gates to vdd
    set top [expr {$y_switch + 0.845}]
    foreach u {-1.75 1.75} {
        place pll_bias_switch [expr {$cx + $u}] $y_switch
    }
    foreach u {-1.53 1.53} {
        rect m1 [expr {$cx + $u - 0.115}] [expr {$y_tail + 3.1}] [expr {$cx + $u + 0.115}] [expr {$y_switch - 1.155}]
    }
    foreach u {-1.97 1.97} {
        rect m1 [expr {$cx + $u - 0.115}] $top [expr {$cx + $u + 0.115}] $y_join
        via1 [expr {$cx + $u}] $y_join
    }
    rect m2 [expr {$cx - 2.53}] [expr {$y_join - 0.13}] [expr {$cx + 2.1}] [expr {$y_join + 0.13}]
    via1 [expr {$cx - 2.4}] $y_join
    rect m1 [expr {$cx - 2.515}] [expr {$y_join - 0.16}] [expr {$cx - 2.285}] [expr {$y_load - 1.82}]
    rect li [expr {$cx - 1.915}] [expr {$y_gate - 0.085}] [expr {$cx + 1.915}] [expr {$y_gate + 0.085}]
    mcon $cx $y_gate
    rect m1 [expr {$cx - 0.115}] $y_gate [expr {$cx + 0.115}] 17.4

    # loads: diode outside, load inside
    place pll_bias_load [expr {$cx - 3.2}] $y_load
    place pll_bias_load [expr {$cx - 1.6}] $y_load
    rect m1 [expr {$cx - 2.995}] [expr {$y_load - 1.82}] [expr {$cx - 1.805}] [expr {$y_load + 2.18}]
    rect m1 [expr {$cx - 3.2}] [expr {$y_load - 2.255}] [expr {$cx - 2.765}] [expr {$y_load - 1.6}]
    rect m1 [expr {$cx - 3.635}] [expr {$y_load + 2.18}] [expr {$cx - 3.405}] 17.4
    rect m1 [expr {$cx - 1.395}] [expr {$y_load + 2.18}] [expr {$cx - 1.165}] 17.4
    set yg [expr {$y_load - 2.14}]
    via1 [expr {$cx - 1.6}] $yg
    if {$gate eq $output} {
        rect m2 [expr {$cx - 2.53}] [expr {$yg - 0.16}] [expr {$cx - 1.47}] [expr {$yg + 0.16}]
        via1 [expr {$cx - 2.4}] $yg
    } else {
        rect m2 [expr {$cx - 1.73}] [expr {$yg - 0.16}] [expr {$cx - 0.46}] [expr {$yg + 0.16}]
        via2 [expr {$cx - 0.6}] $yg
        set yt [dict get $track B $gate]
        rect m3 [expr {$cx - 0.75}] $yg [expr {$cx - 0.45}] $yt
        via2 [expr {$cx - 0.6}] $yt
        touch B $gate [expr {$cx - 0.6}]
    }

    # output up to its track
    via1 [expr {$cx - 2.4}] $y_out
    via2 [expr {$cx - 2.4}] $y_out
    set yt [dict get $track B $output]
    rect m3 [expr {$cx - 2.55}] $y_out [expr {$cx - 2.25}] $yt
    via2 [expr {$cx - 2.4}] $yt
    touch B $output [expr {$cx - 2.4}]
}

lassign $replicas cx1 cx2
replica $cx1 prop vctrl
replica $cx2 vbp vbp

# A device of the rows: the gate's riser goes to channel B, each strip to its net's track in
# channel A (NMOS) or C (PMOS), or to the vss guard or the vdd rail.
set risers {}
proc mos {cell x nets {gate_offset 0}} {
    global shape track y_ntop y_pbottom y_strap y_rail risers
    lassign [dict get $shape $cell] w l nf
    set pitch [expr {$l + 0.29}]
    set nmos [string match pll_bias_n* $cell]
    if {$nmos} {
        set yc [expr {$y_ntop - $w / 2.0 + 0.155}]
        set edge [expr {$y_ntop - $w}]
        set contact [expr {$y_ntop + 0.275}]
        set side 1
    } else {
        set yc [expr {$y_pbottom + $w / 2.0 - 0.18}]
        set edge [expr {$y_pbottom + $w}]
        set contact [expr {$y_pbottom - 0.32}]
        set side -1
    }
    place $cell $x $yc
    set left [expr {$x - $nf * $pitch / 2.0}]
    set right [expr {$x + $nf * $pitch / 2.0}]

    # gate
    set gate [lindex $nets 0]
    set xg [expr {$x + $gate_offset}]
    rect li [expr {min($left - 0.085, $xg - 0.165)}] [expr {$contact - 0.085}] [expr {max($right + 0.085, $xg + 0.165)}] [expr {$contact + 0.085}]
    set ym [expr {$contact + $side * 0.35}]
    rect li [expr {$xg - 0.165}] $contact [expr {$xg + 0.165}] [expr {$ym + $side * 0.085}]
    mcon $xg $ym
    set yt [dict get $track B $gate]
    rect m1 [expr {$xg - 0.115}] $ym [expr {$xg + 0.115}] $yt
    via1 $xg $yt
    touch B $gate $xg
    lappend risers [list $nmos $xg $ym $yt $gate]

    # strips
    foreach net [lrange $nets 1 end] k [lsearch -all [lrange $nets 1 end] *] {
        set xs [expr {$left + $k * $pitch}]
        if {$net eq "vss" && $nmos} {
            set end 1.0
        } elseif {$net eq "vdd" && !$nmos} {
            set end $y_rail
        } elseif {$net eq "vbn" && $nmos} {
            set end $y_strap
        } else {
            set end [dict get $track [expr {$nmos ? "A" : "C"}] $net]
        }
        rect m1 [expr {$xs - 0.115}] $edge [expr {$xs + 0.115}] $end
        if {$net ni {vss vdd}} {
            via1 $xs $end
            touch [expr {$nmos ? "A" : "C"}] $net $xs
        }
    }
}

# a row: cells left to right, 1.2 um from one cell's last strip to the next cell's first
proc row {start entries} {
    global shape
    set x $start
    set placed {}
    foreach entry $entries {
        lassign $entry cell nets offset
        if {$offset eq ""} {set offset 0}
        lassign [dict get $shape $cell] w l nf
        set half [expr {$nf * ($l + 0.29) / 2.0}]
        set x [expr {$x + $half}]
        mos $cell $x $nets $offset
        lappend placed $x
        set x [expr {$x + $half + 1.2}]
    }
    return $placed
}

# NMOS row: amplifier tail, input pair A B B A between dummies, PMOS pair's mirror, kick follower,
# power-down, hold inverter and the NMOS pass gates. The pass gates' risers stand 0.45 um right of
# their centres, clear of the pd risers that come down from the PMOS row above them.
set nmos_row {
    {pll_bias_ntail {vbn vss common}}
    {pll_bias_ndummy {vss vss vss}}
    {pll_bias_npair {prop common mirror common}}
    {pll_bias_npair {vctrl common vbn common}}
    {pll_bias_npair {vctrl common vbn common}}
    {pll_bias_npair {prop common mirror common}}
    {pll_bias_ndummy {vss vss vss}}
    {pll_bias_nmirror {pmirror vss pmirror}}
    {pll_bias_nmirror {pmirror vbn vss}}
    {pll_bias_none {kick kick_supply vbn}}
    {pll_bias_none {pd vbn vss}}
    {pll_bias_nmin {pd pdb vss}}
    {pll_bias_nmin {pdb vss pd_mid}}
    {pll_bias_nhold {hold vss holdb}}
    {pll_bias_npass {hold vctrl pass_mid} 0.45}
    {pll_bias_npass {hold pass_mid vctrl} 0.45}
    {pll_bias_npass {hold pass_mid tap} 0.45}
    {pll_bias_npass {hold tap pass_mid} 0.45}
}

# PMOS row: mirror M O O M, enable, tail, input pair A B B A between dummies, power-down and hold devices
set pmos_row {
    {pll_bias_pmirror {mirror amp_supply mirror}}
    {pll_bias_pmirror {mirror amp_supply vbn}}
    {pll_bias_pmirror {mirror vbn amp_supply}}
    {pll_bias_pmirror {mirror mirror amp_supply}}
    {pll_bias_pswitch {pd vdd amp_supply}}
    {pll_bias_ptail {vbp vdd pcommon}}
    {pll_bias_pdummy {vdd vdd vdd}}
    {pll_bias_ppair {prop pcommon pmirror pcommon}}
    {pll_bias_ppair {vctrl pcommon vbn pcommon}}
    {pll_bias_ppair {vctrl pcommon vbn pcommon}}
    {pll_bias_ppair {prop pcommon pmirror pcommon}}
    {pll_bias_pdummy {vdd vdd vdd}}
    {pll_bias_pswitch {pd vdd kick_supply}}
    {pll_bias_pinv {pd vdd pdb}}
    {pll_bias_pone {pdb vdd vbp}}
    {pll_bias_pswitch {pdb vdd pd_mid}}
    {pll_bias_pswitch {pdb pd_mid vctrl}}
    {pll_bias_pcut {holdb vdd div0}}
    {pll_bias_pone {hold vdd holdb}}
    {pll_bias_pmin {hold vdd pass_mid}}
    {pll_bias_ppass {holdb tap vctrl tap vctrl tap}}
}

set nmos_x [row $x_start $nmos_row]
set pmos_x [row $x_start $pmos_row]

# Riser pairs in channel B: an NMOS gate rises to its track and a PMOS gate falls to its own,
# and the tracks are ordered so that the two meet only on a shared net. Two at one place stop the script.
foreach low $risers {
    lassign $low nmos x0 y0 y1 net0
    if {!$nmos} continue
    foreach high $risers {
        lassign $high other x1 y2 y3 net1
        if {$other || $net0 eq $net1 || abs($x0 - $x1) >= 0.5} continue
        if {$y3 < $y1 + 0.5} {error "gate risers of $net0 and $net1 meet at x = $x0"}
    }
}

# hold string, units 0 to 17 left to right and 18 to 35 back, joined end to end on metal 1.
# Unit k runs from divk to divk+1; ends are found by the node they carry.
lassign $string_rows row0 row1
set ends {}
for {set unit 0} {$unit < 36} {incr unit} {
    set column [expr {$unit < 18 ? $unit : 35 - $unit}]
    set x [expr {$string_x + $column * $string_pitch}]
    set y [expr {$unit < 18 ? $row0 : $row1}]
    place pll_bias_unit $x $y
    set first [expr {($unit % 18) % 2 == 0}]
    if {$unit < 18} {
        set low [expr {$first ? $unit + 1 : $unit}]
        set high [expr {$first ? $unit : $unit + 1}]
    } else {
        set low [expr {$first ? $unit : $unit + 1}]
        set high [expr {$first ? $unit + 1 : $unit}]
    }
    dict lappend ends $low [list $x [expr {$y - 2.3}]]
    dict lappend ends $high [list $x [expr {$y + 2.3}]]
}
set junction {}
dict for {node places} $ends {
    lassign [lindex $places 0] xa ya
    lassign [lindex $places end] xb yb
    if {$ya == $yb} {
        rect m1 [expr {min($xa, $xb) - 0.655}] [expr {$ya - 0.25}] [expr {max($xa, $xb) + 0.655}] [expr {$ya + 0.25}]
    } else {
        rect m1 [expr {$xa - 0.3}] [expr {min($ya, $yb)}] [expr {$xa + 0.3}] [expr {max($ya, $yb)}]
    }
    dict set junction $node [list [expr {($xa + $xb) / 2.0}] [expr {($ya + $yb) / 2.0}]]
}

# The tap and the string's top come down on metal 3 to their tracks; with another tap only the
# number at the top of this file changes.
foreach {node net} [list $tap tap 0 div0] {
    lassign [dict get $junction $node] x y
    via1 $x $y
    via2 $x $y
    set yt [dict get $track D $net]
    rect m3 [expr {$x - 0.15}] $yt [expr {$x + 0.15}] $y
    via2 $x $yt
    touch D $net $x
}
lassign [dict get $junction 36] x y
rect m1 1.0 [expr {$y - 0.25}] $x [expr {$y + 0.25}]

# links across the channels, one metal 3 line a net
set links {
    vbn 20.2 vss 22.4 mirror 25.3 vbp 31.2 pmirror 37.9 vdd 41.0 kick_supply 44.0 pd_mid 48.6
    pdb 49.4 vctrl 50.2 holdb 51.0 pass_mid 53.4 tap 55.0 div0 56.6
}
set rails [list vss 0.5 vdd $y_rail]
foreach {net x} $links {
    set ys {}
    foreach channel {A B C D} {
        if {[dict exists $track $channel $net] && [dict exists $reach $channel $net]} {
            lappend ys [dict get $track $channel $net]
            touch $channel $net $x
        }
    }
    if {$net eq "vbn"} {
        lappend ys $y_strap
        touch A vbn $x
    }
    if {[dict exists $rails $net]} {
        set y [dict get $rails $net]
        lappend ys $y
        via1 $x $y
    }
    set ys [lsort -real $ys]
    if {[llength $ys] < 2} {error "link $net joins [llength $ys] track"}
    rect m3 [expr {$x - 0.15}] [lindex $ys 0] [expr {$x + 0.15}] [lindex $ys end]
    foreach y $ys {
        via2 $x $y
    }
}

# tracks, each from its first to its last connection
dict for {channel nets} $reach {
    dict for {net xs} $nets {
        if {$channel eq "A" && $net eq "vbn"} continue
        set y [dict get $track $channel $net]
        set xs [lsort -real $xs]
        rect m2 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.2}]
    }
}
set right [expr {[lindex $pmos_x end] + 3.2}]
set xs [lsort -real [concat [dict get $reach A vbn] [dict get $links vbn]]]
rect m2 1.5 [expr {$y_strap - 0.225}] [expr {[lindex $xs end] + 0.2}] [expr {$y_strap + 0.225}]

# n-wells with their vdd taps: the replicas' as in the ring, and the PMOS row's
rect nwell 1.5 12.2 [expr {$cx2 + 4.0}] 18.6
rect nsd 1.9 17.6 [expr {$cx2 + 3.6}] 18.1
rect nsc 2.1 17.765 [expr {$cx2 + 3.4}] 17.935
rect li 1.9 17.6 [expr {$cx2 + 3.6}] 18.1
rect mcon 2.1 17.765 [expr {$cx2 + 3.4}] 17.935
rect m1 1.5 17.4 [expr {$cx2 + 4.0}] 18.3
set x0 [expr {$x_start - 0.6}]
set x1 [expr {$right - 1.5}]
rect nwell $x0 [expr {$y_pbottom - 1.1}] $x1 [expr {$y_rail + 0.75}]
rect nsd [expr {$x0 + 0.4}] [expr {$y_rail - 0.25}] [expr {$x1 - 0.4}] [expr {$y_rail + 0.25}]
rect nsc [expr {$x0 + 0.6}] [expr {$y_rail - 0.085}] [expr {$x1 - 0.6}] [expr {$y_rail + 0.085}]
rect li [expr {$x0 + 0.4}] [expr {$y_rail - 0.25}] [expr {$x1 - 0.4}] [expr {$y_rail + 0.25}]
rect mcon [expr {$x0 + 0.6}] [expr {$y_rail - 0.085}] [expr {$x1 - 0.6}] [expr {$y_rail + 0.085}]
rect m1 1.5 [expr {$y_rail - 0.45}] $x1 [expr {$y_rail + 0.45}]
rect m1 1.5 17.4 2.0 $y_rail

# p+ guard ring to vss
guard_ring $right $top

# ports
label_port vss m1 0.2 0.2 0.8 0.8
label_port vdd m1 1.5 [expr {$y_rail - 0.4}] 2.0 [expr {$y_rail + 0.4}]
label_port vbn m2 1.5 [expr {$y_strap - 0.2}] 2.0 [expr {$y_strap + 0.2}]
foreach net {prop vctrl vbp kick hold pd} {
    set y [dict get $track B $net]
    set x [lindex [lsort -real [dict get $reach B $net]] 0]
    label_port $net m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

select top cell
file mkdir build/layout
gds write build/layout/pll_bias.gds
quit -noprompt
