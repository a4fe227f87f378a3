# pll_clksel layout: the bypass switch's flops, selection gate and clk_out driver, written to build/layout/pll_clksel.gds

source [file join [file dirname [info script]] rows.tcl]

set prefix pll_clksel

# Columns in signal order: the ring side's clear and flops, track, the selection gate and the
# clk_out driver in the middle, then the reference gate and the reference side's flops. Each
# column's two devices share a gate net, so no gate drop crosses another net's drop.
set switch {
    {{xringclearbn nfet_01v8 0.42 0.15 ring_clearb ring_stop vss} {xringclearbp pfet_01v8 0.84 0.15 ring_clear_stack ring_stop vdd}}
    {{xringclearbnb nfet_01v8 0.42 0.15 ring_clearb pd vss} {xringclearbpb pfet_01v8 0.84 0.15 ring_clearb pd ring_clear_stack}}
    {{xringclearn nfet_01v8 0.42 0.15 ring_clear ring_clearb vss} {xringclearp pfet_01v8 0.84 0.15 ring_clear ring_clearb vdd}}
    {- {xringenableclearp pfet_01v8 0.42 0.15 ring_enableb ring_clearb vdd}}
    {{xringsamplen nfet_01v8 0.42 0.15 ring_sample ring_on ring_sample_stack} {xringsamplep pfet_01v8 0.42 0.15 ring_sample_pull ring_on vdd}}
    {{xringsamplenb nfet_01v8 0.42 0.15 ring_sample_stack reference_claimb vss} {xringsamplepb pfet_01v8 0.42 0.15 ring_sample_pull reference_claimb vdd}}
    {{xringevaluatefootn nfet_01v8 0.42 0.15 ring_evaluate_foot clk_ring vss} {xringsampleclockp pfet_01v8 0.42 0.15 ring_sample clk_ring ring_sample_pull}}
    {{xringsyncn nfet_01v8 0.42 0.15 ring_syncb clk_ring ring_sync_stack} {xringprechargep pfet_01v8 0.42 0.15 ring_precharge clk_ring vdd}}
    {{xringdischargen nfet_01v8 0.42 0.15 ring_hold clk_ring vss} {xringchargeclockp pfet_01v8 3.36 0.15 ring_charge clk_ring vdd 2}}
    {{xringclockn nfet_01v8 0.75 0.15 clk_ringb clk_ring vss} {xringenablebp pfet_01v8 0.42 0.15 ring_enableb clk_ring ring_enable_stack}}
    {- {xringclockp pfet_01v8 1.5 0.15 clk_ringb clk_ring vdd}}
    {- {xringreleaseclockp pfet_01v8 1.26 0.15 ring_enableb clk_ring ring_release_stack}}
    {{xringevaluateclearn nfet_01v8 0.42 0.15 ring_evaluate ring_clear vss} {xringprechargeclearp pfet_01v8 0.42 0.15 ring_evaluate ring_clear ring_precharge}}
    {{xringholdclearn nfet_01v8 0.42 0.15 ring_hold ring_clear vss} -}
    {{xringevaluaten nfet_01v8 0.42 0.15 ring_evaluate ring_sample ring_evaluate_foot} -}
    {{xringsyncnb nfet_01v8 0.42 0.15 ring_sync_stack ring_evaluate vss} {xringsyncp pfet_01v8 0.42 0.15 ring_syncb ring_evaluate vdd}}
    {- {xringchargep pfet_01v8 3.36 0.15 ring_hold ring_syncb ring_charge 2}}
    {{xringsyncinvn nfet_01v8 0.42 0.15 ring_sync ring_syncb vss} {xringsyncinvp pfet_01v8 0.84 0.15 ring_sync ring_syncb vdd}}
    {- {xringreleasep pfet_01v8 1.26 0.15 ring_release_stack ring_sync vdd}}
    {{xringenablebn nfet_01v8 1.26 0.15 ring_enableb ring_hold vss} {xringenablebpb pfet_01v8 0.42 0.15 ring_enable_stack ring_hold vdd}}
    {{xtrackn nfet_01v8 0.42 0.15 track ring_enableb vss} {xtrackp pfet_01v8 0.84 0.15 track ring_enableb vdd}}
    {{xselectringnb nfet_01v8 1.5 0.15 selected ring_enableb select_stack} {xselectringpb pfet_01v8 3 0.15 selected ring_enableb ring_select_stack 2}}
    {{xselectringn nfet_01v8 1.5 0.15 selected clk_ringb select_stack} {xselectringp pfet_01v8 3 0.15 ring_select_stack clk_ringb vdd 2}}
    {{xdrivern nfet_01v8 2 0.15 outa selected vss 2} {xdriverp pfet_01v8 4 0.15 outa selected vdd 2}}
    {{xoutn nfet_01v8 4 0.15 clk_out outa vss 4} {xoutp pfet_01v8 12 0.15 clk_out outa vdd 6}}
    {{xselectreferencen nfet_01v8 1.5 0.15 select_stack gated_referenceb vss} {xselectreferencep pfet_01v8 3 0.15 reference_select_stack gated_referenceb vdd 2}}
    {{xselectreferencenb nfet_01v8 1.5 0.15 select_stack reference_enableb vss} {xselectreferencepb pfet_01v8 3 0.15 selected reference_enableb reference_select_stack 2}}
    {{xclaimsamplen nfet_01v8 0.42 0.15 claim_sample ring_enableb vss} {xclaimsamplep pfet_01v8 0.42 0.15 claim_sample_pull ring_enableb vdd}}
    {{xgatedn nfet_01v8 0.42 0.15 gated_reference gated_referenceb vss} {xgatedp pfet_01v8 0.84 0.15 gated_reference gated_referenceb vdd}}
    {{xgaten nfet_01v8 1 0.15 gated_referenceb ref gate_stack} {xgatep pfet_01v8 1 0.15 gated_referenceb ref vdd}}
    {{xgatenb nfet_01v8 1 0.15 gate_stack bypass vss} {xgatepb pfet_01v8 1 0.15 gated_referenceb bypass vdd}}
    {{xbypassn nfet_01v8 0.42 0.15 bypassb bypass vss} {xbypassp pfet_01v8 0.84 0.15 bypassb bypass vdd}}
    {{xclaimevaluateclearn nfet_01v8 0.42 0.15 claim_evaluate bypassb vss} {xclaimprechargeclearp pfet_01v8 0.42 0.15 claim_evaluate bypassb claim_precharge}}
    {{xreferenceholdclearn nfet_01v8 0.42 0.15 reference_hold bypassb vss} -}
    {{xclaimevaluatefootn nfet_01v8 0.42 0.15 claim_evaluate_foot gated_reference vss} {xclaimsampleclockp pfet_01v8 0.42 0.15 claim_sample gated_reference claim_sample_pull}}
    {{xclaimn nfet_01v8 0.42 0.15 reference_claimb gated_reference claim_stack} {xclaimprechargep pfet_01v8 0.42 0.15 claim_precharge gated_reference vdd}}
    {{xreferencedischargen nfet_01v8 0.42 0.15 reference_hold gated_reference vss} {xreferencechargeclockp pfet_01v8 0.84 0.15 reference_charge gated_reference vdd}}
    {- {xreferenceenablebp pfet_01v8 0.42 0.15 reference_enableb gated_reference reference_enable_stack}}
    {{xclaimevaluaten nfet_01v8 0.42 0.15 claim_evaluate claim_sample claim_evaluate_foot} -}
    {{xclaimnb nfet_01v8 0.42 0.15 claim_stack claim_evaluate vss} {xclaimp pfet_01v8 0.42 0.15 reference_claimb claim_evaluate vdd}}
    {- {xreferencechargep pfet_01v8 0.84 0.15 reference_hold reference_claimb reference_charge}}
    {{xreferenceenablebn nfet_01v8 0.42 0.15 reference_enableb reference_hold vss} {xreferenceenablebpb pfet_01v8 0.42 0.15 reference_enable_stack reference_hold vdd}}
}

