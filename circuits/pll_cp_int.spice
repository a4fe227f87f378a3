* pll_cp_int
.subckt pll_cp_int up upb dn dnb trim0 trim1 trim2 trim3 trim4 vctrl vbn vdd vss

* A unit tail is four 0.5/1 devices in series, 0.005 of the ring's 20/1 tail. Every enabled tail runs
* all the time and only its output is steered, so the DN mirror's gate never moves.

* slice 0, 1 unit
xup0_tail0 up_tail vbn up0_stack1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xup0_tail1 up0_stack1 vbn up0_stack2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xup0_tail2 up0_stack2 vbn up0_stack3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xup0_tail3 up0_stack3 vbn up0_enable vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xup0_enable up0_enable trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdn0_tail0 mirror vbn dn0_stack1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdn0_tail1 dn0_stack1 vbn dn0_stack2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdn0_tail2 dn0_stack2 vbn dn0_stack3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdn0_tail3 dn0_stack3 vbn dn0_enable vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdn0_enable dn0_enable trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* slice 1, 2 units
xup1_tail0 up_tail vbn up1_stack1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xup1_tail1 up1_stack1 vbn up1_stack2 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xup1_tail2 up1_stack2 vbn up1_stack3 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xup1_tail3 up1_stack3 vbn up1_enable vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xup1_enable up1_enable trim1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn1_tail0 mirror vbn dn1_stack1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn1_tail1 dn1_stack1 vbn dn1_stack2 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn1_tail2 dn1_stack2 vbn dn1_stack3 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn1_tail3 dn1_stack3 vbn dn1_enable vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn1_enable dn1_enable trim1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* slice 2, 4 units
xup2_tail0 up_tail vbn up2_stack1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup2_tail1 up2_stack1 vbn up2_stack2 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup2_tail2 up2_stack2 vbn up2_stack3 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup2_tail3 up2_stack3 vbn up2_enable vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup2_enable up2_enable trim2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn2_tail0 mirror vbn dn2_stack1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn2_tail1 dn2_stack1 vbn dn2_stack2 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn2_tail2 dn2_stack2 vbn dn2_stack3 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn2_tail3 dn2_stack3 vbn dn2_enable vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn2_enable dn2_enable trim2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* slice 3, 8 units
xup3_tail0 up_tail vbn up3_stack1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xup3_tail1 up3_stack1 vbn up3_stack2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xup3_tail2 up3_stack2 vbn up3_stack3 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xup3_tail3 up3_stack3 vbn up3_enable vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xup3_enable up3_enable trim3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn3_tail0 mirror vbn dn3_stack1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn3_tail1 dn3_stack1 vbn dn3_stack2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn3_tail2 dn3_stack2 vbn dn3_stack3 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn3_tail3 dn3_stack3 vbn dn3_enable vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn3_enable dn3_enable trim3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* slice 4, 16 units
xup4_tail0 up_tail vbn up4_stack1 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xup4_tail1 up4_stack1 vbn up4_stack2 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xup4_tail2 up4_stack2 vbn up4_stack3 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xup4_tail3 up4_stack3 vbn up4_enable vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xup4_enable up4_enable trim4 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdn4_tail0 mirror vbn dn4_stack1 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdn4_tail1 dn4_stack1 vbn dn4_stack2 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdn4_tail2 dn4_stack2 vbn dn4_stack3 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdn4_tail3 dn4_stack3 vbn dn4_enable vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdn4_enable dn4_enable trim4 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* dn mirror
xmirror_diode0 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ long: DC within 2 % of UP at code 4, where 1 um gave 7 %
xmirror_diode1 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror_out0 dn_source mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmirror_out1 dn_source mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* steering
* Both sides steer through the same transmission gates on the same PFD edges, so the NMOS half
* carries the switch at low vctrl, the PMOS half at high vctrl, and UP and DN open and close
* together over the whole window. An NMOS UP switch beside a PMOS DN switch had 0.3 V of overdrive
* at vctrl = 1 V and gave UP a window 100 ps shorter than DN at code 6.
xup_on_n vctrl up up_tail vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ small: its charge is fixed while the current scales with code
xup_on_p vctrl upb up_tail vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ standard Vt at 0.15 um: a third of the lvt minimum's gate charge
xup_off_n dummy upb up_tail vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xup_off_p dummy up up_tail vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdn_on_n vctrl dn dn_source vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdn_on_p vctrl dnb dn_source vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdn_off_n dummy dnb dn_source vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdn_off_p dummy dn dn_source vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* dummy follower
* Holds dummy at vctrl. Its offset times the capacitance of the steered nodes is charge into vctrl
* every cycle, and at code 4 that sets much of the static phase error, so the pair is sized for
* offset rather than speed.
xfollower_tail follower_common vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ a quarter of a tail
xfollower_plus follower_mirror vctrl follower_common vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ lvt: vctrl drops to 0.6 V at ss; 16 um2 for offset
xfollower_minus dummy dummy follower_common vss sky130_fd_pr__nfet_01v8_lvt w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xfollower_diode follower_mirror follower_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ long for offset
xfollower_load dummy follower_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdummy_cap vdd dummy vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ about 0.13 pF, steadies dummy while only UP or DN is on
.ends
