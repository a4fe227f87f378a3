* pll_cp_int
.subckt pll_cp_int up upb dn dnb trim0 trim1 trim2 trim3 trim4 vctrl vbn vdd vss

* A unit tail is four 0.5/1 devices in series, 0.005 of the ring's 20/1 tail at the ring's channel
* length. Every tail keeps running through its dummy switch while its pump switch is open.

* slice 0, 1 unit
xup0_tail0 up0_tail vbn up0_stack1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xup0_tail1 up0_stack1 vbn up0_stack2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xup0_tail2 up0_stack2 vbn up0_stack3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xup0_tail3 up0_stack3 vbn up0_enable vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xup0_enable up0_enable trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdn0_tail0 dn0_tail vbn dn0_stack1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdn0_tail1 dn0_stack1 vbn dn0_stack2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdn0_tail2 dn0_stack2 vbn dn0_stack3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdn0_tail3 dn0_stack3 vbn dn0_enable vss sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdn0_enable dn0_enable trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xup0_switch up0_drain up up0_tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup0_dummy up_dummy upb up0_tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn0_switch dn0_drain dn dn0_tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn0_dummy dn_dummy dnb dn0_tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup0_connect vctrl trim0 up0_drain vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ cuts a disabled slice off vctrl and the mirror, whose floating tail would share charge
xdn0_connect mirror trim0 dn0_drain vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slice 1, 2 units
xup1_tail0 up1_tail vbn up1_stack1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xup1_tail1 up1_stack1 vbn up1_stack2 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xup1_tail2 up1_stack2 vbn up1_stack3 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xup1_tail3 up1_stack3 vbn up1_enable vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xup1_enable up1_enable trim1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn1_tail0 dn1_tail vbn dn1_stack1 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn1_tail1 dn1_stack1 vbn dn1_stack2 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn1_tail2 dn1_stack2 vbn dn1_stack3 vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn1_tail3 dn1_stack3 vbn dn1_enable vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn1_enable dn1_enable trim1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xup1_switch up1_drain up up1_tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup1_dummy up_dummy upb up1_tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn1_switch dn1_drain dn dn1_tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn1_dummy dn_dummy dnb dn1_tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup1_connect vctrl trim1 up1_drain vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn1_connect mirror trim1 dn1_drain vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slice 2, 4 units
xup2_tail0 up2_tail vbn up2_stack1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup2_tail1 up2_stack1 vbn up2_stack2 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup2_tail2 up2_stack2 vbn up2_stack3 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup2_tail3 up2_stack3 vbn up2_enable vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup2_enable up2_enable trim2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn2_tail0 dn2_tail vbn dn2_stack1 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn2_tail1 dn2_stack1 vbn dn2_stack2 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn2_tail2 dn2_stack2 vbn dn2_stack3 vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn2_tail3 dn2_stack3 vbn dn2_enable vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn2_enable dn2_enable trim2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup2_switch up2_drain up up2_tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup2_dummy up_dummy upb up2_tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn2_switch dn2_drain dn dn2_tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn2_dummy dn_dummy dnb dn2_tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup2_connect vctrl trim2 up2_drain vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn2_connect mirror trim2 dn2_drain vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* slice 3, 8 units
xup3_tail0 up3_tail vbn up3_stack1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xup3_tail1 up3_stack1 vbn up3_stack2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xup3_tail2 up3_stack2 vbn up3_stack3 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xup3_tail3 up3_stack3 vbn up3_enable vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xup3_enable up3_enable trim3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn3_tail0 dn3_tail vbn dn3_stack1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn3_tail1 dn3_stack1 vbn dn3_stack2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn3_tail2 dn3_stack2 vbn dn3_stack3 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn3_tail3 dn3_stack3 vbn dn3_enable vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdn3_enable dn3_enable trim3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xup3_switch up3_drain up up3_tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup3_dummy up_dummy upb up3_tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn3_switch dn3_drain dn dn3_tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn3_dummy dn_dummy dnb dn3_tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup3_connect vctrl trim3 up3_drain vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdn3_connect mirror trim3 dn3_drain vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* slice 4, 16 units
xup4_tail0 up4_tail vbn up4_stack1 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xup4_tail1 up4_stack1 vbn up4_stack2 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xup4_tail2 up4_stack2 vbn up4_stack3 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xup4_tail3 up4_stack3 vbn up4_enable vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xup4_enable up4_enable trim4 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdn4_tail0 dn4_tail vbn dn4_stack1 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdn4_tail1 dn4_stack1 vbn dn4_stack2 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdn4_tail2 dn4_stack2 vbn dn4_stack3 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdn4_tail3 dn4_stack3 vbn dn4_enable vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdn4_enable dn4_enable trim4 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xup4_switch up4_drain up up4_tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup4_dummy up_dummy upb up4_tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn4_switch dn4_drain dn dn4_tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn4_dummy dn_dummy dnb dn4_tail vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup4_connect vctrl trim4 up4_drain vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdn4_connect mirror trim4 dn4_drain vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* dummy loads
xup_dummy_diode up_dummy up_dummy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xup_dummy_load up_dummy vctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn_dummy_diode dn_dummy dn_dummy vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdn_dummy_load dn_dummy vctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dn mirror
* Both load gates sit on the mirror node, a symmetric load at balance, sized so that the node sits at
* vctrl near code 20. L = 1 keeps up/down mismatch within 3.5 % from code 6 to 31.
xmirror_diode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.8 l=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
xmirror_load mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.8 l=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
xsource_diode vctrl mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.8 l=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
xsource_load vctrl mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.8 l=1 ad=0.522 as=0.522 pd=4.18 ps=4.18
.ends