# Columns, counted from 1, that carry a net from channel to channel.
set links {
    ring_clearb 2 ring_clear 3 ring_sample 5 ring_syncb 8 ring_hold 9 clk_ringb 10 ring_evaluate 13
    ring_sync 18 ring_enableb 20 track 21 selected 23 outa 24 clk_out 25 claim_sample 28 gated_reference 29
    gated_referenceb 30 bypassb 32 claim_evaluate 33 reference_claimb 36 reference_hold 37 reference_enableb 42
}

cells $switch
load pll_clksel

# One row pair. A p+ strip on local interconnect above the NMOS gates and an n+ one below the PMOS
# gates keep every diffusion within the latch-up distance of a tap, since the channels are tall.
set y_ptap 1.6
set strip(C0,vss) $y_ptap
# Nets that never overlap share a track, and those that change channel sit nearest the rows.
set y [channel C0 [expr {$y_ptap + 0.3}] {
    claim_stack {ring_sync_stack claim_evaluate_foot} {reference_claimb ring_evaluate_foot}
    {clk_ringb ring_evaluate reference_hold ring_sample_stack select_stack gate_stack}
    {ring_clearb ring_clear ring_sample ring_syncb ring_hold ring_sync ring_enableb track selected outa clk_out
        claim_sample gated_reference gated_referenceb bypassb claim_evaluate reference_enableb}
}]
set n_base [expr {$y + 0.3}]
set y_ptap_gates [expr {$n_base + [tallest $switch n] + 0.85}]
set y [channel C1 [expr {$y_ptap_gates + 0.4}] {
    {ring_clearb ring_sample ring_sync ring_enableb gated_reference ring_stop}
    {ring_clear selected gated_referenceb bypassb reference_hold pd} {reference_claimb ring_on}
    {ring_syncb outa reference_enableb} {ring_hold claim_sample} {clk_ringb claim_evaluate ref bypass}
    {ring_evaluate clk_ring}
}]
set y_ntap_gates [expr {$y + 0.4}]
set p_edge [expr {$y_ntap_gates + 0.9 + [tallest $switch p] + 0.4}]
set y [channel C2 [expr {$p_edge + 0.3}] {
    {ring_clearb ring_clear ring_enableb track selected claim_sample reference_claimb}
    {ring_sample ring_syncb outa clk_out gated_reference gated_referenceb bypassb claim_evaluate reference_hold
        ring_clear_stack ring_select_stack reference_select_stack}
    {ring_hold ring_sync reference_enableb ring_sample_pull claim_sample_pull}
    {clk_ringb ring_evaluate claim_precharge reference_charge} {ring_precharge reference_enable_stack}
    ring_charge ring_enable_stack ring_release_stack
}]
set y_ntap [expr {$y + 0.3}]
set strip(C2,vdd) $y_ntap
set top [expr {$y_ntap + 1.8}]

