# pll_outbuf layout: converters, clock chains and the duty-cycle corrector, written to build/layout/pll_outbuf.gds

source [file join [file dirname [info script]] rows.tcl]

set prefix pll_outbuf

# Clock path columns: converter b with its power-down pair, and a as its mirror image about the
# centre, then the first inverters about the cross pair, the clk_div chain, the ring inverter, trim
# stage, ring gate and bias. Converter b stands farther from the chains, so that amplifierb, on
# the clk_div side, is the one output that crosses a converter.
set clock_left {
    {{xpdidleb nfet_01v8 0.42 0.15 amplifierb vss vss} {xpdhighb pfet_01v8 0.42 0.15 amplifierb pdb vdd}}
    {{xpushb nfet_01v8 1 0.15 amplifierb turnb vss} {xpullb pfet_01v8_lvt 4 0.35 amplifierb loadpb vdd}}
    {{xturnb nfet_01v8 1 0.15 turnb turnb vss} {xcopyb pfet_01v8_lvt 4 0.35 turnb loadnb vdd}}
    {{xtailb nfet_01v8 16 0.5 tailb reference vss 8} {xloadnb pfet_01v8_lvt 4 0.35 loadnb loadnb vdd}}
    {{xinnb nfet_01v8 1 0.15 loadnb op tailb} {xloadpb pfet_01v8_lvt 4 0.35 loadpb loadpb vdd}}
    {{xinpb nfet_01v8 1 0.15 loadpb on tailb} -}
}
set clock_right {
    {{xinpa nfet_01v8 1 0.15 loadpa op taila} - 1}
    {{xinna nfet_01v8 1 0.15 loadna on taila} {xloadpa pfet_01v8_lvt 4 0.35 loadpa loadpa vdd} 1}
    {{xtaila nfet_01v8 16 0.5 taila reference vss 8} {xloadna pfet_01v8_lvt 4 0.35 loadna loadna vdd} 1}
    {{xturna nfet_01v8 1 0.15 turna turna vss} {xcopya pfet_01v8_lvt 4 0.35 turna loadna vdd} 1}
    {{xpusha nfet_01v8 1 0.15 amplifiera turna vss} {xpulla pfet_01v8_lvt 4 0.35 amplifiera loadpa vdd} 1}
    {{xpdlowa nfet_01v8 0.42 0.15 amplifiera pd vss} {xpdidlea pfet_01v8 0.42 0.15 amplifiera vdd vdd} 1}
}
set clock_digital {
    {{xmnia nfet_01v8 1 0.15 squarea amplifiera vss} {xmpia pfet_01v8 2 0.15 squarea amplifiera vdd}}
    {{xmnkb nfet_01v8 0.42 0.15 squarea squareb vss} {xmpkb pfet_01v8 0.42 0.15 squarea squareb vdd}}
    {{xmnka nfet_01v8 0.42 0.15 squareb squarea vss} {xmpka pfet_01v8 0.42 0.15 squareb squarea vdd}}
    {{xmnib nfet_01v8 1 0.15 squareb amplifierb vss} {xmpib pfet_01v8 2 0.15 squareb amplifierb vdd}}
    {{xmnda nfet_01v8 1.5 0.15 diva squareb vss} {xmpda pfet_01v8 3 0.15 diva squareb vdd}}
    {{xmndb nfet_01v8 2 0.15 clk_div diva vss} {xmpdb pfet_01v8 4 0.15 clk_div diva vdd}}
    {{xringinvn nfet_01v8 1.5 0.15 ring_skew squarea vss} {xringinvp pfet_01v8 3 0.15 ring_skew squarea vdd}}
    {{xtrimn nfet_01v8 0.5 0.15 ring_trimmed ring_skew trim_sink} {xtrimp pfet_01v8 3 0.15 ring_trimmed ring_skew trim_source}}
    {{xtrimsinkn nfet_01v8 0.5 0.15 trim_sink trim vss} {xtrimsourcep pfet_01v8 3 0.15 trim_source trim vdd}}
    {{xtrimfloorn nfet_01v8 0.42 0.45 trim_sink vdd vss} {xtrimfloorp pfet_01v8 1.26 0.3 trim_source vss vdd}}
    {{xringgaten nfet_01v8 1 0.15 clk_ring ring_trimmed vss} {xringgatep pfet_01v8 4 0.15 ring_gate_stack ring_trimmed vdd}}
    {{xringgatenb nfet_01v8 1 0.15 clk_ring pd vss} {xringgatepb pfet_01v8 4 0.15 clk_ring pd ring_gate_stack}}
    {{xmref nfet_01v8 2 0.5 reference reference vss} -}
    {{xrefoff nfet_01v8 0.42 0.15 reference pd vss} {xrefon pfet_01v8 4 0.15 reference_top pd vdd}}
    {{xpdinvn nfet_01v8 0.42 0.15 pdb pd vss} {xpdinvp pfet_01v8 0.84 0.15 pdb pd vdd}}
}

# corrector columns: hold switches, track inverter, divider switch, the OTA about its tail, the
# sense switch, and a gap for the sense side's column under the average resistor
set corrector {
    {{xholdn nfet_01v8 0.42 0.15 ota_out track trim} {xholdp pfet_01v8 0.42 0.15 ota_out trackb trim}}
    {{xtrackinvn nfet_01v8 0.42 0.15 trackb track vss} {xtrackinvp pfet_01v8 0.84 0.15 trackb track vdd}}
    {{xhalfoff nfet_01v8 4 0.15 half_bottom pdb vss 2} -}
    {{xotaplus nfet_01v8_lvt 2 1 ota_mirror half ota_tail} {xotaloadd pfet_01v8 2 1 ota_mirror ota_mirror vdd} 1}
    {{xotatail nfet_01v8 0.5 0.5 ota_tail reference vss} -}
    {{xotaminus nfet_01v8_lvt 2 1 ota_out average ota_tail} {xotaloado pfet_01v8 2 1 ota_out ota_mirror vdd}}
    {{xsensen nfet_01v8 2 0.15 sense track sense_gated} {xsensep pfet_01v8 5 0.15 sense trackb sense_gated}}
}

cells [concat $clock_left $clock_right $clock_digital $corrector]
foreach {name l} {xaverage 55 xhalf 62 xref 3.5} kind {res_high_po_0p35 res_xhigh_po_0p35 res_xhigh_po_0p35} {
    device ${prefix}_$name $kind [list l $l guard 0]
}
foreach {name size} {average 11 trim 32} {
    device ${prefix}_cap_$name cap_mim_m3_1 [list w $size l $size]
}

load pll_outbuf

# spine of long columns on the left: vdd, reference, trim, pdb
set spine {vdd 1.9 reference 2.7 trim 3.5 pdb 4.3}
set x_first 5.2

# clock path, bottom pair of rows
set clock [concat $clock_left $clock_right $clock_digital]
set y_ptap1 1.6
set strip(C0,vss) $y_ptap1
# Nets that never overlap share a track: the converters' nets with the digital ones, and each net
# of a with its mirror image in b. The clock nets take the tracks nearest the rows.
set y [channel C0 [expr {$y_ptap1 + 0.3}] {
    {taila tailb trim_sink} {loadna loadnb squareb clk_div ring_trimmed pdb}
    {amplifiera amplifierb turna turnb loadpa loadpb squarea diva ring_skew clk_ring reference}
}]
set n_base1 [expr {$y + 0.3}]
# A second tap strip runs above the NMOS gates, on local interconnect alone under the gate drops,
# so that no NMOS is farther than the latch-up distance from a tap.
set y_ptap_gates [expr {$n_base1 + [tallest $clock n] + 0.85}]
set y [expr {$y_ptap_gates + 0.4}]
set y [channel C1 $y {
    pd vdd vss pdb reference {turna turnb squarea ring_trimmed} {on squareb ring_skew} {op diva trim}
    {loadna loadnb} {loadpa loadpb} amplifiera amplifierb
}]
set p_edge1 [expr {$y + 0.5 + [tallest $clock p] + 0.4}]
set y [channel C2 [expr {$p_edge1 + 0.3}] {
    {amplifiera amplifierb turna turnb loadna loadnb loadpa loadpb squarea diva ring_skew clk_ring reference_top}
    {squareb clk_div ring_trimmed ring_gate_stack pdb} trim_source
}]
set y_ntap1 [expr {$y + 0.3}]
set strip(C2,vdd) $y_ntap1

lassign [columns $x_first $clock_left [list $n_base1 C0 C1] [list $p_edge1 C2 C1]] left_xs x_centre
set x_centre [expr {$x_centre - $gap / 2.0}]
set right_xs {}
foreach x [lreverse $left_xs] {
    lappend right_xs [expr {2 * $x_centre - $x}]
}
# the mirror image: b's columns at the reflected places, then the digital columns
foreach column $clock_right x $right_xs {
    lassign $column ndev pdev
    mos $ndev $x n [list $n_base1 C0 C1] 1
    mos $pdev $x p [list $p_edge1 C2 C1] 1
}
set x_last [lindex $right_xs end]
lassign [columns [expr {$x_last + 0.365 + $gap}] $clock_digital [list $n_base1 C0 C1] [list $p_edge1 C2 C1]] extra_xs x_end
set clock_xs [concat $left_xs $right_xs $extra_xs]
set right [expr {max($x_end + 1.5, 64.0)}]

# columns of the clock path
proc at {index} {lindex $::clock_xs $index}
link vss [at 0] {C1 C0}
link amplifierb [at 1] {C0 C1 C2}
link turnb [at 2] {C0 C1 C2}
link loadnb [at 3] {C0 C1 C2}
link loadpb [at 4] {C0 C1 C2}
link loadpa [at 7] {C0 C1 C2}
link loadna [at 8] {C0 C1 C2}
link turna [at 9] {C0 C1 C2}
link amplifiera [at 10] {C0 C1 C2}
link vdd [at 11] {C1 C2}
link squarea [at 12] {C0 C1 C2}
link squareb [at 15] {C0 C1 C2}
link diva [at 16] {C0 C1 C2}
link clk_div [at 17] {C0 C2}
link ring_skew [at 19] {C0 C1 C2}
link ring_trimmed [at 21] {C0 C1 C2}
link clk_ring [at 23] {C0 C2}
link reference [at 24] {C0 C1}
link pdb [at 26] {C0 C1 C2}

# n-well of the clock path's PMOS
set nwell_low [expr {$p_edge1 - [tallest $clock p] - 0.9}]
rect nwell 1.2 $nwell_low [expr {$right - 1.2}] [expr {$y_ntap1 + 0.7}]
tap n 1.5 [expr {$right - 1.5}] $y_ntap1

# corrector, upper pair of rows
set y_ptap2 [expr {$y_ntap1 + 1.8}]
set strip(C0b,vss) $y_ptap2
set y [channel C0b [expr {$y_ptap2 + 0.3}] {
    sense sense_gated ota_tail ota_mirror ota_out half_bottom trackb trim
}]
set n_base2 [expr {$y + 0.3}]
set y [expr {$n_base2 + [tallest $corrector n] + 0.7}]
set y [channel C1b $y {track average half reference pdb trackb ota_mirror}]
set p_edge2 [expr {$y + 0.5 + [tallest $corrector p] + 0.4}]
set y [channel C2b [expr {$p_edge2 + 0.3}] {sense sense_gated ota_mirror ota_out trackb trim}]
set y_ntap2 [expr {$y + 0.3}]
set strip(C2b,vdd) $y_ntap2
set strip(C3,vdd) $y_ntap2
lassign [columns $x_first [concat $corrector {{gap 1.2}}] [list $n_base2 C0b C1b] [list $p_edge2 C2b C1b]] corrector_xs x_corrector
lassign $corrector_xs x_hold x_track x_halfoff x_plus x_tail x_minus x_sense x_gated
link ota_out $x_hold {C0b C2b}
link trackb $x_track {C0b C1b C2b}
link ota_mirror $x_plus {C0b C1b C2b}
link sense $x_sense {C0b C2b}
set nwell_low [expr {$p_edge2 - [tallest $corrector p] - 0.9}]
rect nwell 1.2 $nwell_low [expr {$right - 1.2}] [expr {$y_ntap2 + 0.7}]
tap n 1.5 [expr {$right - 1.5}] $y_ntap2

# passives: channel C3 above the corrector, the resistors standing on it, the trim MIM above it
# and the two 11 um MIMs on top, mirror images about the trim MIM's axis
set y [channel C3 [expr {$y_ntap2 + 0.8}] {sense_gated half_bottom reference trim average half}]
set res_base [expr {$y + 0.3}]
link half_bottom $x_halfoff {C0b C3}
link half $x_tail {C1b C3}
link average $x_minus {C1b C3}
link sense_gated $x_gated {C0b C2b C3}

# Resistors: the average one beside the sense switch, then the divider's two. The upper divider
# resistor stands on its vdd end, which drops through C3 onto the tap strip.
proc resistor {cell l x bottom top} {
    set y [expr {$::res_base + $l / 2.0 + 2.05}]
    place $cell $x $y
    drop C3 $bottom $x $::res_base
    set y_top [expr {$y + $l / 2.0 + 1.0}]
    link $top $x [list C3 [list m1 $y_top]]
    return [expr {$y_top + 1.05}]
}
set x_res [expr {$x_gated + 1.2}]
set res_top [resistor ${prefix}_xaverage 55 $x_res sense_gated average]
set res_top [expr {max($res_top, [resistor ${prefix}_xhalf 62 [expr {$x_res + 2.0}] vdd half])}]
set res_top [expr {max($res_top, [resistor ${prefix}_xhalf 62 [expr {$x_res + 4.0}] half_bottom half])}]

# bias resistor between two bias columns, clear of their drops and of the half MIM's lead, its top
# joined to the reference PMOS's drain
set x_ref [expr {([at 23] + [at 24]) / 2.0}]
set l_ref 3.5
set y_ref [expr {$res_base + $l_ref / 2.0 + 2.05}]
place ${prefix}_xref $x_ref $y_ref
drop C3 reference $x_ref $res_base
link reference_top $x_ref [list C2 [list m1 [expr {$y_ref + $l_ref / 2.0 + 1.0}]]]

# Trim MIM, its lead straight down to the trim stage's gates. Unrelated metal 3
# keeps 1.34 um from a MIM, which sets the leads' distance from the trim MIM's axis.
set lead_offset 18.5
set x_trim [expr {$x_res + 5.2 + $lead_offset}]
set y_trim [expr {$res_base + 14.0 + 16.2}]
place ${prefix}_cap_trim $x_trim $y_trim
set y_via [expr {$y_trim - 17.6}]
set x_lead_trim [at 20]
rect m4 [expr {$x_lead_trim - 0.3}] $y_via [expr {$x_lead_trim + 0.3}] [expr {$y_trim - 15.0}]
link trim $x_lead_trim [list C1 C3 [list m4 $y_via]]

# Average and half MIMs, the half one mirrored: each top plate leaves outward on metal 4 and
# comes down beside the trim MIM, so both leads are equal.
set y_pair [expr {$y_trim + 16.2 + 1.5 + 5.7}]
set x_pair 7.43
place ${prefix}_cap_average [expr {$x_trim - $x_pair}] $y_pair
place ${prefix}_cap_average [expr {$x_trim + $x_pair}] $y_pair h
foreach sign {-1 1} net {average half} {
    set plate [expr {$x_trim + $sign * ($x_pair + 5.5)}]
    set lead [expr {$x_trim + $sign * $lead_offset}]
    rect m4 $plate [expr {$y_pair - 0.3}] [expr {$lead + $sign * 0.3}] [expr {$y_pair + 0.3}]
    link $net $lead [list C3 [list m4 $y_pair]]
}

# bottom plates: all three joined on metal 3 and taken up to the top of the guard ring
set top [expr {max($res_top, $y_pair + 5.7 + 1.0) + 2.0}]
rect m3 [expr {$x_trim - 13.0}] [expr {$y_trim + 16.0}] [expr {$x_trim + 13.0}] [expr {$y_pair - 5.5}]
foreach sign {-1 1} {
    set x [expr {$x_trim + $sign * $x_pair}]
    rect m3 [expr {$x - 4.0}] [expr {$y_pair + 5.5}] [expr {$x + 4.0}] [expr {$top - 0.1}]
    rect via2 [expr {$x - 3.8}] [expr {$top - 0.85}] [expr {$x + 3.8}] [expr {$top - 0.15}]
    rect m2 [expr {$x - 4.0}] [expr {$top - 0.95}] [expr {$x + 4.0}] [expr {$top - 0.05}]
    rect via1 [expr {$x - 3.8}] [expr {$top - 0.85}] [expr {$x + 3.8}] [expr {$top - 0.15}]
}
set right [expr {max($right, $x_trim + $lead_offset + 1.5)}]

# spine
foreach {net x} $spine {
    switch $net {
        vdd {link vdd $x {C2 C2b}}
        reference {link reference $x {C1 C1b C3}}
        trim {link trim $x {C0b C2b C3}}
        pdb {link pdb $x {C1 C1b}}
    }
}

wire

# p+ guard ring to vss, with a strip across under each pair of rows
guard_ring $right $top
tap p 0 $right $y_ptap1
tap p 0 $right $y_ptap2
tap p 0 $right $y_ptap_gates 0

# ports
label_port vss m1 0.2 0.2 0.8 0.8
label_port vdd m1 1.6 [expr {$y_ntap1 - 0.2}] 2.0 [expr {$y_ntap1 + 0.2}]
foreach {name chan} {op C1 on C1 pd C1 clk_ring C0 clk_div C0 sense C0b track C1b} {
    track_port $name $chan
}

select top cell
file mkdir build/layout
gds write build/layout/pll_outbuf.gds
quit -noprompt
