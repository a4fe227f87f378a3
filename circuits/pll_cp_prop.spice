* pll_cp_prop
.subckt pll_cp_prop up upb dn dnb vbp vbn vdd vss

* tails
xup_tail up_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ p = 1, the ring tail itself
xdn_tail dn_tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 0.2 of the ring tail, see below

* switches
xup_switch vbp up up_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xup_dummy up_dummy upb up_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn_switch mirror dn dn_tail vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xdn_dummy dn_dummy dnb dn_tail vss sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18

* symmetric loads
* Every device copies the ring's half cell, so every node sits at vbp when it carries its tail.
* The ring's gain from vbp is only 0.3 to 0.5 of its gain from vctrl, so UP runs at p = 1: a pulse
* lowers vbp by about 0.19 V and speeds the ring by about 30 %. DN runs at p = 0.2 because the ring
* is not monotonic in vbp: lifting vbp past about 0.1 V turns the loads' bias devices off and speeds
* the ring up again, which would reverse the proportional path.
xup_dummy_diode up_dummy up_dummy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xup_dummy_load up_dummy vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn_dummy_diode dn_dummy dn_dummy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.35 ad=0.232 as=0.232 pd=2.18 ps=2.18
xdn_dummy_load dn_dummy vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.35 ad=0.232 as=0.232 pd=2.18 ps=2.18
xmirror_diode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.35 ad=0.232 as=0.232 pd=2.18 ps=2.18
xmirror_load mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.35 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsource_diode vbp mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.35 ad=0.232 as=0.232 pd=2.18 ps=2.18
xsource_load vbp mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.35 ad=0.232 as=0.232 pd=2.18 ps=2.18
.ends
