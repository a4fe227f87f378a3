* pll_lockdet
.subckt pll_lockdet up dn clear phase_error vdd vss

* either pump pulse
xpulse_up_n pulse_b up vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ about 3 fF on up, small beside the pumps
xpulse_dn_n pulse_b dn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ same as up
xpulse_up_p pulse_stack up vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ stacked pair, wide to end the ramp quickly
xpulse_dn_p pulse_b dn pulse_stack vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as up

* ramp
* A PMOS gate holds the ramp rather than a MIM capacitor, because the MIM's corner moves with the
* resistor's (both high at ss), which would take the threshold from 0.7 to past 1.3 ns.
xcharge ramp_top pulse_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ wide, so the resistor sets the ramp
xramp_res ramp_top ramp vss sky130_fd_pr__res_xhigh_po_0p35 l=5.5  $ 40 kOhm at tt, sets the threshold with the gate below
xramp_cap vdd ramp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=3 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about 50 fF, inverted up to the trip
xdischarge ramp pulse_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ empties the ramp in about 100 ps

* threshold
* A strong NMOS against a weak PMOS trips near the NMOS threshold, which is lowest at ss and hot,
* so it shortens the ramp where the resistor lengthens it.
xtrip_n trip_b ramp vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ W/L 24 times the PMOS
xtrip_p trip_b ramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak, only restores between pulses

* clear edges
* Each edge of clear, rising or falling, gives its own low pulse on clear_b of three inverter delays.
xclear1_n clear1 clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter
xclear1_p clear1 clear vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice the NMOS for equal edges
xclear2_n clear2 clear1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long: sets the clear pulse
xclear2_p clear2 clear1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ long: sets the clear pulse
xclear3_n clear3 clear2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long: sets the clear pulse
xclear3_p clear3 clear2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ long: sets the clear pulse
xclear4_n clear4 clear3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter
xclear4_p clear4 clear3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ twice the NMOS for equal edges

* clear_b = clear xnor clear4
xedge_a_n clear_b clear edge_a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ stacked pair, twice minimum
xedge_b_n edge_a clear3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ stacked pair, twice minimum
xedge_c_n clear_b clear1 edge_c vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ stacked pair, twice minimum
xedge_d_n edge_c clear4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ stacked pair, twice minimum
xedge_a_p clear_b clear1 edge_e vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ ends the pulse, speed not needed
xedge_b_p edge_e clear3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ ends the pulse, speed not needed
xedge_c_p clear_b clear edge_f vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ ends the pulse, speed not needed
xedge_d_p edge_f clear4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ ends the pulse, speed not needed

* set-dominant latch
* phase_error = trip or (phase_error and not clear), so a pulse that trips during a clear still sets it.
xhold_a_n held_b phase_error hold_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ stacked pair, twice minimum
xhold_b_n hold_stack clear_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ stacked pair, twice minimum
xhold_a_p held_b phase_error vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ parallel pair, as the NMOS stack
xhold_b_p held_b clear_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ parallel pair, as the NMOS stack
xset_a_n phase_error trip_b set_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ stacked pair, twice minimum
xset_b_n set_stack held_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ stacked pair, twice minimum
xset_a_p phase_error trip_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ parallel pair, drives the logic's input
xset_b_p phase_error held_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ parallel pair, drives the logic's input
.ends
