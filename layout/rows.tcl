# Column-and-channel placement shared by the output buffer's and the switch's layout scripts

source [file join [file dirname [info script]] draw.tcl]

# Devices stand in columns of two rows: NMOS below with gates up, PMOS above, flipped, with gates
# down. Every terminal drops on metal 1 to its net's track in the channel on its side, tracks run on
# metal 2 and a net that spans channels is joined by a metal 3 column. Drains and sources of NMOS
# meet in the channel below their row, gates of both rows in the channel between, and PMOS drains
# and sources in the channel above. vss and vdd terminals drop straight onto the tap strips.

set track_pitch 0.5
set gap 0.5

# channel bookkeeping
# track: channel,net -> y; strip: channel,net -> y of a tap strip on metal 1;
# drops: channel -> {net x y}; reach: channel,net -> x of every via on the track
array set track {}
array set strip {}
array set drops {}
array set reach {}

proc channel {name y0 tracks} {
    global track track_pitch
    set y [expr {$y0 + 0.4}]
    foreach entry $tracks {
        foreach net $entry {
            set track($name,$net) $y
        }
        set y [expr {$y + $track_pitch}]
    }
    return [expr {$y - $track_pitch + 0.4}]
}

proc drop {chan net x y} {
    global drops
    lappend drops($chan) [list $net $x $y]
}

