* pll_pfd
.subckt pll_pfd ref fb rst up upb dn dnb vdd vss

* ref latch
* Threshold mismatch of the evaluate devices and of the output inverters sets the UP/DN skew, so they
* are wider than speed alone needs.
xref_stack ref_stack reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ standard Vt: stage nodes hold 10 ns at 105 C
xref_precharge ref_stage1 ref ref_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xref_clear ref_stage1 reset vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xref_pullup up_early_b ref_stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xref_evaluate up_early_b ref ref_foot vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xref_foot ref_foot ref_stage1 vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* fb latch
xfb_stack fb_stack reset vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ standard Vt: stage nodes hold 10 ns at 105 C
xfb_precharge fb_stage1 fb fb_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfb_clear fb_stage1 reset vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
xfb_pullup dn_early_b fb_stage1 vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xfb_evaluate dn_early_b fb fb_foot vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xfb_foot fb_foot fb_stage1 vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* reset gate
* reset_early = (up_early_b nor dn_early_b) or rst. The pull-up is two stacks in swapped order to keep
* the gate symmetric for UP and DN.
xrst_inv_n rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrst_inv_p rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xreset_a reset_early up_early_b reset_foot vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xreset_b reset_early dn_early_b reset_foot vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xreset_c reset_foot rstb vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xreset_d reset_stack1 up_early_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xreset_e reset_early dn_early_b reset_stack1 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xreset_f reset_stack2 dn_early_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xreset_g reset_early up_early_b reset_stack2 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xreset_h reset_early rstb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* reset delay
* The pulse is set mostly by PMOS pull-ups (the NOR stacks, delay2_p and the latch pull-ups) while the
* NMOS edges of the loop are kept fast. A PMOS rise spreads about 1.5:1 over the corners against
* about 2.1:1 for an NMOS fall, and the two are slowest at opposite temperatures, so the pulse spans
* about 155 ps at ff to 245 ps at ss_cold.
xdelay1_n reset_delayed_b reset_early vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xdelay1_p reset_delayed_b reset_early vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xdelay2_n reset reset_delayed_b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xdelay2_p reset reset_delayed_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3

* up and upb
xup_first_n up_first up_early_b vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xup_first_p up_first up_early_b vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xup_second_n up_second up_first vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xup_second_p up_second up_first vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
xup_out_n up up_second vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xup_out_p up up_second vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xup_pass_n up_first vdd up_pass vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ always on, stands in for the second inverter
xup_pass_p up_first vss up_pass vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xupb_out_n upb up_pass vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xupb_out_p upb up_pass vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66

* dn and dnb
xdn_first_n dn_first dn_early_b vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xdn_first_p dn_first dn_early_b vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xdn_second_n dn_second dn_first vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdn_second_p dn_second dn_first vdd vdd sky130_fd_pr__pfet_01v8 w=4.2 l=0.15 ad=1.218 as=1.218 pd=8.98 ps=8.98
xdn_out_n dn dn_second vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xdn_out_p dn dn_second vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xdn_pass_n dn_first vdd dn_pass vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62  $ always on, stands in for the second inverter
xdn_pass_p dn_first vss dn_pass vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
xdnb_out_n dnb dn_pass vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xdnb_out_p dnb dn_pass vdd vdd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66

.ends
