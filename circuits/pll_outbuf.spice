* pll_outbuf
.subckt pll_outbuf op on clk_out clk_div vdd vss

* ac-coupled inverters
* The ring's low level moves with vctrl and its swing falls to about 0.45 V while an UP pulse
* lowers vbp, which a PMOS-input converter cannot see. Each output is therefore coupled through a
* MIM capacitor into an inverter held at its own trip point by a long poly feedback resistor.
xcoupla op ina sky130_fd_pr__cap_mim_m3_1 w=5 l=5  $ about 55 fF, 10x the inverter's gate
xbiasa ina sidea vss sky130_fd_pr__res_xhigh_po_0p35 l=100  $ about 570 kOhm, high-pass corner near 30 MHz
xmnca sidea ina vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpca sidea ina vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xcouplb on inb sky130_fd_pr__cap_mim_m3_1 w=5 l=5
xbiasb inb sideb vss sky130_fd_pr__res_xhigh_po_0p35 l=100
xmncb sideb inb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmpcb sideb inb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* first inverters
xmnia squarea sidea vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpia squarea sidea vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnib squareb sideb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpib squareb sideb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cross-coupled pair
xmnka squareb squarea vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ weak, only pulls the late edge in
xmpka squareb squarea vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnkb squarea squareb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpkb squarea squareb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clk_out chain
xmnoa outa squarea vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmpoa outa squarea vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmnob clk_out outa vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ drives 100 fF
xmpob clk_out outa vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* clk_div chain
xmnda diva squareb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ same as clk_out side to keep the load symmetric
xmpda diva squareb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmndb clk_div diva vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpdb clk_div diva vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends
