* pll_outbuf
.subckt pll_outbuf op on pd sense track clk_ring clk_div vdd vss

* bias reference
* The cell has no vbn port, so its tails run from their own poly reference. The ring never sees
* this current, only the input pairs' gates.
xref reference_top reference vss sky130_fd_pr__res_xhigh_po_0p35 l=3.5  $ about 23 kOhm: the tails drive the drawn outputs at the divider's fastest rating
xrefon reference_top pd vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ wide, under 1 % of the reference current
xrefoff reference pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmref reference reference vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* converter a, follows op - on
xtaila taila reference vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  $ 8x reference: the drawn outputs swing rail to rail at the ring's fastest, 1.76 GHz at ff_hot
xinpa loadpa op taila vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ standard Vt stays saturated with inputs near VDD; small, matched by the ring's dummies
xinna loadna on taila vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadpa loadpa loadpa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt holds the pair's drains high
xloadna loadna loadna vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpulla amplifiera loadpa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcopya turna loadna vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xturna turna turna vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpusha amplifiera turna vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* converter b, follows on - op
xtailb tailb reference vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xinpb loadpb on tailb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinnb loadnb op tailb vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xloadpb loadpb loadpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xloadnb loadnb loadnb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpullb amplifierb loadpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcopyb turnb loadnb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xturnb turnb turnb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpushb amplifierb turnb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* power-down
* Both converters' outputs are forced to the state with clk_div low, which the cross-coupled pair
* agrees with. Each output carries one working and one idle device, so the loads stay equal.
xpdinvn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdinvp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpdlowa amplifiera pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdidlea amplifiera vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdhighb amplifierb pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdidleb amplifierb vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* first inverters
xmnia squarea amplifiera vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ light load on the converter output, yet strong enough for the drawn next stage and cross pair at 1.76 GHz
xmpia squarea amplifiera vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnib squareb amplifierb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpib squareb amplifierb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled pair
xmnka squareb squarea vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak, only pulls the late edge in
xmpka squareb squarea vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnkb squarea squareb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpkb squarea squareb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ring side clock
* The bypass switch and the clk_out driver are the leaf pll_clksel. The corrector's loop closes
* across the two cells: it trims clk_ring here, senses clk_out at its load through sense, and follows
* while the switch's track is high, so the two are drawn together. The switch is a leaf of its own
* so that the benches which read no clk_out simulate the buffer without it.
xringinvn ring_skew squarea vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ same as the clk_div side to keep the load symmetric
xringinvp ring_skew squarea vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* duty trim
* One control sets both halves of a starved inverter, so trim up speeds its fall and slows its rise,
* and both move clk_out's high time the same way. The long devices set the slowest edge at either end.
xtrimsourcep trim_source trim vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 50 % near trim = 0.8 V at tt
xtrimfloorp trim_source vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ 3x the NMOS floor, so ring_trimmed still rises with its wiring at ss and trim = 1.0 V
xtrimp ring_trimmed ring_skew trim_source vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xtrimn ring_trimmed ring_skew trim_sink vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrimsinkn trim_sink trim vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xtrimfloorn trim_sink vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long: at ss_cold the sink is off at low trims and this floor alone sets the fall

* ring gate
xringgaten clk_ring ring_trimmed vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ holds the ring side low in pd
xringgatenb clk_ring pd vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ in series with the trim stage's pull-down path, as wide as the gate's NMOS
xringgatep ring_gate_stack ring_trimmed vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ wide, the drawn chain after it pulls the duty low
xringgatepb clk_ring pd ring_gate_stack vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ same width as the gate's PMOS, so the stack keeps the edge

* duty-cycle corrector
* The integrator compares the average of clk_out at its load (sense) with half the supply. It follows
* only while track is high, the switch's ring enable, which pd and a stop clear, and holds otherwise.
* The average is held too: fed from the reference in bypass it would carry 50 MHz ripple into the exit.
* The switch is wide and balanced, since a resistance that differs between clk_out's high and low
* phases shifts the average.
xsensen sense track sense_gated vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ wide, so its on-resistance is a few hundred ohms in both phases of clk_out
xsensep sense trackb sense_gated vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 2.5x the NMOS, for equal resistance passing a high and a low
xaverage sense_gated average vss sky130_fd_pr__res_high_po_0p35 l=55  $ about 50 kOhm, 25 ns with its capacitor; the xhigh model overflowed in gmin stepping at ss_cold
xaveragecap average vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xhalfupper vdd half vss sky130_fd_pr__res_xhigh_po_0p35 l=62  $ about 400 kOhm, 2 uA
xhalflower half half_bottom vss sky130_fd_pr__res_xhigh_po_0p35 l=62
xhalfoff half_bottom pdb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ one switch, so half sits at VDD in pd; about 1 kOhm, 0.1 % of the divider
xhalfcap half vss sky130_fd_pr__cap_mim_m3_1 w=11 l=11  $ same as the average, for equal kickback

* integrator
xotatail ota_tail reference vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ a quarter of the reference
xotaplus ota_mirror half ota_tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ lvt for headroom at ss_cold, long for gain
xotaminus ota_out average ota_tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xotaloadd ota_mirror ota_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xotaloado ota_out ota_mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrackinvn trackb track vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum: drives only the hold switches
xtrackinvp trackb track vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xholdn ota_out track trim vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, so the trim sees little charge injection on 2 pF
xholdp ota_out trackb trim vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, as the NMOS
xtrimcap trim vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32  $ 2 pF

* clk_div chain
xmnda diva squareb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ same as clk_out side to keep the load symmetric
xmpda diva squareb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmndb clk_div diva vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpdb clk_div diva vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends
