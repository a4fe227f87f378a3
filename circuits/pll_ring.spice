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


* band capacitors on s1p
* No fixed capacitor: the drawn wiring (about 28 fF a node) sets band 0, 1.03 GHz at ss extracted.
xcap1p00 s1p bank1p0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2  $ band 1 holds 800 MHz at tt, extracted
xbit1p0 bank1p0 band0 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18  $ 0.6 kOhm at ss, 16 ps with its unit
xcap1p10 s1p bank1p1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcap1p11 s1p bank1p1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xbit1p1 bank1p1 band1 vss vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=0.15 nf=2 ad=0.522 as=1.044 pd=4.18 ps=8.36
xcap1p20 s1p bank1p2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcap1p21 s1p bank1p2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcap1p22 s1p bank1p2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcap1p23 s1p bank1p2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xbit1p2 bank1p2 band2 vss vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=0.15 nf=4 ad=1.044 as=1.566 pd=8.36 ps=12.54

* band capacitors on s1n
xcap1n00 s1n bank1n0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xbit1n0 bank1n0 band0 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xcap1n10 s1n bank1n1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcap1n11 s1n bank1n1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xbit1n1 bank1n1 band1 vss vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=0.15 nf=2 ad=0.522 as=1.044 pd=4.18 ps=8.36
xcap1n20 s1n bank1n2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcap1n21 s1n bank1n2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcap1n22 s1n bank1n2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcap1n23 s1n bank1n2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xbit1n2 bank1n2 band2 vss vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=0.15 nf=4 ad=1.044 as=1.566 pd=8.36 ps=12.54

* band capacitors on s2p
xcap2p00 s2p bank2p0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xbit2p0 bank2p0 band0 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xcap2p10 s2p bank2p1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcap2p11 s2p bank2p1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xbit2p1 bank2p1 band1 vss vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=0.15 nf=2 ad=0.522 as=1.044 pd=4.18 ps=8.36
xcap2p20 s2p bank2p2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcap2p21 s2p bank2p2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcap2p22 s2p bank2p2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcap2p23 s2p bank2p2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xbit2p2 bank2p2 band2 vss vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=0.15 nf=4 ad=1.044 as=1.566 pd=8.36 ps=12.54

* band capacitors on s2n
xcap2n00 s2n bank2n0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xbit2n0 bank2n0 band0 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xcap2n10 s2n bank2n1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcap2n11 s2n bank2n1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xbit2n1 bank2n1 band1 vss vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=0.15 nf=2 ad=0.522 as=1.044 pd=4.18 ps=8.36
xcap2n20 s2n bank2n2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcap2n21 s2n bank2n2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcap2n22 s2n bank2n2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcap2n23 s2n bank2n2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xbit2n2 bank2n2 band2 vss vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=0.15 nf=4 ad=1.044 as=1.566 pd=8.36 ps=12.54

* band capacitors on s3p
xcap3p00 s3p bank3p0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xbit3p0 bank3p0 band0 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xcap3p10 s3p bank3p1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcap3p11 s3p bank3p1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xbit3p1 bank3p1 band1 vss vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=0.15 nf=2 ad=0.522 as=1.044 pd=4.18 ps=8.36
xcap3p20 s3p bank3p2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcap3p21 s3p bank3p2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcap3p22 s3p bank3p2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcap3p23 s3p bank3p2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xbit3p2 bank3p2 band2 vss vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=0.15 nf=4 ad=1.044 as=1.566 pd=8.36 ps=12.54

* band capacitors on s3n
xcap3n00 s3n bank3n0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xbit3n0 bank3n0 band0 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xcap3n10 s3n bank3n1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcap3n11 s3n bank3n1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xbit3n1 bank3n1 band1 vss vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=0.15 nf=2 ad=0.522 as=1.044 pd=4.18 ps=8.36
xcap3n20 s3n bank3n2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcap3n21 s3n bank3n2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcap3n22 s3n bank3n2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcap3n23 s3n bank3n2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xbit3n2 bank3n2 band2 vss vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=0.15 nf=4 ad=1.044 as=1.566 pd=8.36 ps=12.54

* band capacitors on op
xcap4p00 op bank4p0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xbit4p0 bank4p0 band0 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xcap4p10 op bank4p1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcap4p11 op bank4p1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xbit4p1 bank4p1 band1 vss vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=0.15 nf=2 ad=0.522 as=1.044 pd=4.18 ps=8.36
xcap4p20 op bank4p2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcap4p21 op bank4p2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcap4p22 op bank4p2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcap4p23 op bank4p2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xbit4p2 bank4p2 band2 vss vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=0.15 nf=4 ad=1.044 as=1.566 pd=8.36 ps=12.54

* band capacitors on on
xcap4n00 on bank4n0 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xbit4n0 bank4n0 band0 vss vss sky130_fd_pr__nfet_01v8_lvt w=1.8 l=0.15 ad=0.522 as=0.522 pd=4.18 ps=4.18
xcap4n10 on bank4n1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcap4n11 on bank4n1 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xbit4n1 bank4n1 band1 vss vss sky130_fd_pr__nfet_01v8_lvt w=3.6 l=0.15 nf=2 ad=0.522 as=1.044 pd=4.18 ps=8.36
xcap4n20 on bank4n2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcap4n21 on bank4n2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcap4n22 on bank4n2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xcap4n23 on bank4n2 sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2
xbit4n2 bank4n2 band2 vss vss sky130_fd_pr__nfet_01v8_lvt w=7.2 l=0.15 nf=4 ad=1.044 as=1.566 pd=8.36 ps=12.54

.ends
