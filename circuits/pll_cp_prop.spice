* pll_cp_prop
.subckt pll_cp_prop up upb dn dnb prop vctrl vbn vdd vss

* UP source
* A copy of the replica's load with its drain at prop, which the bias amplifier holds at vctrl, so
* it carries p times the load's current however long UP lasts. Twice one load device gives p = 0.5.
xup_source up_source vctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 2p x 2/0.35 half load
xup_switch prop upb up_source vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xup_dummy dummy up up_source vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DN sink, an NMOS mirror of one more load copy
xdn_copy dn_reference vctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn_diode dn_reference dn_reference vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn_sink dn_sink dn_reference vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn_switch prop dn dn_sink vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn_dummy dummy dnb dn_sink vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* dummy follower
* Holds dummy at vctrl. It carries the whole p I of one side while the other is steered to prop.
xfollower_tail follower_common vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ one ring tail, twice p I
xfollower_plus follower_mirror vctrl follower_common vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xfollower_minus dummy dummy follower_common vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xfollower_diode follower_mirror follower_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xfollower_load dummy follower_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
.ends
