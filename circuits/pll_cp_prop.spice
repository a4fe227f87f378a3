* pll_cp_prop
.subckt pll_cp_prop up upb dn dnb vbp vbn vdd vss

* tails
xup_tail up_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=12.6 l=1 nf=3 ad=2.436 as=2.436 pd=17.96 ps=17.96  $ 0.63 of the ring tail
xdn_tail dn_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=12.6 l=1 nf=3 ad=2.436 as=2.436 pd=17.96 ps=17.96

* switches
xup_switch vbp up up_tail vss sky130_fd_pr__nfet_01v8_lvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xup_dummy up_dummy upb up_tail vss sky130_fd_pr__nfet_01v8_lvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xdn_switch mirror dn dn_tail vss sky130_fd_pr__nfet_01v8_lvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xdn_dummy dn_dummy dnb dn_tail vss sky130_fd_pr__nfet_01v8_lvt w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* symmetric loads
* Loads are 0.63 of the ring's, so every node sits at vbp when it carries its tail.
xup_dummy_diode up_dummy up_dummy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xup_dummy_load up_dummy vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xdn_dummy_diode dn_dummy dn_dummy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xdn_dummy_load dn_dummy vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmirror_diode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xmirror_load mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xsource_diode vbp mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xsource_load vbp mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.52 l=0.35 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
.ends
