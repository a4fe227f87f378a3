* pll_cp_prop
.subckt pll_cp_prop up upb dn dnb prop vctrl vbn vdd vss

* UP source
* A copy of the replica's load, gate on vctrl and drain near vctrl, so it carries p times the load's
* current however long UP lasts. A source mirrored from vbn would feed back on itself.
xup_source up_source vctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ 2p x one 4/0.35 load device: p = 0.62 for damping near 1 over corners in the model bench

* UP steering
* Transmission gates: the NMOS carries the window's fast end (vctrl near 0.6 V at ss), the PMOS its slow end.
* The PMOS sit in their own n-well tied to up_source, which takes 0.25 V of body effect off their threshold.
xup_on_n prop up up_source vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ under 0.25 V at 180 uA (ss), the source stays saturated
xup_on_p prop upb up_source up_source sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xup_off_n dummy upb up_source vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as the on side
xup_off_p dummy up up_source up_source sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* DN sink, an NMOS mirror of one more load copy
xdn_copy dn_reference vctrl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=0.35 ad=1.45 as=1.45 pd=10.58 ps=10.58  $ same as the UP source
xdn_diode dn_reference dn_reference vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ wide: diode near 0.8 V keeps the copy's drain near vctrl
xdn_sink dn_sink dn_reference vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74  $ long for output resistance

* DN steering
xdn_on prop dn dn_sink vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ source under 0.5 V, a full volt of drive
xdn_off dummy dnb dn_sink vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dummy follower
* Holds dummy at vctrl. It sources the whole p I of DN while UP is steered to prop, and sinks that of UP
* while DN is.
xfollower_tail follower_common vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16  $ two tails' current on half a tail's gate area
xfollower_plus follower_mirror vctrl follower_common vss sky130_fd_pr__nfet_03v3_nvt w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9  $ native and wide: tail headroom at vctrl = 0.6 V, within 0.2 V at p I
xfollower_minus dummy dummy follower_common vss sky130_fd_pr__nfet_03v3_nvt w=32 l=0.5 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xfollower_diode follower_mirror follower_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xfollower_load dummy follower_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xdummy_cap vdd dummy vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ about 0.13 pF against steps as a side switches
.ends
