* pll_clksel
.subckt pll_clksel clk_ring ref pd bypass ring_on ring_stop track clk_out vdd vss
* Each clock's side is a TSPC flop on the rising edge followed by the evaluate and output stages of
* a falling-edge one. The falling flop's input stage is left out: the first flop's output stage is
* transparent in the same phase and holds its output while the clock is low.

* ring clear
xringclearbn ring_clearb ring_stop vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum: the clear is a static level
xringclearbnb ring_clearb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xringclearbp ring_clear_stack ring_stop vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xringclearbpb ring_clearb pd ring_clear_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xringclearn ring_clear ring_clearb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xringclearp ring_clear ring_clearb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ring first flop, rising edge
* The request is ring_on while the reference side has not claimed clk_out.
xringsamplep ring_sample_pull ring_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum in the flops: at ff_hot their nodes hold a 10 ns reference phase
xringsamplepb ring_sample_pull reference_claimb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xringsampleclockp ring_sample clk_ring ring_sample_pull vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xringsamplen ring_sample ring_on ring_sample_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xringsamplenb ring_sample_stack reference_claimb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xringprechargep ring_precharge clk_ring vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xringprechargeclearp ring_evaluate ring_clear ring_precharge vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xringevaluaten ring_evaluate ring_sample ring_evaluate_foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xringevaluatefootn ring_evaluate_foot clk_ring vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xringevaluateclearn ring_evaluate ring_clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds the flop cleared with the clock stopped
xringsyncp ring_syncb ring_evaluate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xringsyncn ring_syncb clk_ring ring_sync_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xringsyncnb ring_sync_stack ring_evaluate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ring second flop, falling edge
xringdischargen ring_hold clk_ring vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xringchargep ring_hold ring_syncb ring_charge vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3  $ strong, so ring_hold rises and clears ring_enableb within one 0.4 ns low phase at ss_cold
xringchargeclockp ring_charge clk_ring vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xringholdclearn ring_hold ring_clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xringenablebn ring_enableb ring_hold vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ clears the drawn 13 fF of ring_enableb within the short low phase at high clk_ring duty
xringenablebp ring_enableb clk_ring ring_enable_stack vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xringenablebpb ring_enable_stack ring_hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xringenableclearp ring_enableb ring_clearb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ for a ring stopped with its clock high

* ring release
* A strong pull-up of its own raises ring_enableb at the fall of clk_ring after ring_syncb has
* risen. It is off while the ring is acquired, so it never races ring_hold's rise.
xringsyncinvn ring_sync ring_syncb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xringsyncinvp ring_sync ring_syncb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xringreleasep ring_release_stack ring_sync vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  $ clears the 13.8 fF of ring_enableb before the next rise at ss
xringreleaseclockp ring_enableb clk_ring ring_release_stack vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* track
xtrackn track ring_enableb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ drives only the corrector's hold switches
xtrackp track ring_enableb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* reference gate
* bypass changes only while ref is low, and its fall clears the reference side at once, so
* bypass alone opens the gate and holds the reference flops cleared, with no clock, while idle.
xbypassn bypassb bypass vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum inverter for the flops' clears
xbypassp bypassb bypass vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgaten gated_referenceb ref gate_stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives the selection stack and the clock inverter
xgatenb gate_stack bypass vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgatep gated_referenceb ref vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgatepb gated_referenceb bypass vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xgatedn gated_reference gated_referenceb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ a light inverter, the gate's true output drives only the reference flops
xgatedp gated_reference gated_referenceb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* reference first flop, rising edge
xclaimsamplep claim_sample_pull ring_enableb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, as on the ring side
xclaimsampleclockp claim_sample gated_reference claim_sample_pull vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclaimsamplen claim_sample ring_enableb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclaimprechargep claim_precharge gated_reference vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclaimprechargeclearp claim_evaluate bypassb claim_precharge vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclaimevaluaten claim_evaluate claim_sample claim_evaluate_foot vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclaimevaluatefootn claim_evaluate_foot gated_reference vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclaimevaluateclearn claim_evaluate bypassb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclaimp reference_claimb claim_evaluate vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclaimn reference_claimb gated_reference claim_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclaimnb claim_stack claim_evaluate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reference second flop, falling edge
xreferencedischargen reference_hold gated_reference vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum: its node holds only for half a reference cycle
xreferencechargep reference_hold reference_claimb reference_charge vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as on the ring side
xreferencechargeclockp reference_charge gated_reference vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xreferenceholdclearn reference_hold bypassb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreferenceenablebn reference_enableb reference_hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreferenceenablebp reference_enableb gated_reference reference_enable_stack vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreferenceenablebpb reference_enable_stack reference_hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* selection
xringclockn clk_ringb clk_ring vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08  $ light load on clk_ring
xringclockp clk_ringb clk_ring vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ twice the NMOS for equal edges
xselectringn selected clk_ringb select_stack vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ each stack of two 1.5 um as strong as a 1.5 um NAND, fast enough to pass 800 MHz edges
xselectringnb selected ring_enableb select_stack vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xselectreferencen select_stack gated_referenceb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xselectreferencenb select_stack reference_enableb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xselectringp ring_select_stack clk_ringb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ twice the NMOS, for equal rise and fall into the driver
xselectringpb selected ring_enableb ring_select_stack vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xselectreferencep reference_select_stack gated_referenceb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xselectreferencepb selected reference_enableb reference_select_stack vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* clk_out driver
xdrivern outa selected vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ fanout of about 3 into the output stage
xdriverp outa selected vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ twice the NMOS for equal edges
xoutn clk_out outa vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ drives 100 fF
xoutp clk_out outa vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ 3x the NMOS, near equal edges, since the corrector reads the mean

.ends