# tap strip across the block: p+ to vss or n+ to vdd
proc tap {kind x0 x1 y {metal 1}} {
    set implant [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    rect $implant [expr {$x0 + 0.2}] [expr {$y - 0.25}] [expr {$x1 - 0.2}] [expr {$y + 0.25}]
    rect $contact [expr {$x0 + 0.4}] [expr {$y - 0.085}] [expr {$x1 - 0.4}] [expr {$y + 0.085}]
    rect li [expr {$x0 + 0.2}] [expr {$y - 0.25}] [expr {$x1 - 0.2}] [expr {$y + 0.25}]
    if {!$metal} return
    rect mcon [expr {$x0 + 0.4}] [expr {$y - 0.085}] [expr {$x1 - 0.4}] [expr {$y + 0.085}]
    rect m1 $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
}

# A row of transistor columns. Each column holds an NMOS and a PMOS (or "-"), with its drain and
# source nets; a mirrored column swaps the two diffusion strips. Returns the x of every column.
# Rows: n = {base sdchannel gatechannel}, p = {top sdchannel gatechannel}.
proc half_width {spec} {
    if {$spec eq "-"} {return 0.4}
    lassign $spec name kind w l drain gate source fingers
    if {$fingers eq ""} {set fingers 1}
    set pitch [expr {$l + 0.58 + $::gap}]
    return [expr {($fingers * $pitch - $::gap) / 2.0}]
}

# A device given as fingers is drawn as that many equal devices side by side, which LVS merges.
proc mos {spec x side row mirrored} {
    if {$spec eq "-"} return
    lassign $spec name kind w l drain gate source fingers
    if {$fingers eq ""} {set fingers 1}
    set pitch [expr {$l + 0.58 + $::gap}]
    for {set i 0} {$i < $fingers} {incr i} {
        finger [list $kind [expr {double($w) / $fingers}] $l $drain $gate $source] \
            [expr {$x + ($i - ($fingers - 1) / 2.0) * $pitch}] $side $row $mirrored
    }
}

proc finger {spec x side row mirrored} {
    global prefix
    lassign $spec kind w l drain gate source
    set cell ${prefix}_[string map {. p} "${kind}_[format %g $w]_${l}"]
    set offset [expr {[string match p* $kind] ? 0.18 : 0.155}]
    set pad [expr {[string match p* $kind] ? 0.14 : 0.12}]
    set strip [expr {$l / 2.0 + 0.145}]
    lassign $row edge sd gatechannel
    if {$mirrored} {lassign [list $source $drain] drain source}
    if {$side eq "n"} {
        set y [expr {$edge + $w / 2.0 + $offset}]
        place $cell $x $y
        set gate_y [expr {$y + $w / 2.0 + $pad}]
    } else {
        set y [expr {$edge - $w / 2.0 - $offset}]
        place $cell $x $y v
        set gate_y [expr {$y - $w / 2.0 - $pad}]
    }
    drop $sd $drain [expr {$x - $strip}] $edge
    drop $sd $source [expr {$x + $strip}] $edge
    drop $gatechannel $gate $x $gate_y
}

proc columns {x spec nrow prow} {
    set xs {}
    set previous 0
    foreach column $spec {
        lassign $column ndev pdev mirrored
        if {$mirrored eq ""} {set mirrored 0}
        if {$ndev eq "gap"} {
            set x [expr {$x + $pdev}]
            lappend xs $x
            continue
        }
        set width [expr {max([half_width $ndev], [half_width $pdev])}]
        set x [expr {$x + $previous + $width}]
        mos $ndev $x n $nrow $mirrored
        mos $pdev $x p $prow $mirrored
        lappend xs $x
        set previous [expr {$width + $::gap}]
    }
    return [list $xs [expr {$x + $previous}]]
}

# the cells the generator draws, one per kind and size
proc cells {specs} {
    global prefix
    set done {}
    foreach column $specs {
        foreach spec [lrange $column 0 1] {
            if {$spec eq "-" || $spec eq "gap" || [string is double $spec]} continue
            lassign $spec name kind w l drain gate source fingers
            if {$fingers ne ""} {set w [expr {double($w) / $fingers}]}
            set cell ${prefix}_[string map {. p} "${kind}_[format %g $w]_${l}"]
            if {$cell in $done} continue
            lappend done $cell
            device $cell $kind [list w $w l $l guard 0 topc 1 botc 0]
        }
    }
}

# the tallest finger of a row
proc tallest {specs side} {
    set top 0
    foreach column $specs {
        set spec [lindex $column [expr {$side eq "n" ? 0 : 1}]]
        if {$spec eq "-" || $spec eq "gap"} continue
        lassign $spec name kind w l drain gate source fingers
        if {$fingers eq ""} {set fingers 1}
        set top [expr {max($top, double($w) / $fingers)}]
    }
    return $top
}

# a metal 3 column joining a net's tracks; a point {m1 y} is a metal 1 pad, {m4 y} a top plate lead
proc link {net x points} {
    global track strip reach
    set ys {}
    foreach point $points {
        if {[llength $point] == 2} {
            lassign $point layer y
            if {$layer eq "m1"} {
                via1 $x $y
                via2 $x $y
            } else {
                via3 $x $y
            }
        } elseif {[info exists strip($point,$net)]} {
            set y $strip($point,$net)
            via1 $x $y
            via2 $x $y
        } else {
            set y $track($point,$net)
            via2 $x $y
            lappend reach($point,$net) $x
        }
        lappend ys $y
    }
    set ys [lsort -real $ys]
    rect m3 [expr {$x - 0.15}] [lindex $ys 0] [expr {$x + 0.15}] [lindex $ys end]
}

# drops and tracks of every channel
proc wire {} {
    global drops track strip reach
    foreach chan [array names drops] {
        foreach item $drops($chan) {
            lassign $item net x y
            if {[info exists strip($chan,$net)]} {
                rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $strip($chan,$net)
                continue
            }
            if {![info exists track($chan,$net)]} {
                error "no track for $net in $chan"
            }
            set yt $track($chan,$net)
            rect m1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] $yt
            via1 $x $yt
            lappend reach($chan,$net) $x
        }
    }
    foreach key [array names reach] {
        lassign [split $key ,] chan net
        set xs [lsort -real $reach($key)]
        set yt $track($key)
        rect m2 [expr {[lindex $xs 0] - 0.15}] [expr {$yt - 0.1}] [expr {[lindex $xs end] + 0.15}] [expr {$yt + 0.1}]
        # Pads closer than a spacing would leave a notch in the track, so they are joined at full height.
        foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
            if {$b - $a < 0.6} {
                rect m2 $a [expr {$yt - 0.185}] $b [expr {$yt + 0.185}]
            }
        }
    }
}

# a port label on the track's leftmost via
proc track_port {name chan} {
    set y $::track($chan,$name)
    set x [lindex [lsort -real $::reach($chan,$name)] 0]
    label_port $name m2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
