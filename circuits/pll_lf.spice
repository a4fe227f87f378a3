* pll_lf
.subckt pll_lf vctrl vdd

* C1, 11 x 1.8 pF MIM, top plates on vctrl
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
.ends
