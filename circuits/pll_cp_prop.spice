* pll_cp_prop
.subckt pll_cp_prop up upb dn dnb vbp vbn vdd vss

* tails
xup_tail up_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ p = 1, the ring tail itself
xdn_tail dn_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* switches
xup_switch vbp up up_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xup_dummy up_dummy upb up_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn_switch mirror dn dn_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn_dummy dn_dummy dnb dn_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* symmetric loads
* Every device copies the ring's half cell, so every node sits at vbp when it carries its tail.
* The ring's gain from vbp is only 0.3 to 0.5 of its gain from vctrl, so p = 1 is needed for
* damping near 1: an UP pulse then lowers vbp by about 0.19 V and speeds the ring by about 30 %.
xup_dummy_diode up_dummy up_dummy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xup_dummy_load up_dummy vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn_dummy_diode dn_dummy dn_dummy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn_dummy_load dn_dummy vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror_diode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmirror_load mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource_diode vbp mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsource_load vbp mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
