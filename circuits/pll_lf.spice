* pll_lf
.subckt pll_lf vctrl vdd

* C1, 22 x 1.8 pF MIM, top plates on vctrl
* 40 pF keeps the integral-pump trim codes at 6 or more, where the pump matches within the phase-error budget
xc1_0 vctrl vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_1 vctrl vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_2 vctrl vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_3 vctrl vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_4 vctrl vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_5 vctrl vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_6 vctrl vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_7 vctrl vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_8 vctrl vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_9 vctrl vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_10 vctrl vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_11 vctrl vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_12 vctrl vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_13 vctrl vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_14 vctrl vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_15 vctrl vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_16 vctrl vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_17 vctrl vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_18 vctrl vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_19 vctrl vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_20 vctrl vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc1_21 vctrl vdd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends
