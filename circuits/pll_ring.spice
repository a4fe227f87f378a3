* pll_ring
.subckt pll_ring band0 band1 band2 vbn vbp op on vdd vss

* stage 1, inputs crossed
xswitch1a s1n on tail1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt keeps the off side off with vctrl low
xswitch1b s1p op tail1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail1 tail1 vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74  $ long for matching with the pump slices and for flicker
xdiode1p s1p s1p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ lvt, a standard pfet leaves no window
xload1p s1p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode1n s1n s1n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload1n s1n vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* stage 2
xswitch2a s2n s1p tail2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswitch2b s2p s1n tail2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail2 tail2 vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xdiode2p s2p s2p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload2p s2p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode2n s2n s2n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload2n s2n vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* stage 3
xswitch3a s3n s2p tail3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswitch3b s3p s2n tail3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail3 tail3 vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xdiode3p s3p s3p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload3p s3p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode3n s3n s3n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload3n s3n vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* stage 4, drives the output buffer
xswitch4a on s3p tail4 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswitch4b op s3n tail4 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail4 tail4 vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xdiode4p op op vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload4p op vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdiode4n on on vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload4n on vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output buffer dummies
* Stages 1 to 3 carry the gate load that pll_outbuf puts on op and on, so that the four stages
* match. An NMOS held in inversion matches the converter's two input gates within 0.5 ps of
* stage delay at tt, ss and ff.
xdummy1p vss s1p vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ two 1 um converter inputs
xdummy1n vss s1n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdummy2p vss s2p vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdummy2n vss s2n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdummy3p vss s3p vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xdummy3n vss s3n vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* band banks
* The three bits weigh about 1 : 2.3 : 5.1, not 1 : 2 : 4, so that the largest step between
* neighbouring bands stays near 1.25:1. Over the window from 0.7 V each band spans at least
* 1.74:1 (ff, 1.71 V, 105 C), which leaves at least 43 % of overlap. A fixed MIM on every node
* holds band 0's fast end to 1.68 GHz at ff, since the divider must count it, and a wider bank
* for band 7's slow end would coarsen the steps.
* Every plate is held through its own poly resistor at 0.6 VDD while its bit is off, so that it
* sits at a known level and its swing stays inside the rails (with a pull to VDD the plates
* reached 0.33 V over VDD at ff). Each bit's divider hangs from a PMOS that turns off with its
* switches, so the divider draws nothing while the bank is in.

* s1p
xfixed1p s1p vss sky130_fd_pr__cap_mim_m3_1 w=1.15 l=1.15  $ 3.4 fF, trims band 0's slow end to 893 MHz at ff_hot
xcap1p00 s1p bank1p0 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5  $ about 14 fF
xbit1p0 bank1p0 band0 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ 0.8 kOhm at ss, 13 ps with its unit
xpull1p0 bank1p0 pull0 vss sky130_fd_pr__res_xhigh_po_0p35 l=20  $ 150 kOhm at tt, well above the plate impedance at 300 MHz
xcap1p10 s1p bank1p1 sky130_fd_pr__cap_mim_m3_1 w=2.58 l=2.58  $ 30 fF in two units
xcap1p11 s1p bank1p1 sky130_fd_pr__cap_mim_m3_1 w=2.58 l=2.58
xbit1p1 bank1p1 band1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.15 nf=2 ad=0.377 as=0.754 pd=3.18 ps=6.36
xpull1p1 bank1p1 pull1 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xcap1p20 s1p bank1p2 sky130_fd_pr__cap_mim_m3_1 w=2.71 l=2.71  $ 65 fF in four units
xcap1p21 s1p bank1p2 sky130_fd_pr__cap_mim_m3_1 w=2.71 l=2.71
xcap1p22 s1p bank1p2 sky130_fd_pr__cap_mim_m3_1 w=2.71 l=2.71
xcap1p23 s1p bank1p2 sky130_fd_pr__cap_mim_m3_1 w=2.71 l=2.71
xbit1p2 bank1p2 band2 vss vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=0.15 nf=4 ad=0.754 as=1.131 pd=6.36 ps=9.54
xpull1p2 bank1p2 pull2 vss sky130_fd_pr__res_xhigh_po_0p35 l=20

* s1n
xfixed1n s1n vss sky130_fd_pr__cap_mim_m3_1 w=1.15 l=1.15
xcap1n00 s1n bank1n0 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xbit1n0 bank1n0 band0 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xpull1n0 bank1n0 pull0 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xcap1n10 s1n bank1n1 sky130_fd_pr__cap_mim_m3_1 w=2.58 l=2.58
xcap1n11 s1n bank1n1 sky130_fd_pr__cap_mim_m3_1 w=2.58 l=2.58
xbit1n1 bank1n1 band1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.15 nf=2 ad=0.377 as=0.754 pd=3.18 ps=6.36
xpull1n1 bank1n1 pull1 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xcap1n20 s1n bank1n2 sky130_fd_pr__cap_mim_m3_1 w=2.71 l=2.71
xcap1n21 s1n bank1n2 sky130_fd_pr__cap_mim_m3_1 w=2.71 l=2.71
xcap1n22 s1n bank1n2 sky130_fd_pr__cap_mim_m3_1 w=2.71 l=2.71
xcap1n23 s1n bank1n2 sky130_fd_pr__cap_mim_m3_1 w=2.71 l=2.71
xbit1n2 bank1n2 band2 vss vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=0.15 nf=4 ad=0.754 as=1.131 pd=6.36 ps=9.54
xpull1n2 bank1n2 pull2 vss sky130_fd_pr__res_xhigh_po_0p35 l=20

* s2p
xfixed2p s2p vss sky130_fd_pr__cap_mim_m3_1 w=1.15 l=1.15
xcap2p00 s2p bank2p0 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xbit2p0 bank2p0 band0 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xpull2p0 bank2p0 pull0 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xcap2p10 s2p bank2p1 sky130_fd_pr__cap_mim_m3_1 w=2.58 l=2.58
xcap2p11 s2p bank2p1 sky130_fd_pr__cap_mim_m3_1 w=2.58 l=2.58
xbit2p1 bank2p1 band1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.15 nf=2 ad=0.377 as=0.754 pd=3.18 ps=6.36
xpull2p1 bank2p1 pull1 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xcap2p20 s2p bank2p2 sky130_fd_pr__cap_mim_m3_1 w=2.71 l=2.71
xcap2p21 s2p bank2p2 sky130_fd_pr__cap_mim_m3_1 w=2.71 l=2.71
xcap2p22 s2p bank2p2 sky130_fd_pr__cap_mim_m3_1 w=2.71 l=2.71
xcap2p23 s2p bank2p2 sky130_fd_pr__cap_mim_m3_1 w=2.71 l=2.71
xbit2p2 bank2p2 band2 vss vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=0.15 nf=4 ad=0.754 as=1.131 pd=6.36 ps=9.54
xpull2p2 bank2p2 pull2 vss sky130_fd_pr__res_xhigh_po_0p35 l=20

* s2n
xfixed2n s2n vss sky130_fd_pr__cap_mim_m3_1 w=1.15 l=1.15
xcap2n00 s2n bank2n0 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xbit2n0 bank2n0 band0 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xpull2n0 bank2n0 pull0 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xcap2n10 s2n bank2n1 sky130_fd_pr__cap_mim_m3_1 w=2.58 l=2.58
xcap2n11 s2n bank2n1 sky130_fd_pr__cap_mim_m3_1 w=2.58 l=2.58
xbit2n1 bank2n1 band1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.15 nf=2 ad=0.377 as=0.754 pd=3.18 ps=6.36
xpull2n1 bank2n1 pull1 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xcap2n20 s2n bank2n2 sky130_fd_pr__cap_mim_m3_1 w=2.71 l=2.71
xcap2n21 s2n bank2n2 sky130_fd_pr__cap_mim_m3_1 w=2.71 l=2.71
xcap2n22 s2n bank2n2 sky130_fd_pr__cap_mim_m3_1 w=2.71 l=2.71
xcap2n23 s2n bank2n2 sky130_fd_pr__cap_mim_m3_1 w=2.71 l=2.71
xbit2n2 bank2n2 band2 vss vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=0.15 nf=4 ad=0.754 as=1.131 pd=6.36 ps=9.54
xpull2n2 bank2n2 pull2 vss sky130_fd_pr__res_xhigh_po_0p35 l=20

* s3p
xfixed3p s3p vss sky130_fd_pr__cap_mim_m3_1 w=1.15 l=1.15
xcap3p00 s3p bank3p0 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xbit3p0 bank3p0 band0 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xpull3p0 bank3p0 pull0 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xcap3p10 s3p bank3p1 sky130_fd_pr__cap_mim_m3_1 w=2.58 l=2.58
xcap3p11 s3p bank3p1 sky130_fd_pr__cap_mim_m3_1 w=2.58 l=2.58
xbit3p1 bank3p1 band1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.15 nf=2 ad=0.377 as=0.754 pd=3.18 ps=6.36
xpull3p1 bank3p1 pull1 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xcap3p20 s3p bank3p2 sky130_fd_pr__cap_mim_m3_1 w=2.71 l=2.71
xcap3p21 s3p bank3p2 sky130_fd_pr__cap_mim_m3_1 w=2.71 l=2.71
xcap3p22 s3p bank3p2 sky130_fd_pr__cap_mim_m3_1 w=2.71 l=2.71
xcap3p23 s3p bank3p2 sky130_fd_pr__cap_mim_m3_1 w=2.71 l=2.71
xbit3p2 bank3p2 band2 vss vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=0.15 nf=4 ad=0.754 as=1.131 pd=6.36 ps=9.54
xpull3p2 bank3p2 pull2 vss sky130_fd_pr__res_xhigh_po_0p35 l=20

* s3n
xfixed3n s3n vss sky130_fd_pr__cap_mim_m3_1 w=1.15 l=1.15
xcap3n00 s3n bank3n0 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xbit3n0 bank3n0 band0 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xpull3n0 bank3n0 pull0 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xcap3n10 s3n bank3n1 sky130_fd_pr__cap_mim_m3_1 w=2.58 l=2.58
xcap3n11 s3n bank3n1 sky130_fd_pr__cap_mim_m3_1 w=2.58 l=2.58
xbit3n1 bank3n1 band1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.15 nf=2 ad=0.377 as=0.754 pd=3.18 ps=6.36
xpull3n1 bank3n1 pull1 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xcap3n20 s3n bank3n2 sky130_fd_pr__cap_mim_m3_1 w=2.71 l=2.71
xcap3n21 s3n bank3n2 sky130_fd_pr__cap_mim_m3_1 w=2.71 l=2.71
xcap3n22 s3n bank3n2 sky130_fd_pr__cap_mim_m3_1 w=2.71 l=2.71
xcap3n23 s3n bank3n2 sky130_fd_pr__cap_mim_m3_1 w=2.71 l=2.71
xbit3n2 bank3n2 band2 vss vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=0.15 nf=4 ad=0.754 as=1.131 pd=6.36 ps=9.54
xpull3n2 bank3n2 pull2 vss sky130_fd_pr__res_xhigh_po_0p35 l=20

* op
xfixed4p op vss sky130_fd_pr__cap_mim_m3_1 w=1.15 l=1.15
xcap4p00 op bank4p0 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xbit4p0 bank4p0 band0 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xpull4p0 bank4p0 pull0 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xcap4p10 op bank4p1 sky130_fd_pr__cap_mim_m3_1 w=2.58 l=2.58
xcap4p11 op bank4p1 sky130_fd_pr__cap_mim_m3_1 w=2.58 l=2.58
xbit4p1 bank4p1 band1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.15 nf=2 ad=0.377 as=0.754 pd=3.18 ps=6.36
xpull4p1 bank4p1 pull1 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xcap4p20 op bank4p2 sky130_fd_pr__cap_mim_m3_1 w=2.71 l=2.71
xcap4p21 op bank4p2 sky130_fd_pr__cap_mim_m3_1 w=2.71 l=2.71
xcap4p22 op bank4p2 sky130_fd_pr__cap_mim_m3_1 w=2.71 l=2.71
xcap4p23 op bank4p2 sky130_fd_pr__cap_mim_m3_1 w=2.71 l=2.71
xbit4p2 bank4p2 band2 vss vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=0.15 nf=4 ad=0.754 as=1.131 pd=6.36 ps=9.54
xpull4p2 bank4p2 pull2 vss sky130_fd_pr__res_xhigh_po_0p35 l=20

* on
xfixed4n on vss sky130_fd_pr__cap_mim_m3_1 w=1.15 l=1.15
xcap4n00 on bank4n0 sky130_fd_pr__cap_mim_m3_1 w=2.5 l=2.5
xbit4n0 bank4n0 band0 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
xpull4n0 bank4n0 pull0 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xcap4n10 on bank4n1 sky130_fd_pr__cap_mim_m3_1 w=2.58 l=2.58
xcap4n11 on bank4n1 sky130_fd_pr__cap_mim_m3_1 w=2.58 l=2.58
xbit4n1 bank4n1 band1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.15 nf=2 ad=0.377 as=0.754 pd=3.18 ps=6.36
xpull4n1 bank4n1 pull1 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xcap4n20 on bank4n2 sky130_fd_pr__cap_mim_m3_1 w=2.71 l=2.71
xcap4n21 on bank4n2 sky130_fd_pr__cap_mim_m3_1 w=2.71 l=2.71
xcap4n22 on bank4n2 sky130_fd_pr__cap_mim_m3_1 w=2.71 l=2.71
xcap4n23 on bank4n2 sky130_fd_pr__cap_mim_m3_1 w=2.71 l=2.71
xbit4n2 bank4n2 band2 vss vss sky130_fd_pr__nfet_01v8_lvt w=5.2 l=0.15 nf=4 ad=0.754 as=1.131 pd=6.36 ps=9.54
xpull4n2 bank4n2 pull2 vss sky130_fd_pr__res_xhigh_po_0p35 l=20

* plate dividers, one a bit: 300 kOhm from the PMOS to the pull line, 450 kOhm on to vss
xgate0 feed0 band0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ smallest, behind the resistors
xupper00 feed0 upper0 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xupper01 upper0 pull0 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xlower00 pull0 lower00 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xlower01 lower00 lower01 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xlower02 lower01 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xgate1 feed1 band1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xupper10 feed1 upper1 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xupper11 upper1 pull1 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xlower10 pull1 lower10 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xlower11 lower10 lower11 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xlower12 lower11 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xgate2 feed2 band2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xupper20 feed2 upper2 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xupper21 upper2 pull2 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xlower20 pull2 lower20 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xlower21 lower20 lower21 vss sky130_fd_pr__res_xhigh_po_0p35 l=20
xlower22 lower21 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=20

.ends