set x_first 3.0
lassign [columns $x_first $switch [list $n_base C0 C1] [list $p_edge C2 C1]] xs x_end
set right [expr {$x_end + 1.5}]

foreach {net column} $links {
    set x [lindex $xs [expr {$column - 1}]]
    set points {}
    foreach chan {C0 C1 C2} {
        if {[info exists track($chan,$net)]} {lappend points $chan}
    }
    link $net $x $points
}

# the n+ strip under the PMOS gates joins vdd at the left end
set x_tie 1.9
rect mcon [expr {$x_tie - 0.085}] [expr {$y_ntap_gates - 0.085}] [expr {$x_tie + 0.085}] [expr {$y_ntap_gates + 0.085}]
link vdd $x_tie [list [list m1 $y_ntap_gates] C2]

wire

rect nwell 1.2 [expr {$y_ntap_gates - 0.6}] [expr {$right - 1.2}] [expr {$y_ntap + 0.7}]
tap n 1.5 [expr {$right - 1.5}] $y_ntap
tap n 1.5 [expr {$right - 1.5}] $y_ntap_gates 0

# p+ guard ring to vss
guard_ring $right $top
tap p 0 $right $y_ptap
tap p 0 $right $y_ptap_gates 0

# ports
label_port vss m1 0.2 0.2 0.8 0.8
label_port vdd m1 1.6 [expr {$y_ntap - 0.2}] 2.0 [expr {$y_ntap + 0.2}]
foreach {name chan} {clk_ring C1 ref C1 pd C1 bypass C1 ring_on C1 ring_stop C1 track C0 clk_out C0} {
    track_port $name $chan
}

select top cell
file mkdir build/layout
gds write build/layout/pll_clksel.gds
quit -noprompt
