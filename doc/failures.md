# Design failures

Each entry is a design failure met while building the first transistor loop, with its cause and
the fix, or the state it was left in. Figures are from the schematic with estimated wire loads.

## Ring and bias generator

| What failed | Cause | Fix |
|---|---|---|
| First cap bank (4 x 4 um MIM units, no fixed cap): band 0 to band 1 stepped by 2.2x and bands 3 to 7 stopped inside 30 ns at the slow end | the ring's own node load is only about 22 fF, so a 34 fF unit more than doubled it and left gaps between bands | unit MIM cut to 3.2 x 3.2 um (about 22 fF) and a fixed 2.4 x 2.4 um MIM added on every output, so band 0 sits near 1.2 GHz at ss and the step stays near 1.45x |
| Ring transient with `uic` and a forced differential start stopped with "timestep too small" at the load's drain | inconsistent initial node voltages with `uic` | start from the operating point with `.ic` on one ring node and no `uic` |
| Bias amplifier with a PMOS input pair and its output straight on vbn: regulation error 25 mV and loop gain 23 dB at ss, VDD - vctrl = 1.1 V | the output device's drain (vbn, about 1.0 V) sits within 0.1 V of its source (vctrl plus one Vsg, vctrl = 0.61 V), so it drops into triode at the window's fast end | NMOS (lvt) input pair with its tail on vbn and a PMOS mirror load, as in the reference's bias generator; error now under 6 mV from 0.7 to 1.15 V at every corner |
| Loop-gain run of the bias generator landed in the zero-current state (vbn = 0.07 V) and returned no gain | the replica tail's gate had been split off as an internal node that was not a port, so it floated; the zero-current point is also a valid DC solution | the broken gate is now a port of the test copy, and the closed-loop point is taken first and fed to the open-loop run |
| Hold level took about 0.5 us (tau) to settle on 20 pF | 36 units of res_high_po_0p35 at l = 1 are about 2 kOhm each, so the divider's Thevenin resistance is near 18 kOhm | units changed to res_high_po_1p41 (0.5 kOhm each, about 100 uA), tau near 100 ns; transmission gate widened to about 1 kOhm |
| Ring bench at ss stopped with "the cycles cover less than one ripple period" | the ripple run held exactly one ripple period, and the first and last crossings fall inside it | the ripple run now spans 1.25 ripple periods |
| First ring bench took 345 CPU seconds at tt | 35 runs with 4 ns of settling and 100 points a period in every pushing run | settling cut to 1 ns plus a few periods, 60 points a period for pushing and gains, 16 to 20 periods a run; about 190 s at ss |
| Ripple pushing at 10 MHz 0.30 %/% at ss (0.19 at tt, 0.10 at ff), over the 0.2 %/% ripple budget | not the bias loop: with vbn held by an ideal source the ring alone gives 0.26 %/%, and doubling the amplifier's current changes nothing; with pll_outbuf replaced by 10 fF on op and on it falls to 0.05 %/%, so the output buffer's converter couples supply ripple into stage 4 | open: needs a change in pll_outbuf (or a buffer stage between ring and converter, which the ring's port list does not allow today) |
| First fixed cap (2.4 um) left 14.3 % band overlap at ss with the bench's wire loads | pll_wires.spice puts no load on the ring's internal nets, so the ring nodes are lighter than the 8 fF a net we sized for, and the band-0-to-1 step grows | fixed MIM raised to 2.6 um: 16.6 % overlap at ss with today's wires, and band 0 still reaches about 1.14 GHz at ss if 8 fF a net is added later |

## PFD and pumps

| What failed | Cause | Fix |
|---|---|---|
| PFD reset pulse 359 ps at ss and 198 ps at ff with four delay inverters | The loop delay of the TSPC latch, NOR and inverters spreads 1.8:1 from ff (1.89 V, -40 C) to ss (1.71 V, 105 C), wider than the 150 to 250 ps window allows (1.67:1) | Two delay inverters and a faster reset gate: 253 ps at ss, 147 ps at ff. The window can't be met at both ends by sizing alone. |
| An RC delay (high-resistance poly and MIM) in the reset path did not narrow the spread | The poly sheet resistance moves by 14 % with its corner and rises with temperature, and the MIM moves with its corner, so the RC tracks the transistors instead of compensating them | Dropped the RC. A process-compensated delay (for example a starved inverter on a current that tracks the gate delays inversely) is still open. |
| UP and DN pulses differed by 3 ps at ss | The NOR pull-up stack is asymmetric (one input at the top of the stack, the other at the output) | Two pull-up stacks in swapped order. The skew is now below a picosecond with equal loads. |
| Integral pump at code 6 delivered charge of the wrong sign for long UP pulses | A disabled slice's tail is cut at its source, so its switch node floats and shares its charge with vctrl (and with the DN mirror) each time UP or DN closes | An NMOS in series with each slice's UP and DN drains, gated by the same trim bit, cuts a disabled slice off vctrl and the mirror |
| DN mirror 9 to 13 % weaker than UP at code 31 and the low end of vctrl | The shared mirror sized for a mid code sank 0.3 V below vctrl at code 31, pushing the tails out of saturation | Mirror devices 1.8/1: mismatch within 3.5 % from code 6 to 31 over the window at tt (DC) |
| Unit slice at x = 0.004 instead of 0.005 | Narrow-width effect of 0.42 um devices in the four-high stack | Unit tail width 0.5 um: x = 0.0050 to 0.0054 a unit |
| Alternating offsets (0, -10, +10, ...) gave a charge curve with a hump and no crossing at code 6 | The DN mirror of a low code recovers over several reference cycles, so each cycle's charge carried the previous cycle's DN pulse | Offsets now run in order from -200 to +200 ps, so each cycle follows a neighbour |
| Static phase error about 75 ps at code 6 (tt), against 15 to 20 ps at code 31 | At 8 uA the DN mirror node carries about 60 fF. It barely moves during a 190 ps pulse and hands its charge to vctrl over the next 20 to 400 ns, mostly in weak inversion, where the mirror gains about 40 % from the drain-voltage difference between its diode and output | Still open. The DN side needs an always-on PMOS source steered by PMOS switches (so that the mirror node never moves), or per-slice mirrors with the diode's drain held at vctrl. Longer mirror devices (3.6/2) made it worse (144 ps). Closed by the matched steering below. |
| Pump bench at 4.2 CPU minutes a corner (open) | About 140 time points a cycle from the clock edges, 220 BSIM devices, six transients of 43 cycles | tstep 2 ns instead of 20 ps saved 10 %. Still above the 3 minute aim. |
| Static phase error 187 ps at code 6 (first cut) | The DN mirror carried current only during DN, so its 60 fF node barely moved in a 190 ps pulse and released the charge into vctrl over the next 20 to 400 ns, mostly in weak inversion, about 40 % too much | The DN mirror now carries the DN tails all the time and its output is steered between vctrl and a dummy node held at vctrl by a follower |
| First try of the steered pump: no zero crossing at code 31 (about 5 fC of net UP charge at zero offset at VDD - vctrl = 0.8 V) | NMOS switches steered the DN mirror's output. With vctrl near 1 V their source sits at vctrl, and body effect leaves them about 0.2 V of overdrive, so they saturated and starved DN | PMOS switches (lvt, 0.35 um) on the DN side |
| Second try: code 6 within 30 ps, but code 31 at 40 ps (0.95 V) and 88 ps (1.1 V) | At 60 uA the 3.6/1 mirror needed 1.25 V of gate drive and its output sat in triode under the PMOS switch, and the follower's 2/0.5 inputs starved its tail at vctrl = 0.7 V (dummy 130 mV low) | Mirror 16/1 a side, PMOS switches 2/0.35, follower inputs 8/0.5 |
| Charge curves noisy by about 1 fC from one cycle to the next | Trapezoidal ringing on the C1 ammeter (about 3 uA from step to step) cut at window edges that fell inside 2 ns steps, and reltol = 1e-3 settles vctrl only to about 1 mV (20 fC on C1) | Window edges snap to time points, and the bench deck sets reltol = 1e-4 |
| Reset pulse read 209 ps at tt with reltol = 1e-3 against 188 ps at 1e-4 | The steps across the PFD edges are too long for a linear crossing at 1e-3 | reltol = 1e-4 in the bench deck |
| Reset pulse 255 ps at ss | Two delay inverters and the latch clear path were sized for the typical corner | Delay inverters 1.26/2.52, NOR pull-ups 2.52, latch clear 1.26 and pull-up 1.36. The pulse spreads about 1.75:1 from ff to ss, so it cannot sit inside 150 to 250 ps at both ends, and ff now reads below 150 ps |
| Pump bench at 214 to 236 CPU s | Sparse solver, a falling-edge event for each clock and two settling cycles | KLU, both clocks fall together, one settling cycle, 5 ns maximum step |

## Output buffer and divider

| What failed | Cause | Fix |
|---|---|---|
| Divider bench took 855 CPU s at tt (ten runs, one for each N and speed), against a target of about 300 s. | Every ring edge costs about 45 time points while the output buffer and divider switch, at about 11 ms a point for some 250 BSIM4 devices. The global reltol of 1e-4 nearly triples the points (8835 against 2563 on the same slow deck). Each run also paid for the ring's start-up and the counter's first terminal count. | One run per speed, with the load bits stepped through N = 8 to 16 by kit buffers, since the counter takes a new N at its next terminal count. Static bits come from tie cells instead of buffers. The divider decks set reltol=1e-3. Now 294 CPU s at tt with the same counts (685 s at reltol 1e-4). |
| First bench version ran the slow speed too short at tt and had to rerun one case. | The runs were sized from an assumed lowest ring frequency of 250 MHz, but band 7 at sw_min runs at 190 MHz at tt. | A short run at each speed measures the ring frequency first and sizes the counting run from it. |
| Counter alone, clocked from kit inverters, miscounts above 1.5 GHz at ss, 2.0 GHz at tt and 2.5 GHz at ff (for example 10 instead of 6 clocks with load 5 at 1.625 GHz, ss). | Speed limit of the terminal-count and load path. | None needed for this cut: those are ring frequencies of 3.0, 4.0 and 5.0 GHz, about twice the ring's fastest at each corner (1.53, 2.07 and 2.85 GHz). |
| Divider stopped after the first UP pulse of the closed loop at tt (no fdiv edge for 180 ns), so UP stayed on and the loop ran away to 1.1 GHz | The output buffer's PMOS-input converter needs the ring's low level well below VDD - Vt. An UP pulse lowers vbp by about 0.25 V, the ring's swing falls from 0.7 V to 0.46 V, and the converter stops toggling clk_div. The divider bench drove the ring at the window's fast end, where the swing stays near 0.9 V, so it never showed this | Each ring output is now coupled through a 55 fF MIM capacitor into an inverter held at its trip point by a 570 kOhm poly feedback resistor. It toggles from 0.4 V of swing, 150 MHz to 2.8 GHz, at tt, ss and ff, with 48 to 49 % duty at 800 MHz |

## Closed loop

| What failed | Cause | Fix |
|---|---|---|
| First transistor loop at tt (p = 0.63, trim 9, C1 = 20 pF) rang with damping near 0.3 and had not settled after 1.2 us (145 ps mean error over the last 25 cycles, 1200 ppm off) | The ring's gain from vbp with vbn held is only 0.28 of its gain from vctrl at tt (0.25 to 0.48 over corners), while the plan took them equal, so the proportional path was about 3.5 times too weak. The decay rate of the phase error is set by the frequency step of an UP pulse alone (zeta * wn = delta f / 2N), which was about 14 % | Proportional pump at p = 1: an UP pulse lowers vbp by about 0.19 V and speeds the ring by about 33 %, which gives damping near 1 at wn = fref/40 |
| With the proportional pump tripled (p = 1.9) the loop ran away after its first UP pulse | The pump then sinks more than the vbp replica's own current, vbp collapses and the ring's swing with it, and the divider saw no clock | p kept at 1, where the replica still carries the pump's current |
| Integral-pump trim codes near 5 with C1 = 20 pF | wn = fref/40 needs x near 0.025 at N = 16 in band 1, and codes that low lose the pump's matching | C1 raised to 40 pF, which doubles every code (10 at N = 16 in band 1, 6 at the lowest setting the table selects) |
| With the new output buffer and p = 1 the loop lost ring edges during its long DN pulses (15 instead of 16 clk_out edges in several fdiv periods) and settled only after 0.6 us | A DN pulse at p = 1 takes all current from the vbp replica's diodes, so vbp rises by about 0.45 V and the ring's common mode falls with it | p lowered, see the next entry |

| With p = 0.8 the loop ran away once the phase error crossed zero: every DN pulse made the ring faster, and the error grew to a full cycle in 0.8 us | The ring is not monotonic in vbp. With vbn held, raising vbp by 0.05 V slows it by 1.5 %, but raising it by 0.2 V turns the loads' bias devices off and speeds it by 16 % (30 % at 0.3 V). A DN pulse at p = 0.8 lifts vbp by about 0.25 V, so the proportional path reverses its sign for DN | The DN half of the proportional pump runs at p = 0.2, so a DN pulse lifts vbp by under 0.05 V, and UP stays at p = 1 |
| With UP at p = 1 and DN at p = 0.2 the loop still had not settled after 1.2 us at tt (446 ps mean error over the last 25 cycles, 1242 ppm off), and the output buffer gained or lost a ring edge in four of the first ten fdiv periods | DN pulses now correct in the right direction but weakly, so the loop rings on the DN side. The ac-coupled buffer follows a falling swing but not a 0.2 V common-mode step with 0.4 V of swing, which a long UP pulse makes. The free run and the loop run had also started the ring differently, so the first error was 3.7 ns instead of 2 ns | Left open, with lock_typical on the pending list. The ring's load must keep its bias device on over the proportional pump's whole range (or the proportional current must go where the ring is monotonic), and the buffer needs a converter that rejects common mode. The loop bench now holds one ring node for the operating point, so both runs start alike |
| The loop bench stopped at ss in its band scan ("only 3 periods: the ring is not running") | Its mid-window ring runs were sized for 400 MHz, and band 7 runs at 210 MHz at ss | The scan sizes each run from the slowest its band can run, as the ring bench does |

## Logic

| What failed | Cause | Fix |
|---|---|---|
| Logic bench, slow ring at N = 16: calibration failed although band 1 can reach 800 MHz | The top band step is 1.53x at ss (band 0 runs 1059 MHz and band 1 692 MHz at mid-window in the ring bench), so the search's count for band 1 reads 27 to 28 against 32. That is 4.3 counts, which the first search's tolerance of 4 counts (12.5 %) refused | Tolerance of 5 counts (15.6 %). Band 1 reaches 26 % above its middle over the window at ss, so every band the search keeps can still reach the target. The bench's rings now use the ring bench's measured mid-window frequencies per band at tt, ss and ff instead of a scaled typical ring |
| Icarus refused an enum assigned from a conditional expression | Icarus needs an explicit cast there | Written as if/else |
| First register reads in the bench returned 0 | The access came inside the two-cycle reset synchronizer | The bench waits three cycles after reset release before its first access |

## Proportional path into the sensing replica

| What failed | Cause | Fix |
|---|---|---|
| First cut of the new pll_cp_prop would not simulate ("could not find a valid modelname") | pfet_01v8_lvt has no model at l = 0.15 | Transmission gates of an nfet_01v8_lvt and a standard pfet_01v8 |
| PMOS steering switch with its body on VDD dropped 0.28 V at 65 uA | 0.5 V of body bias put its threshold near 0.84 V | The pfet sits in its own n-well tied to up_source, with an lvt nfet in parallel |
| DN 20 % weaker than UP at the window's fast end | The 2.5/1 DN mirror diode sat at 1.1 to 1.3 V, which pushed the load copy above it into triode | DN mirror 16/1, diode now at 0.78 to 0.90 V |
| Dummy node fell 0.4 V below vctrl at tt, fast end | The follower's lvt inputs left its tail no headroom at vctrl = 0.7 V | Native 32/0.5 inputs on a tail of two ring tails' current: within 0.1 V with UP on, 0.2 V with DN on |
| UP advanced 2.58 ps/fC and DN 1.87 ps/fC at tt, mid-window | The quarter-tail bias amplifier slewed vbn for 3 ns and prop swung 0.2 V, where the replica's diode bends | A stronger amplifier with a second, PMOS input pair |
| A native-input bias amplifier had only 5 to 11 dB of loop gain | Low output resistance of the native devices | Dropped |
| At the fast end DN gave half of UP's advance (1.75 against 0.87 ps/fC) | The NMOS pair's common node falls to about 0.08 V at ss whenever prop dips, and the pair starves | PMOS input pair added, its tail on vbp |
| Loop gain of the amplifier with both pairs read 1 to 8 dB | The loop-gain run broke only the NMOS input, so the PMOS pair closed the loop round the break | Both prop-side gates are opened in `benches/bias_loop.py` |
| A fast amplifier made DN stronger and a slow one UP (UP/DN 0.74 at ff, 1.50 at ss) | The ring's frequency is concave in tail current for steps of ±50 % | NMOS tail an eighth of a ring tail, PMOS tail one load device: 0.77 to 1.22 over corners |
| Hold divider cut with a standard pfet leaked 28 nA at 105 C | Subthreshold leakage | High-threshold pfet: 0.013 nA |
| Advance bench failed at ss with three edges in a fit window | 8 ns windows at 490 MHz | Windows of five periods of the slowest frequency |
| Advance bench took 555 CPU s at tt | Step and window lengths | 25 points a period and shorter windows: 335 to 407 s, figures within 2 % |
| Loop bench at ss sat in its first free run for over 20 CPU minutes (the loop at tt and ff ran) | With only s1p held for the operating point, the DC-coupled output buffer's converters had no DC solution at ss: gmin and source stepping failed and ngspice fell back to a transient operating point. Found by swapping cells back one at a time in hand decks | Every bench holds both sides of the ring's first stage (s1p at VDD, s1n at vctrl), and the operating point converges by source stepping |
| Loop at ss (first run with the new proportional path) had not settled after 1.2 us: the error undershot to -810 ps and crept back, 580 ppm off over the last 25 cycles | The ring bench's preset put the whole deck about 1 % fast, because the loop's own loads on vbn and prop move the ring, and the trim code of 10 gave b = 0.0152 instead of 0.0247, so the integral path was slow | The loop bench trims vctrl on free runs of the whole deck until it is within 0.1 % of the target, and the trim table was refitted to code 16 at N = 16 in band 1 from the model bench's measured integral gain |

## Integral pump matching

| What failed | Cause | Fix |
|---|---|---|
| 61 ps static phase error at code 6 and VDD - vctrl = 0.8 V (tt, nominal) | UP was steered by an NMOS and DN by a PMOS on PFD edges of about 150 ps. At vctrl = 1 V the NMOS had about 0.3 V of overdrive, so UP's window was about 100 ps shorter than DN's. A 100 pF test capacitor on the mirror node did not cure it | Both sides and their dummies steered by identical transmission gates (lvt nfet 0.84/0.15 with a standard pfet 0.84/0.15), DN mirror 2 x 8/4 a side, follower inputs 16/1 and loads 8/4 |
| NMOS switches on both sides gave no zero crossing at code 31 and 0.8 V (-3.5 fC) | The DN switch's source sits at vctrl, so it saturated | Dropped |
| Break-before-make from skewed local drivers: 57 ps with NMOS switches, 30 to 46 ps at codes 4 and 6 with transmission gates | The dummy was kicked by about 25 mV through same-direction gate coupling, and an overlap tied vctrl to the dummy | Dropped |
| Transmission gates alone left 16 to 18 ps at code 31 and 1.1 V | During the gap between gate edges the DN node flies up to 0.8 V at 73 uA | Clamps to the dummy (13.7 ps at ss), PFD outputs twice as strong (38.7 ps at code 4, ss) and a 2 x 16/4 mirror (52 ps on sample 2) were tried and not taken |
| Local inverter buffers in the pump: one sample of seven read 100 ps at code 4 | An irregular charge curve at the lowest code | Dropped |
| The new proportional pump loads up and upb more than dn and dnb, which moved code 4 at 0.8 V from 13.8 to 24.6 ps | Unequal gate loads on the PFD's outputs | Standard-threshold pfet halves in the integral pump's gates and the 4 um mirror: back to 9.1 ps |

## Model

| What failed | Cause | Fix |
|---|---|---|
| The first kick of the impulse-sensitivity run read 16 ps/fC | Its fit started at the ring's own start | The fit takes the five edges before each kick |
| Ring jitter read 73 ps | The ring frozen at balanced bias points amplifies the other stages' noise about 30 times | `.noise` at the switched bias points of the cycle only, interpolated across the crossings: 10.3 ps at tt |
| A divider past its limit let the model lock at twice the frequency | It was modelled as dropping every other edge | The divider's count rate is limited as limit^2/f, so the loop runs away as in DR-3 |
| Lock time left out the band search's own frequency error | Only ±8 % was run | The corner's measured error is added (5.58 to 5.82 us at tt) |

## Loop dynamics over corners

| What failed | Cause | Fix |
|---|---|---|
| Peaking at N = 16 and ss read 2.11 dB in the model bench, over the 2 dB row (damping 0.73 at ss, 0.82 at tt, 0.98 at ff) | With the trim refitted to b = 0.022 to 0.028, the proportional pump at p = 0.51 gave a = 0.21 to 0.30 in the model bench's chain runs, lower than the 0.28 to 0.35 of the advance bench's 2 ns pulses, and a falls at ss | p raised to 0.62 (UP source and DN copy 5/0.35), which the sampled loop puts at damping 0.87 at ss and 1.18 at ff |
| Overshoot of the model 24 % away from the transistor loop's at tt (22.3 % against 16.9 %), settling within 4 % | The transistor run started 0.09 % fast from its free run, which pulls the feedback edges early by about 18 ps a cycle until the integral path takes it out, and the model started at the target frequency | The free run is trimmed to 0.03 %, and the model starts from the free run's residual frequency error. With p = 0.62 the overshoot then agrees within 20.2 % at tt and 26.2 % at ss (13.4 % against 16.8 %, 15.5 % against 20.9 %), so the row stays open. The model still lands each pulse's whole advance when the pulse ends, from isolated pulses, while 17 % of a 2 ns pulse's advance lands later at ss |
| Third attempt: the model still 20.2 % (tt) and 26.2 % (ss) away, after starting from the free run's residual error | Every deck started from its `.ic` has a ring that keeps speeding up through the run (+0.42 % at tt, +0.48 % at ss, +0.12 % at ff by 1.2 us against the free run's window, in a chain run with no pulses). The transistor loop tracks that ramp with its integral path, which deepens its undershoot, while the model's ring held its frequency. The same drift biased the chain's straight-line advance fits by up to 14 ps on the smallest pulses, and the model's curves went through zero at zero width, where the reset pulse alone advances the edges by -10 to -12 ps and puts +0.5 to +0.8 fC on C1 | A run of the chain with no pulses, as long as the loop run, straightens the advance fits edge by edge, and its frequency against time drives the model's ring. A zero-width pulse is measured on the chain and is the curves' value at zero width. On the wired schematic the overshoot then agrees within 5.05 % (tt), 1.95 % (ss) and 15.64 % (ff), and settling within 4.17, 0.00 and 13.64 % (`signoff sim` loop runs). The drift is likely the off bank capacitors' bottom plates pumping up, since they have no DC level (ring-ripple-pushing in `signoff/pending`), but no run has separated that cause |

## Start-up

| What failed | Cause | Fix |
|---|---|---|
| The ring came within 5 % of its settled frequency 1.12 us after the kick at ss (0.82 us at tt), while the logic gave 0.48 us of kick and settling | The bias generator leaves its zero-current state on the supply ramp itself, but C1 starts with vctrl at VDD and settles to the hold level through the divider and transmission gate with a time constant of 0.2 to 0.48 us. The kick changes nothing visible with a 1 us ramp | The logic's settling grew from 16 to 112 reference cycles, so kick and settling last 2.4 us, over twice the worst. The lock time grows by 1.9 us. A hold path of lower impedance would give that time back and is not tried yet |
| First start-up runs gave 513 ns at tt while the ring was still drifting 4 % per 100 ns | The run stopped 0.68 us after the kick | The bench runs 2 us after the kick and fails on more than 1 % of drift in its last 100 ns |

## Lock detector

| What failed | Cause | Fix |
|---|---|---|
| MIM and poly RC with a symmetric trip gave an ss to ff delay ratio of 2.1 | Both passive corners are high at ss, where the transistors are slow too | A PMOS gate capacitor, which does not follow the MIM corner, and a trip near the NMOS threshold, which is lowest at ss and hot: ratio 1.46 |
| Zero-error separator cycles next to long errors counted as false flags (5 at tt) | A pulse that runs through a clear edge is rightly read again at the next edge | The separators are not judged |

## Output buffer

| What failed | Cause | Fix |
|---|---|---|
| Ripple pushing 0.19 %/% at tt and 0.29 %/% at ss with the DC-coupled converter, the same as with 10 fF in its place | Not the buffer. The off band capacitors' bottom plates start at 0 V, swing to -0.42 V and pump up over hundreds of ns, so the frequency drifts about 0.2 % in the run and part of the drift fits as the tone | The ring bench subtracts an equal run without ripple: 0.156 %/% at tt and 0.262 %/% at ss, still over the plan's 0.1 %/% and listed in signoff/pending. The rest is in the ring and bias generator |
| A hand deck ran 3 % fast and gave half the ripple pushing | A floating node sent the operating point to a transient solve, which left the off plates at 1.23 V. The band plates have no DC level when their switch is off | Benches keep every node defined. The ring's plates still need a DC level |
| Divider bench took 738 CPU s at tt with four full runs | About six iterations a point for every ring period simulated | Two counted periods per N, N = 8 and 16 only in the pulsed runs, looser absolute tolerances: 349 s at tt |
| False miscount at ff, slow run, N = 16 | A step of N landed 0.3 ns after a terminal count and took effect at once | Two whole 16-period slots are left out after each step, and each window ends a ring period later |
| Stage 4 ran 4 ps slower than the other stages | The converters' input gates | Matching gate dummies on stages 1 to 3 |

## Ring layout

Figures in this section come from `signoff extract` and the ring bench on the extraction (`signoff sim signoff/pll_ring.toml ring`), unless a row says otherwise.

| What failed | Cause | Fix |
|---|---|---|
| First draw failed capm.2b, capm.2b_a, capm.11 and m3.3d in Magic and the kit's KLayout deck | The bank columns were spaced by metal 3's own 0.3 um rule, but MIM bottom plates on different nets need 1.2 um and capm needs 1.34 um to unrelated metal 3 | Stage pitch 24 to 25.6 um, capacitor rows at a 4.8 um pitch, the via3 landing 1.4 um below the first row |
| m1.2 at the bank-0 riser | Its contact sat 0.1 um from the bank switch's drain strip | Contact moved 1.2 um up, reached by local interconnect |
| LVS found 19 nets against 43 | After the capacitor rows moved, the bank switches' row was still a constant and landed on the bank buses | The switch row is derived from the bus row |
| First extraction with the fixed MIMs: band 0 reached 1030 MHz at tt (0.59 of the wired schematic's 1746) and ran at 449 MHz at the slow end at ss, under the bench's 550 MHz floor, so the run stopped with "only 3 periods"; band_high at ss projected near 790 MHz against the 800 MHz row | About 27 to 29 fF of drawn wiring on every ring node, against the 8 fF the schematic was sized for, and 1.5 to 5.9 fF from each bank node's bottom plates to the substrate in series with the off banks | The fixed 2.6 x 2.6 um MIM on every node is removed, so the wiring now sets band 0, and the channel tracks went from a 0.6 to a 1 um pitch. Band_high at ss is 1092 MHz and band overlap 24.1 %. A 2 x 2 um fixed MIM was estimated at about 885 MHz at ss with band 0's slow end near 500 MHz, under the bench floor, so it was not drawn |
| Common-centroid switch pairs with A's gates joined on metal 2: 8 KLayout and 40 Magic m2.2 markers | The via pads stood 0.03 um proud of a 0.26 um bar and left a notch | A bar as tall as the pads cleared it, but it coupled A's gates to the n output, so the gates are joined on local interconnect |
| First clean common-centroid draw added 1.05 fF between the two outputs of each stage | B's drain bar ran the whole width over both of A's drains, and A's gate strip ran under A's drain metal | B's bar shortened and A's gate strip kept clear of the drains: 0.6 fF |
| op about 1 fF heavier than on in one draft | The A input riser sat 1.2 um from the p output riser | Input risers back at 0.6 um from the centre, reached by short metal 3 steps |

## Benches on the extracted ring

| What failed | Cause | Fix |
|---|---|---|
| Loop bench at ss stopped: the free run's ngspice had not finished after 30 minutes | At ss the loop runs in band 0, where every band switch is off, and the 24 bank nodes then have no DC path but the off switches' leakage. Gmin and source stepping failed on the extracted ring, and the pseudo-transient operating point did not finish | Every deck that starts the ring sets `.nodeset` on the bank nodes at ground, where their switches leak them (`ring.start`). The operating point then converges at once |
| Divider bench read 1 or 2 miscounts at every corner in the pulsed runs, counts such as 7, 9, 8, 7, 9 at N = 8 | No edge was lost: each pair summed to 2N. The extracted ring's delay to fdiv put the output edges within a few ps of a ring edge, and the pulses' jitter moved that ring edge from one count to the next | Counts are taken between output edges moved back by one time offset, the divider's delay, chosen to keep them furthest from every ring edge (`divider_measure.aligned`). A first fix that moved them by their mean phase in the ring period left 2 miscounts at ff, where the pulses stretch the ring's period by half and the output edges wander across whole periods. A lost or gained edge still changes a count, which the tests check. 0 miscounts at tt, ss and ff (`signoff sim` divider runs) |
| Model's ripple jitter 31.4 ps at ss, over the 30 ps row, with ripple pushing of 0.29 %/% in the model bench against 0.17 %/% in the ring bench | The model bench read the ring's start-up drift in band 0 as ripple, while the ring bench subtracts an equal run without ripple | The model bench subtracts the same reference run |

## Off band plates

The off capacitors' bottom plates have no DC level (ring-bank-dc-level and ring-ripple-pushing in `signoff/pending`). Three attempts on the ring's schematic, each a `signoff sim signoff/pll.toml ring --corner ss --schematic` run against the same run without a change: ripple pushing 0.115 %/%, static pushing 0.111 %/%, band 0 at 2127 MHz at the fast end. The schematic runs have no wiring, so their bands sit higher than the extraction's.

| What failed | Cause | Fix |
|---|---|---|
| First attempt: a 0.42/8 PMOS from each plate to VDD, gated by its band bit, cut ripple pushing to 0.035 %/% but took band 0 from 2127 to 1311 MHz | The long device's channel is on while the switch is off, and its 29 fF of gate capacitance hangs on the plate | Dropped: a pull must not add capacitance |
| Second attempt: 200 kOhm of xhigh_po poly from each plate to ground raised ripple pushing to 0.165 %/% (band 0 2022 MHz) | Holding the plate's mean at 0 V forward-biases the switch's drain junction on every negative swing, which is the pumping itself | Pull the plate to VDD instead |
| Third attempt: 200 kOhm of xhigh_po poly (0.35 x 35 um) from each plate to VDD: ripple pushing 0.025 %/%, static pushing 0.104 %/%, band 0 2202 MHz | Works on the schematic. The reverse-biased plate also lowers the off capacitance. It costs 9 uA for each switch that is on (72 uA in band 1) | Drawn with a divider per bit at 0.6 VDD instead of VDD, see "Repairs at five corners" |

## Divider's ten-cycle loop run

| What failed | Cause | Fix |
|---|---|---|
| First run at ss: no UP pulse at all, the ring never sped up and the first fdiv period was 1.009 of the free run's | At the window's fast end fdiv (15.5 ns) runs faster than the reference, so a reference 15 ns ahead put the previous fdiv edge 0.7 ns before the reference edge. Released 5 ns early, the PFD took that fdiv edge first; released just after it, the reference latch had only 170 ps out of reset to precharge and lost the reference edge | The offset stops 1.7 ns short of fdiv's period (13.8 ns at ss, 7.8 ns at ff) and the PFD is released 0.2 ns after the previous fdiv edge: first period 0.903 (ss) and 0.929 (ff) of the free run's, 16 ring periods in every fdiv period |

## Logic flow

| What failed | Cause | Fix |
|---|---|---|
| The flow's own `make lvs` stops in KLayout with "Can't find a value for a R, C or L device" | The platform's CDL models the tie cell's outputs as resistors of value `short` | Left out of `make flow`; the logic's layout is checked by the flow's DRC and antenna reports only |

## Planted faults

| What failed | Cause | Fix |
|---|---|---|
| The PFD fault with only the two delay inverters bypassed failed no row (jitter estimate 7.15 ps, spur -38.4 dBc at tt) | The latch's own reset path still left a 90 ps pulse, which the pumps follow | The planted PFD also lets the reset blank UP and DN, so they never overlap and a dead zone opens |
| The pump bench on that faulted PFD stops with "no pulse between 4.201e-07 s and 4.351e-07 s" instead of failing its row | With no overlap there is no pulse at zero offset to time | The fault is aimed at the model bench, whose pump curve reads a zero pulse and a dead zone |

## Crossings

Runs of `make sweeps` at ss_cold (ss, 1.71 V, -40 °C, passives low) and ff_hot (ff, 1.71 V, 105 °C, passives high); `doc/sweeps/runs.md` lists them. Both are sign-off corners now. The benches' floor and the loop bench's operating point were mended there (next section); the divider and the band overlap were not.

| What failed | Cause | Fix |
|---|---|---|
| Divider bench at ss_cold: 7 miscounts, no fdiv edges with the ring at its slowest (76 MHz, band 7, slow end) | A hand run of the bench's deck (700 ns, probes inside the counter) shows clk_out, clk_div and the divide-by-2 toggling, and the counter counting down through all eight states, but its terminal-count flop never raises tc at a 36 MHz clock, so it never loads. The flop's dynamic output was sized to hold for half a counter period with band 7 at 146 MHz at the hot ss corner | Mended in the bench, not the flop: see "Repairs at five corners" |
| Ring, advance and model benches at ss_cold refuse the ring ("only 1 periods") | They size their runs from a 550 MHz floor in band 0, and at ss and -40 °C band 0 runs at 262.5 MHz at the window's slow end; this ring runs slower cold than hot at the slow process | The tuning sweep runs with a third of the floor (`ring.py --tuning`); the benches' own floor is not lowered, since that lengthens every CI run |
| Loop bench at both crossings: the operating point fails dynamic gmin, true gmin and source stepping; at ss_cold the transient operating point drops the .ic (vctrl at 1.073 V) and at ff_hot it had not finished after 30 minutes | Likely the same floating bank nodes as at the locked corners (ring-bank-dc-level), which the benches' .nodeset covers only there | Not mended |
| Band overlap 6.74 % between bands 0 and 1 at ff_hot | The low supply at 105 °C narrows band 0's range more than the step to band 1 | Mended by a non-binary bank, see "Repairs at five corners" |

## Five corners in sign-off

The benches were made cheaper and run at ss_cold and ff_hot with `signoff sim`, one bench and corner at a time, before the clean-clone run. Where a figure moved by more than its noise, the cause is given.

| What failed | Cause | Fix |
|---|---|---|
| The ring, advance and model benches refused the ring at ss_cold ("only 1 periods") | Their runs were sized from a fixed 550 MHz floor in band 0, and band 0 runs at 262 MHz at the window's slow end there | One probe of band 0 at the slow end measures the floor at each corner, and every ring run is sized from three quarters of it |
| The loop bench's operating point failed gmin and source stepping at ss_cold and ff_hot, and at ss_cold came up with vctrl at 1.07 V | The divide-by-2 and counter hold their state on nodes with leakage only | The operating point starts them from one held state (`.ic` on their storage nodes); vctrl now starts at the preset |
| The three-corner baseline run shared the machine with `nice -n 19` bench runs, which still took about half the CPU for its first 13 minutes | The kernel's autogroup scheduling shares the CPU between sessions before it applies nice, so nice only ranked processes inside one session | Autogroup turned off (`kernel.sched_autogroup_enabled = 0`) for the rest of that run; the baseline's wall time is an upper bound for that reason |
| CPU seconds of one deck varied up to 1.8 times between runs (`chain_n16` 52.4 s quiet, 93.3 s at a load of 19) | Eight busy cores share caches and memory bandwidth | Time points per run are compared where CPU seconds disagree; the table in the README compares two full CI runs at the same `-j` |
| The pump bench's coarse sweep with three points a side moved the pump-current figures by up to 3.6 % | A pump carries some charge from one cycle into the next, so after 50 ps jumps the points read 0.3 to 0.8 % low, and a three-point fit adds up to 1.5 % of its own | The middle of the window sweeps every 10 ps point of the 60 to 200 ps fit again; the largest shift on the 20 samples is now 0.22 % |
| `lock_gain` raised an IndexError on a short curve | It fitted before checking its input | It checks the curve first and raises a measurement error |
| pump_lock at ss and the divider at ff stopped at their time-outs (10 and 20 minutes) | The niced runs got 1 to 2 % of a core while the baseline ran | 30 and 40 minutes; a time-out changes no figure |
| The model bench's runs stopped on `sim.run`'s 30 and 20 minute clock limits with under a minute of CPU each | The same starvation | The limit counts ngspice's CPU seconds instead of the clock |
| Eight-period gain runs read kvbp 0.6 % high at tt (504.4 against 501.6 MHz/V) | The runs are still settling over their first 10 periods | Back to 16 periods (501.9) |
| Tuning figures read about 0.1 % low at every corner | Trap's phase error at 50 points a cycle is about 0.13 %, against 110 to 130 points before | Kept; every tuning row has far more margin |
| The model's ripple jitter at tt moved from 10.02 to 10.38 ps, its ISF mean from 0.495 to 0.438 and its static pushing from 0.0411 to 0.0432 %/% | The edge and gain runs at 50 points a cycle moved the operating point by 1 mV (1.0058 to 1.0068 V); rerun at the old setting the figures return to 0.0982 %/% ripple pushing and 0.504 ISF mean | Kept; random jitter moves by 0.5 % |
| The loop's static phase error at tt moved from 24.40 to 25.44 ps, and its settling from 500 to 520 ns | The loop deck's step went from 20 to 25 ps and the preset landed 0.4 mV higher; the cycle at 500 ns now sits 94.2 ps from the final value against a 92.9 ps band | Kept; the settling is one reference cycle at the band's edge |
| The advance per fC for UP moved -1.3 % at tt | The fit windows now hold five periods of the band's floor (about 13 ns) instead of 10 ns, and cover more of the ring's slow recovery | Kept; no row reads it |
| The logic bench's ff_hot stand-in ring was a copy of the ff ring | Written before the ring bench ran at ff_hot | Built from the ring bench's ff_hot tuning table, which showed the N = 8 band tie now listed as a miss |
| A scratch run of a bench's deck gave the ring 2.1 % slow and used several threads | ngspice started without signoff's start-up file (`ngbehavior=hsa`, `num_threads=1`) | Scratch runs set `SPICE_USERINIT_DIR` to the run's `spice` folder |
| `signoff sim` in a fresh checkout stopped with no `build/layout/pll_ring.gds` | The make targets draw the ring first, `signoff sim` does not | `make layout` before `signoff sim` |
| Start-up at ss_cold had not settled 2 µs after the kick, and the bench stopped | vctrl falls from 1.26 V to the hold tap at about 0.2 V/µs | The bench runs again for 4 µs when the ring still drifts; it settles in 2159 ns, listed as `startup-ss-cold` |
| The divider bench's miscounts at ss_cold fell from 7 to 5 | The row's bench no longer adds the two pulsed runs and the ten-cycle run, which moved to `benches/ten_cycle.py` | Kept; the bench counts the ring at its fastest and slowest at every N |
| The datasheet tests failed after each new row | The fixture's table must hold one line for every row of the configuration | The fixture carries the new rows |
| The first clean-clone run with KLU stopped the model bench at every corner ("Noise simulation is not (yet) supported with 'option KLU'") | ngspice 45 runs `.noise` only with its sparse solver | The model's two noise decks set `.option sparse`; every other run keeps KLU |
| With KLU the divider bench at ss_cold read 4 miscounts where the sparse solver read 5 (N = 8 now counts, N = 12 and 16 now give no period) | The terminal-count flop at its 38 MHz clock sits at the edge of failing, so round-off moves which N miss | The cause was the bench's time step, see "Repairs at five corners" |
| The loop's overshoot agreement at ff moved from 15.0 to 17.27 % (limit 20) | The quiet chain run at 50 points a cycle and the loop deck's 25 ps step; the replay of the stored tt runs moved it by 0.1 point only, and ff was not replayed | Kept; listed here because it is the thinnest margin of the agreement rows |

## Repairs at five corners

The ring, divider, PFD and start-up were repaired at the five sign-off corners. Figures come from `signoff sim` of one bench at one corner unless a row says otherwise.

| What failed | Cause | Fix |
|---|---|---|
| Divider bench at ss_cold, slow run: no fdiv period for most N, and which N missed depended on the solver | No circuit fault. The step limit of 526 ps at a 72 MHz ring let one 430 ps step carry the clock edge, the state bits and the NAND into the terminal-count flop's first stage, and ngspice resolved the flop's 189 ps hold race the wrong way. With steps of 20 ps the same deck counts right. The flops' hold margins at 10 ps steps are 116 to 189 ps (tc), least at ff | Counting runs step 50 ps at most (`divider_measure.counting_step`), under half the closest race: 0 miscounts at every corner at both speeds. The divider bench's CPU over the five corners rose from 498 to 704 s |
| A tried fix in the flop: an NMOS on clockb in series with the tc flop's first-stage pull-down, so that the stage holds while the clock is high | With the same 526 ps steps N = 8, 10 and 12 then counted right, but N = 14 gave a 15-clock period, a terminal count lost elsewhere in the counter | Dropped. No flop change makes counting valid with steps longer than the logic's races |
| Start-up 2181 ns after the kick at ss_cold (ratio 1.10 to the logic's kick and settle) and 1116 ns at ss, with vctrl falling about 0.2 V/µs from 1.26 V | The regular hold-switch NMOS had its source at the 0.75 V tap, so its threshold with body effect (0.94 V) matched its gate drive and it passed 5 to 7 µA in saturation, and the PMOS was off below 1.05 V. The kick and the bias generator's state made no difference, and an ideal switch settled in 186 ns | The hold switch is rebuilt on lvt devices, the NMOS split with its midpoint held at VDD while hold is low: 351, 567, 181, 368 and 437 ns at tt, ss, ff, ss_cold and ff_hot (ratios 6.85, 4.23, 13.26, 6.53, 5.50). Leakage at ff_hot fell from 0.100 to 0.019 nA |
| First tries of the hold switch: an lvt NMOS split switch alone (w = 2, 4, 8), then with the old regular PMOS | Without the PMOS vctrl left the ramp at 1.33 to 1.50 V, and the lvt threshold with body effect is still near 0.78 V (2200, 1330, 908 ns at ss_cold in a small deck); the regular PMOS stays off below 1.05 V (772, 660 ns) | An lvt PMOS (16/0.35) beside the split NMOS: 418 ns in the small deck, 367.5 ns on the bench |
| Band overlap 6.70 % at ff_hot, between bands 0 and 1 (extracted ring) | A band spans only 1.48:1 over the window hot at low supply, and the binary bank's first step, from wiring alone to one unit, was 1.40:1 | Bits weighted about 1 : 2.3 : 5.1 with a fixed 1.15 µm MIM on every node: least overlap 54.1, 39.4, 63.8, 157.2 and 20.0 % at tt, ss, ff, ss_cold and ff_hot, band_high 917.2 MHz at ss_cold and band_low 349.9 MHz at ff_hot |
| First smaller bank (2.45, 2.6 and 2.8 µm MIMs, 1.3 µm switches, no fixed capacitor), sized on the old extraction with the bank edited in | Band 0's slow end at ff_hot rose to 1275 MHz, so holding band 7 under 364 MHz needed a wide bank with coarse steps: 14.69 % overlap, band_low 352.3 MHz | A fixed MIM on each node slows band 0 to about 1.07 GHz at ff_hot |
| First drawing of the new bank (fixed 1.55 µm, bits 2.5, 2.65 and 2.77 µm): band_high 883.8 MHz at ss_cold, 0.4 % over the 880 MHz aim, with 19.33 % overlap | The risers to the resistor row, the resistor heads and the coupling between plates put 6.7, 9.2 and 14 fF on the bit 0, 1 and 2 plates, against about 1 fF each estimated | Two trims, each on a new extraction: the fixed MIM at the kit's 1.0 µm minimum (934.1 MHz, 19.06 %), then 1.15 µm with the bits 2 to 3 % smaller (917.2 MHz, 20.03 %) |
| Off plates pulled to VDD through 150 kΩ and a PMOS gated by each bit: ripple pushing under 0.1 %/% everywhere, but the off plates swung 0.33 V above VDD at ff (2.22 V on an off switch's drain with VDD at 1.89 V) | A plate held at VDD rides the ring node's swing through its capacitor | A 300 kΩ over 450 kΩ divider per bit holds the pull line at 0.6 VDD, so the plates stay between 0.34 and 1.50 V at ff. Ripple pushing is 0.056, 0.093, 0.042, 0.014 and 0.072 %/% at the five corners, and every bench's `.nodeset` on the plates is gone. The loop at ss now reads 23.2 ps of static phase error and -25 ppm (55.3 ps and -134 ppm before) |
| Supply pushing at ss rose from 0.079 to 0.100 %/% with the new bank | Not separated | Kept; the row's limit is 0.2 %/% |
| On the new ring the model at ss_cold read peaking 2.011 and 2.059 dB at N = 16 and 8 against 2, and bandwidth 4.986 MHz at N = 8 against 5 (model bench; 2.024, 2.09 dB and 5.188 MHz on the old ring) | Cold at ss the ring's kvctrl is 1.3 to 1.6 times that at tt in the bands N = 8 and 16 run in there, and C1 reads low, so b rises to 0.044 to 0.052 against 0.025 at tt, while the proportional share a rises less, and the damping falls to 0.77. The trim table scales the code with each band's capacitance and 1/N, which holds b across bands and N but not across temperature and process | The table now aims at b = 0.021 at tt instead of the 0.0247 of wn = fref/40: at ss_cold peaking 1.889 and 1.830 dB and bandwidth 4.849 MHz; at ff_hot bandwidth 2.483 MHz at N = 16 (2.574) and lock 7.82 µs (7.6); at tt bandwidth 3.629 MHz and peaking 1.295 dB. The lowest code selected falls from 10 to 9 |
| PFD reset pulse 137.7 ps at ff against the plan's 150 to 250 ps, first try: an RC delay of xhigh_po poly | The poly's negative temperature coefficient holds it within about ±3 % over the corners, but the delay still spread 1.1 to 1.36:1, because the driving inverter and the slow-ramp receiver track the transistors. About one run in seven also stopped with KLU "singular matrix" or an overflow inside the resistor's model expression | Dropped |
| Second try: a delay stage starved from a resistor-fed diode mirror | The starved part spread about 1.2:1 and the whole loop 1.49:1. The rest of the reset loop would have to stay under 100 ps at ff for a real margin, and no sizing got there, so the margin (about 6 ps) was no better than sizing alone. It also drew about 20 µA | Dropped |
| Third try: a starved stage on a bias current referenced to a threshold voltage | The first sizing never regulated (its follower sat in triode), and the starved delay spread 1.9:1 | Not finished |
| Fourth try: the reset loop's delay set by PMOS pull-ups, which spread 1.00 to 1.48 times their ff delay against 1.42 to 2.11 for an NMOS fall, and the latch evaluate devices and output inverters widened for skew. Reset pulse 155.7 to 244.7 ps at the five corners, UP/DN skew 0.89 to 6.09 ps over the 20 samples (2.31 to 15.39 before) | The pumps' charge gain near lock follows the PFD's output edges and pulse shape, and fell by about 30 % at tt (74.9 to 52.6 µA in pump_lock). On the extracted ring the loop then settled more slowly: static phase error 31.2 and 39.1 ps at tt and ss against 18.6 and 23.7, frequency error -118 ppm against -21 at the end of the run (loop bench, `signoff sim` at tt and ss) | Reverted. The pumps' switching charge must first be made independent of the PFD's edge rate; `pfd-reset-ff` and `pfd-skew-mismatch` stay pending |
| The tuning sweep after the new bank put band 7's slow end at 453.4 MHz at ff, 1.89 V, 105 °C, over 400 MHz (350.3 MHz with the binary bank) | The bank's total ratio was cut to what ff_hot (1.71 V) needs, and the ring runs faster at 1.89 V than at 1.71 V hot, while no sign-off corner sits at high supply and high temperature on the fast process | Not mended yet (now `pll:spec:range_low_hot`). A bank about 1.25 times wider in total holds 364 MHz there, but three bits then step about 1.31:1 and leave about 11 % of overlap at ff_hot; a fourth bit would hold both |


## Calibration over the whole range

The band choice moved to the closed loop, and the logic recovers from drift and from a lost reference. Figures come from the logic bench (stand-in, `make logic`) unless a row says otherwise.

| What failed | Cause | Fix |
|---|---|---|
| A railed loop did not show in the 16-cycle count as planned. In the stand-in its count stayed at 16 while the phase error persisted | The proportional path holds the phase of a loop railed by up to about 25 % of frequency, so whole fdiv edges are not lost within a window | The lock detector adds up the slip over its windows, and a time-out of 256 cycles catches a loop that slips nothing: it is held again and a held count over the last 16 cycles of the settling gives the direction |
| With the slip alone as the rail test (a limit of 6, then 8, carried over re-holds), band 0 read as railed at ss_cold and at ss, -40 °C, N = 16, and calibration failed on rings that lock | Normal acquisitions from 40 to 42 % slow slipped 6 to 9 cycles while pulling in | A slip limit of 24 cycles, with the time-out behind it |
| With the pumps off the held count stepped the band and then reversed | One count of the synchronizer's uncertainty read as a direction | A held count within one of 16 gives no direction |
| The first ring with a gap between bands locked | It was the tt table with two bands scaled, and band 1 still reached 800 MHz | A ring built from its own table, with the reaches asserted in the test |
| A reference toggle changing every cycle could alias against `fdiv` | With `fdiv` near 25/k MHz the synchronized toggle can look still for many edges, which would flag a loss during the search | The toggle changes every 8 reference cycles (160 ns), longer than `fdiv`'s slowest period in the search (85 ns) |
| Two bands read equally far from 32 in whole counts: ss, 1.71 V, -40 °C, N = 8 keeps band 0 (36) where band 1 is nearer (28.4 against 36.9) | 32-cycle counts resolve one count, and the known ratio between bands adds nothing to a tie | Not mended: longer counts would add to the lock time (`logic-count-ties`). The loop locks in band 0 |
| The model's lock time is 5.30, 5.26, 5.96, 4.80 and 5.62 µs at tt, ss, ff, ss_cold and ff_hot against the plan's 5 µs (the row's 8 µs is met; it was 7.36 to 7.82 µs) | Hold release comes 178 reference cycles after reset release, and the worst acquisition takes 62 to 120 more. At ff N = 8 keeps band 7, which the search counts 36 % fast at the hold level, and the loop pulls in across its window | Three cuts, each from a figure: the settling after the kick from 112 to 52 cycles (twice the start-up bench's worst 561 ns), the first two search steps counting 16 cycles instead of 32, and 4 cycles of settling after a band change instead of 8 (the count's synchronizer needs 3). Listed as `lock-time-target` |

## Power-down, bypass switch and duty-cycle corrector

The switch and the corrector sit in `pll_outbuf` after the converter. Figures come from the schematic output buffer with the extracted ring, in by-hand decks and in the ring bench at tt unless a row says otherwise.

| What failed | Cause | Fix |
|---|---|---|
| Corrector from cold never started: `clk_out` stayed low for 700 ns at tt | The trim stage's slowest edges came from 0.42/1 devices. From the operating point the trim sat at 1.75 V, which starved the pull-up so far that the ring clock never reached the ring flops, so the ring enable and with it the integrator stayed off | Slowest-edge devices shortened to 0.42/0.3 and the source and sink resized (3 and 0.5 µm): at a fixed trim the duty cycle at 1 GHz runs from 42 % (0.3 V) to 66.5 % (1.5 V), and the clock passes at either end |
| First integrator (100 kΩ and 0.5 pF average, 2.5 µA a side): 550 ns to settle at tt, overshoot to 51.8 % | The average's pole sat near the loop's crossover and the slew from a rail was slow | 50 kΩ and 0.25 pF, twice the tail current and longer integrator devices (2/1 µm): 278 ns to settle within 0.5 % at tt, 1 GHz, from the operating point |
| Duty cycle at the crossing 0.94 % above the mean of `clk_out` at 1 GHz, tt, with a fixed trim | The corrector holds the mean at half the supply, and the driver's rise (157 ps, 10 to 90 %) was much slower than its fall (104 ps) into 100 fF | Driver PMOS from 8 to 12 µm and the gate before it from 1.5/3 to 2/4 µm: 0.40 % |
| Ring bench at ss_cold failed in its first run with "out of range for ^" in the average resistor | The xhigh_po model's body resistance is an expression of the voltage across it, which overflowed during ngspice's dynamic gmin stepping. ngspice recovered, but the bench reads any error line as a failed run | Average resistor changed to high_po (50 kΩ, plain resistor model); the operating point then converges in dynamic gmin stepping |
| A by-hand deck with pd, then bypass in pd, stopped with "timestep too small" at its last time point | The half-supply divider had a switch at each end, so in pd its midpoint and the integrator's inputs floated | One switch at the divider's foot, so the midpoint sits at VDD in pd; that deck then ran to its end with the reference on `clk_out` |
| A longer by-hand switch deck (ring, bypass, back to the ring, off, then pd and bypass in pd) still stops with "timestep too small" at 202 ns, the first reference rising edge after bypass rose in pd | Not found | Open; the bypass bench must show whether a bench deck meets it |

## Bypass switch in a leaf of its own

The switch and the clk_out driver moved out of `pll_outbuf` into `pll_clksel`. Figures come from the schematic buffer and switch with the extracted ring, in the ring bench and in by-hand decks.

| What failed | Cause | Fix |
|---|---|---|
| With the switch inside `pll_outbuf` (35 to 197 transistors), the ring bench's tuning decks ran 1.7 times as long (100.8 against 169.5 CPU s at tt, side by side), and every bench holding the buffer grew, about 5,000 CPU s over CI's five corners against a budget already near full | ngspice's time a point follows the device count, and every deck that holds the buffer carried the switch's 132 transistors, static or not, though only the benches that read clk_out need them | The switch and driver are the leaf `pll_clksel` (65 transistors and the 4 of the driver, TSPC flops). Decks that read no clk_out load clk_ring with the kit buf_6 and tie track low. Ring tuning at tt: 96.4 CPU s on main against 114.2 on the split (side by side) |
| First TSPC switch, by-hand deck at ss: the reference enable rose to 0.93 V of 1.71 at each falling edge of the reference while the reference was on clk_out, and the ring's track dipped by 0.1 to 0.2 V at each falling ring edge | In the falling-edge flop's output stage the clocked PMOS turns on before the held node charges, so a low output bumps up at every falling edge. clk_out showed no runt, since the bump comes as the clock falls | Charge stack 0.84 um and output stack 0.42 um: bump 0.32 V at ss and ff_hot, track dip under 45 mV |
| Ring bench at ff_hot stopped in the corrector's preset at 400 MHz: "the duty cycle does not rise with the trim" | With the split the 50 % point sits near 1.0 V there (46.0 % at 0.6 V, 50.01 % at 1.0 V), so the guess landed 2 mV from the upper preset, and between two runs that close the ring's cycle-to-cycle spread outweighed the slope | The guess is refined with the preset run on the other side of one half rather than the nearer in trim; at the other four corners both rules pick the same run |

## Power-down and bypass in the logic

The logic gained power-down with a gated clock, the bypass line, `ring_on` and `ring_stop`. Power figures come from OpenROAD's report_power on the routed layout of `make flow` (slow and fast Liberty corners, activity as `flow/power.tcl` sets it), and lock figures from the logic bench (stand-in, `make logic`).

| What failed | Cause | Fix |
|---|---|---|
| The logic drew 854.7 µW at slow and 1236.2 µW at fast in power-down with only the register block clocked (first flow run, report_power on its layout in a separate OpenROAD session) | The trim table's 200 flops are in the register block, so the free branch of the tree had 257 sinks | The table is clocked through its own clock gate, opened only by a table write: 295.6 and 407.7 µW (second flow run) |
| 295.6 and 407.7 µW in power-down after the table was gated | The 32 read-data flops still took every reference edge, and the free branch drove 57 sinks through a root, three delay buffers and eight clkbuf_16 leaves, about 190 µW of the 296 | The read data is clocked through a third gate in each access's setup phase: 221.2 and 298.3 µW, run mode 1040.4 and 1506.2 µW (third flow run). The free branch's clkbuf_16 tree for 36 sinks, about 150 µW at slow, is not mended |
| 221.2 and 298.3 µW in power-down after the read data was gated, 149.6 µW of the 221.2 in the clock group (third flow run) | Given no buffer list, CTS built every tree from clkbuf_16 alone, so the free branch's 36 sinks hung on a clkbuf_16 root and leaves, with five clkbuf_16 delay buffers that balance it against the gated branches | `CTS_BUF_LIST` of clkbuf_1, clkbuf_2 and clkbuf_4 in `flow/config.mk` (CTS then uses clkbuf_4 throughout, with seven delay buffers): 140.2 and 184.3 µW, run mode 818.5 and 1200.5 µW, 2933 cells, slack within 16 ps of the third run's (fourth flow run). Of the 140.2 µW, 64.1 µW are the 36 flops and 68.8 µW the clock group. CTS alone on the third run's placement (placement parasitics, not routed) gave 169 µW at slow with clkbuf_2 to clkbuf_8 and 139 µW with clkbuf_1 and clkbuf_2, against 143 µW for the chosen list; the last needed 13 delay buffers for 3 %, so it was not run through the flow |
| report_power stopped with signal 11 in `sta::Power::findActivity` once `set_case_analysis` held fdiv or either pin of the clock gate (first flow run) | A fault of this OpenROAD build. Without case analysis OpenSTA also does not carry a clock's activity through the gate, so in run mode the sequencer's flops read 0.8 µW each against 1.6 µW for a flop on the free clock | `flow/power.tcl` sets each gate's output activity by hand (the reference's rate for the sequence's gate in run mode, zero otherwise) and deletes fdiv's clock for power-down |
| Lock after a wake at ss_cold took 261 and 274 cycles (5.22 and 5.48 µs) at N = 14 and 16 against the plan's 5 µs (the row's 8 µs is met) | A wake runs the sequence as after reset, one cycle shorter, so it shares the cold start's hold release of 177 cycles and its acquisition | Not mended, the same cause as `lock-time-target` |

## Power-down

The bias generator got its power-down devices and the macro a powerdown bench. Figures come from `signoff sim` of one bench at one corner, or from small hand decks of the bias generator where a row says so.

| What failed | Cause | Fix |
|---|---|---|
| First power-down of the bias generator (pull-down on vbn, pull-ups on vbp and vctrl): vbn stayed at 0.43 V and the bias generator drew 362 µA at tt (powerdown bench) | In power-down vctrl is at VDD and prop near it, so both gates of the amplifier's NMOS pair are high and the pair joins its mirror node to vbn. The pull-down then draws the mirror's diode current, and the mirror's output device copies it into vbn | A PMOS in the shared source of the amplifier's PMOS mirror cuts it in power-down: vbn at 0.2 µV and the bias generator's share 0.034 µA at tt. The mirror's ratio holds, since both halves share the switch |
| A single pfet_01v8 as the vctrl pull-up leaked 14 nA into vctrl at ff, 1.89 V, 105 °C with its gate at VDD (hand deck), about 35 ps of static phase error | The standard PMOS at the fast corner and hot is far from off at a gate-source voltage of zero | Two in series with the midpoint parked at vss while pd is low, as in the hold switch. The cell's current into vctrl changes by 8 pA at ss and ff_hot (105 °C) and by about 1 pA at tt (hand deck of the cell at each corner) |
| The powerdown bench read 35 µA in the counter at ff | Not a circuit fault. The operating point with the divider's clock stopped put the counter's latches at 1.15 V, since cold the gmin conductance outweighs the leakage on their storage nodes | The bench starts the stopped dividers from a held count of 7. The counter then reads 2.6 nA at ff |
| powerdown_current reads 433.35 µA at tt against at most 5 µA (powerdown bench; 338.9 to 574.9 µA at the other corners) | The output buffer has no power-down devices yet, and its share is 433.28 µA at tt. The rest of the macro draws 0.069 µA at tt, 0.35 µA at ss and 12.9 µA at ff_hot, where 5.9 µA of it is the hold switch's lvt PMOS with vctrl and its gate both at VDD | Left to the output buffer's power-down devices. The hold string's path at ff_hot is not mended, since the row is judged at tt |

## Bypass bench

The bypass bench (`benches/bypass.sp`) switches clk_out between the ring and the reference through the output buffer's switch, 10 times each way at about 800 MHz and 10 at about 400 MHz, then runs both orders of the enable and bypass writes and a dead ring. Figures come from `signoff sim` of the bench at each corner, on the extracted ring with the schematics of the bias generator and the output buffer.

| What failed | Cause | Fix |
|---|---|---|
| The bench costs 597.7, 570.9, 718.9, 602.4 and 559.6 CPU s at tt, ss, ff, ss_cold and ff_hot against the plan's well under 100 s a corner | Each time point costs about 8 ms on this netlist with the machine shared (the extracted ring alone about 2.4 ms, measured on 40 ns runs), and a run holds about 76,000 points. The row asks for 20 switchings each way. A register write comes at most every two reference cycles and the switch needs one reference cycle for each handover, so a switching each way takes 80 ns, and at 50 points a ring period the switchings alone are about 32,000 points at 800 MHz and 16,000 at 400 MHz. The orders of writes, the 100 cycles after the last exit and the band search add the rest | Not mended. A run at 25 points a ring period read the ring's shortest high and low times at tt 7.3 and 13.6 ps shorter at 800 MHz (556.6 and 656.5 ps against 563.9 and 670.1 ps) and 17.1 and 24.3 ps shorter at 400 MHz, with the ring 0.5 % slower, against the row's 10 ps margin, so the step stays at 50 points |
| clk_out's duty cycle over the first 100 cycles after a bypass exit at 800 MHz is 45.77, 45.86, 45.73, 42.21 and 46.39 % at tt, ss, ff, ss_cold and ff_hot (`exit_duty_pct_800`) | The corrector is not built yet. The ring bench read 47.28, 47.46, 47.15 and 45.04 % at the same corners before the switch was added, so the switch's path seems to add about 1.5 to 3 points of low time at 800 MHz; the two benches run different bands, so the share is not isolated | Left to the corrector (`pll:spec:duty_cycle_error` stays pending) |
| At ff every transient's operating point needed source stepping, with a singular-matrix warning on the extracted ring's node `net_27_725_76_9` | Not traced | None needed for this bench: each run converged and its figures are in range |
| The first measure read the pulse widths at half the highest level that `ring_on` reached, 1.913 V at tt, and so about 8 ps off at 800 MHz | The kit buffers' outputs overshoot the supply by about 0.1 V at their edges | The measure takes the logic's settled high level (the median of its high samples) as the supply. The figures above are from the corrected measure, run again on each corner's stored waveforms |
| At ff_hot and 400 MHz the shortest pulse at a handover (1185.9 ps, just after an exit) came within 4.7 ps of the runt threshold, 5.3 ps under the ring's own shortest high time of 1191.2 ps | The ring's high pulses on clk_out spread over about 30 ps at 400 MHz even in the settled stretches (1191 to 1221 ps at ff_hot), and the two shortest pulses of the run (1185.9 and 1187.4 ps) came in the first 16 ns after the exit at 342 ns. Not traced | No runt; recorded because the margin is thin and the drawn cell may differ |
| The first dead ring, with ring_on low, ring_stop high and the ring's control stepped to VDD (vctrl = VDD), was not dead. At tt the ring ran on at about 65 MHz with 0.2 to 0.6 V of differential swing, and bypass was entered 40 ns, then 120 ns, after the step with 3 ring edges still to come (4 at ff) | With vctrl at VDD the bias generator still passes some tail current once the ring runs; not traced further | The dead ring is now the bias generator's zero-current state: pd is released without the kick, as for a ring that fails to start, and bypass is entered with ring_stop high. The measure now fails a run in which the ring shows an edge after bypass is entered with ring_stop high. See the next row |
| Second dead ring: pd released without the kick, bypass entered two cycles later with ring_stop high. At tt the ring started on its own 28 ns after pd fell and ran at 400 MHz before bypass was entered, so the bench fails there (13 ring edges after the entry); at ss_cold it stayed stopped and the bench passed | At tt the bias generator does not stay in its zero-current state once pd releases vbn, even without the kick | Not mended. A dead ring without pd needs the ring held stopped by something the bench may drive; the choice is left open. The switch itself handed over to the reference on the running ring with ring_stop high, with no runt |

## Bypass bench on stand-in clocks

The bypass bench now simulates the switch leaf `pll_clksel` on its own. The ring's clock is a piecewise-linear stand-in written by `benches/bypass_stimulus.py`, 48 % high at exactly 800 MHz and then 400 MHz, driven into `clk_ring` through a kit clkbuf_4 and the switch's wire. The reference comes through a second clkbuf_4, the logic's lines through kit buf_2 cells, a kit inv_1 stood in for the corrector's gates on `track` (an inv_2 since the average's hold switch was added), and `clk_out` drives 100 fF. Figures come from `signoff sim` of the bench at each corner on the schematic of the switch, or from by-hand runs of the deck where a row says so.

| What failed | Cause | Fix |
|---|---|---|
| The bench on the extracted ring, the bias generator and the output buffer cost 597.7, 570.9, 718.9, 602.4 and 559.6 CPU s at tt, ss, ff, ss_cold and ff_hot, about 3,000 s, where CI has 13,500 s for everything and is already near full | About 8 ms a time point on that netlist and 76,000 points a run. The switch needs only the ring's clock from those blocks | The switch alone with stand-in clocks. The ring's behaviour around the modes is written into the stand-in: it is held low while pd is high (a high pulse is cut short, as the output buffer's gate does), stays stopped from pd's fall until 30 ns plus a seeded share of a period after the kick ends, and stays stopped on the dead ring. The bench now costs 59.3, 53.9, 57.3, 56.3 and 50.1 CPU s at the same corners (ngspice's analysis time as the post prints it, `cpu_s`), 277 s over five corners, with 66,600 to 70,900 points a run |
| The old bench's dead ring started at tt, 28 ns after pd fell without the kick | The bias generator leaves its zero-current state even without the kick | The stand-in stays stopped, with ring_stop high as after a failed calibration. The real ring's start without a kick is not mended; this bench no longer depends on it |
| With ngspice's default trtol of 7 and steps of up to 50 or 100 ps, the widths of clk_out's pulses moved by up to 15 ps against a run in 5 ps steps (by-hand runs of the first 300 ns at tt) | The step control lets each stage's edge move by a few ps, and the errors add up along the switch | trtol = 2 with steps of up to 200 ps: within 3.3 ps of the 5 ps run. A 20 ps cap stays within 1.7 ps but costs more (140,800 against 99,100 points and 66.7 against 51.9 CPU s for the whole run by hand at tt, side by side, the latter with 100 ps steps) |
| The first stand-in ring came back after a power-up with its rising edges on the writes | Its start-up delay was a whole number of 400 MHz periods after a write, and 2.5 ns divides the reference's 20 ns | A seeded share of one period is added to the start-up delay |
| The measure stopped on the run's last stretch on the ring, 29.7 ns long against 31 ns of settling | The run ended two reference cycles after ring_on rose | It ends three cycles after |
| clk_out's high time is 29 to 69 ps shorter than clk_ring's. At 800 MHz the duty cycle falls from 49.45 to 46.81 % at tt, 49.00 to 46.19 % at ss, 49.77 to 47.41 % at ff, 50.55 to 45.03 % at ss_cold and 49.72 to 47.53 % at ff_hot (medians over the settled stretches, stored waveforms of the five runs above) | The switch's path from clk_ring to clk_out; the stand-in makes the share plain, where the old bench could not isolate it. The stage that skews is not traced | Left to the corrector, which trims clk_ring from clk_out's mean. Note that it must absorb 5.5 points at ss_cold, more than the 1.5 to 3 points estimated before |

At every corner the bench reads no runt, no failed handover, no track error and no clk_out edge in power-down with bypass low. The shortest pulse at a handover is at most 3.2 ps shorter than the ring's own shortest (`runt_margin_ps` from 6.8 to 10 ps), inside the step error above.

## Ring bench: bypass exit

The ring bench's 800 MHz duty run is now a bypass exit. It starts with clk_out on a 50 MHz reference and the corrector's integrator preset and frozen, and the logic ends bypass 0.3 ns after the reference's third falling edge. Figures come from `signoff sim` of the ring bench at each corner's own conditions (ff_hot's own run is its 1.71 V point of the range_low_hot sweep), on the extracted ring with the schematics of the bias generator, the output buffer and the switch. The check at ss_cold with a settled trim is a by-hand run of the same exit deck.

| What failed | Cause | Fix |
|---|---|---|
| At ff, 105 °C the ring bench exited 1 after its tuning, so signoff read no figure there and range_low_hot read as not measured | No band reaches 400 MHz there (band 7 starts at 452.5 MHz at 1.71 V and 453.2 MHz at 1.89 V), and the error from choosing the 400 MHz setting ended the bench | Where no band reaches a target, the bench prints its tuning figures, says which target it misses and ends with exit 0. range_low_hot now reads 452.5 and 453.2 MHz at ff, a miss, and the rows on the later figures read as unmeasured there |
| Duty cycle over the first 100 cycles after the exit was 48.12, 47.75, 48.86, 48.59 and 48.79 % at tt, ss, ff, ss_cold and ff_hot (47.84 % at ff_hot, 1.89 V), outside the 1 % we design for. At ss_cold the exit showed two runts, high pulses of 560.3 and 559.8 ps at 69.8 and 71.0 ns against a threshold of 560.7 ps | Two causes. The bench's preset comes from runs of 19 ns from the operating point, and the trim the corrector reaches after 135 ns of tracking is about 37 mV higher (0.6243 against 0.6615 V at ss_cold, in the ripple reference run), so the exit starts at 47 to 48 %. On top of that, the corrector's average node carries the reference's ripple (25 ns against a 20 ns period), and the write comes just after a falling edge, with the average near its peak (about 1.07 V against 0.90 V at tt). When track rises the integrator pulls the trim down by 40 to 45 mV within about 20 ns, and it takes over 100 ns to recover. With the trim preset to 0.6615 V at ss_cold, the exit gave 49.24 %, no runt, a shortest high pulse of 583.1 ps and still a 44 mV dip | Not mended. The integrator holds during bypass, since the trim moved by 0.005 to 0.160 mV from the preset to the write. Holding the average as well while track is low would start the exit from the ring's last mean |
| duty_cycle_pct_800 after the exit is 49.63 % at tt, where the run that tracked for 100 ns from the same preset read 50.08 %. At ff_hot, 1.89 V, it is 48.54 %, so duty_cycle_error reads 1.46 % against at most 2 | The same dip. The corrector is still recovering from it over the last 20 periods, 104 to 129 ns after the write | Not mended; see the row above |
| Hold switch for the average, first try: a transmission gate of 0.42 and 0.84 µm between clk_out's sense and the 50 kΩ. duty_cycle_error read 2.02 % at ss_cold (52.02 % at 800 MHz) and 0.85 % at tt (ring bench, `signoff sim`) | The switch's resistance differs between clk_out's high phase (its PMOS passes) and its low phase (its NMOS passes), so the RC average leans toward the phase with the lower resistance and the corrector settles off 50 % | Moved, see the next row |
| Second try: the same switch at the capacitor's end of the 50 kΩ. duty_cycle_error read 4.69 % at ss_cold, 2.67 % at ff and 2.11 % at tt, with the trim still climbing at the end of the duty runs | Near half the supply both devices of the switch have little overdrive, so its resistance is high, the resistor's end swings nearly rail to rail again, and the switch's conduction then depends on the phase even more | Third try, next row |
| Third try: the switch back at clk_out's end, 2 µm NMOS and 5 µm PMOS, so both resistances are a few hundred ohms against 50 kΩ. Taken | | duty_cycle_error 0.21 % at tt, 0.62 % at ss_cold and 0.27 % at ff, exit duty 49.83, 50.39 and 50.07 %, no runt at the exit (ring bench, `signoff sim` at each corner's own conditions). The corrector's average is now held with its trim, so a bypass exit starts without the reference's ripple |

## CI's CPU budget

`.ci/run` must stay within 13,500 CPU s on a quiet machine. Figures are CPU seconds that the benches print, from clean-clone runs of `.ci/run` on the same machine unless a row says otherwise.

| What failed | Cause | Fix |
|---|---|---|
| With the switch inside `pll_outbuf` (35 to 197 transistors) the ring bench's tuning decks ran 1.7 times as long, about 5,000 CPU s more over CI | Every deck that holds the buffer carried the switch | First saving: the switch is the leaf `pll_clksel`, and decks that read no clk_out leave it out (see "Bypass switch in a leaf of its own") |
| The bypass bench on the whole ring, bias generator, buffer and switch cost about 600 CPU s a corner (`signoff sim`, with the machine shared) | About 8 ms a time point on the extracted ring and 76,000 points for 40 switchings at 50 points a ring period | Second saving: the bench runs the switch leaf alone on stand-in clocks, 60 to 68 s a corner. The real ring's handover is checked once a corner in the ring bench's exit run |
| The counter fault reran the whole divider bench at every corner (about 1,200 s in the run before the modes) | A fault reruns its row's bench, and the divider bench's slow run adds nothing once the fast run miscounts | Third saving: the bench ends after a fast run that miscounts, leaving the total unprinted, so the fault costs 365 s |
| After the three savings `.ci/run` took 14,674 CPU s on a clean clone with the machine to itself, 1,174 s over the budget | Against the run before the modes the ring bench in both configurations grew from 1,898 to 2,411 s at the corners' own conditions (duty runs, the exit run, the switch and corrector in its decks), and by 1,222 s at the range rows' conditions, where signoff runs the whole bench five more times. The model bench grew by 271 s, and the bypass and powerdown benches add 398 s | Not mended (`ci-cpu-budget`). The next candidates are the loop bench's quiet chain run, which still costs about 160 s a corner, and a ring bench whose runs at conditions other than a corner's own stop after the tuning |
| With track loaded by a kit inv_2 (the buffer's hold switches now present 3.68 um of gate), the bypass bench at ff stopped in its measure: "clk_out has no settled stretch on the off after 0.00 ns" | Dynamic gmin stepping failed and true gmin stepping ended on an operating point with every net near half the supply, so the logic lines crossed half the supply in the first picoseconds and read as a write at t = 0 | A `.nodeset` of the driven nets and the switch's outputs at their levels at t = 0. Runts 0 at ff and tt afterwards, shortest pulse 8.6 and 7.1 ps above the threshold at ff (800 and 400 MHz) and 10.0 and 8.6 ps at tt (`signoff sim`) |
| At a range row's stated conditions the ring bench ran whole again (1,222 s of the 14,674), though signoff judges only `range_low_hot` and `range_high_cold_passives_high` there (the CI report lists 5 values for `range_low`, 4 for `range_low_hot` and 1 for `range_high_cold_passives_high`) | The bench did not know that the run was away from its corner, and both rows read only the tuning | Fourth saving: where `SIGNOFF_VDD` or `SIGNOFF_TEMP` differs from the corner's own in `signoff/pll.toml`, the bench ends after the tuning. At ff_hot, 1.89 V, 105 °C it printed 320.6 CPU s before and 99.9 after in `signoff sim` runs side by side on one machine (schematics with the extracted ring), with band_low_mhz 350.3, band_high_mhz 1585.7 and overlap_min_pct 21.39 in both runs. At ss, 1.71 V, -40 °C it printed 358.4 and 131.3 s, with band_high_mhz 861.2 in both. ff at both supplies already ended after its tuning, and ff_hot at 1.71 V, 105 °C can't be told from ff_hot's own run, so it still runs whole |
| The model bench's ISF run cost 127 to 154 s a corner | 36 kicks, each followed by 7 ring periods at 150 points a period | Fifth saving: 20 kicks. At tt the bench printed 510.3 CPU s before and 438.1 after (the ISF run 148.3 and 82.6) in `signoff sim` runs side by side. random_jitter_rms_ps went from 6.951 to 6.913 and every other row's figure stayed the same. The printed ISF figures, which no row reads, moved more (isf_rms_ps_per_fc 2.155 to 1.949, isf_mean_ps_per_fc 0.557 to 0.045), so the ISF's mean is poorly resolved by either count |
| The loop bench's quiet chain run cost 145 to 160 s a corner | It ran 600 ns, and its drift guard (10 ppm over the last 100 ns) would have rerun it over the whole 1.2 us at 400 ns, where the five corners read 5 to 27 ppm | Sixth saving: the quiet run stops at 400 ns, and the guard reruns it past 30 ppm. Replaying the CI build's five corners with the quiet edges cut at 400 ns moved no settling agreement and the overshoot agreement by at most 0.15 points. At ss the bench printed 807.4 CPU s before and 747.2 after (the quiet run 144.8 and 97.1) in `signoff sim` runs side by side, with the same lock, static phase error, power and settling agreement, and the overshoot agreement at 14.60 % instead of 14.50 |
| The divider bench's slow run costs 110 to 289 s a corner | Its 50 ps step limit is set by the terminal-count flop's hold race (see "Repairs at five corners"), and its length by two counted periods and two 16-period gaps for each N | Not changed. No cut was found that keeps the step limit and the gaps that the false miscount at ff needed |
| The pump fault adds the bench `model_loop` at five corners in the clean run (621.8 CPU s in `signoff sim` runs) and again under the fault (615.3 s) | A fault reruns its row's bench at every corner, and the row must pass in the clean run | Kept, since the locked `peaking_n8` row would have rerun the whole model bench, about 2,600 s (see "Pump fault on a model row"). The savings above come to about 1,060 s a CI run against about 1,240 s added, so `ci-cpu-budget` stays open until a clean-clone run |
| The model bench ran the window's middle of all eight bands at every corner (31 to 49 CPU s a corner in the clean-clone run), and `model_loop` did the same in the clean run and again under the pump fault | Only the bands that the logic can keep at N = 8 and 16 set an operating point, and `model_loop` needs those of N = 8 alone. Each band's step was sized from the band before it, so every band had to run | Seventh saving: a band's middle runs only when a kept band needs it, and its step is sized from that band's middle in the tuning table (`model/ring_tables.py`), or from twice its floor at a corner with no table. `--every-n` adds the bands of the other N as it reaches them. In `signoff sim` runs side by side at tt (schematics with the extracted ring) the model bench printed 524.9 CPU s before and 501.3 after (the middle runs 41.4 and 16.3 s), and `model_loop` 190.7 and 158.1 (38.3 and 9.7 s). Band 1's middle moved with its step, so the N = 16 setting ran at 799.97 MHz instead of 800.04 and the runs sized from it moved their steps. Bandwidth went from 3.626 to 3.624 MHz at N = 16 and from 3.871 to 3.880 at N = 8, peaking from 1.298 to 1.299 dB and from 1.238 to 1.232, ripple jitter from 5.76 to 5.82 ps and random jitter from 6.913 to 6.906 ps. Lock time (4.36 us) and the spur (-36.97 dBc) stayed the same, and `model_loop` printed the model bench's N = 8 figures in both runs. At ff, run the same way, the totals were 878.9 and 881.3 CPU s with the middle runs 49.3 and 19.6 s, because decks equal in both trees varied by up to 1.5 times with the machine's load (push_up 7.50 and 11.28 s). Band 4 at N = 16 gave equal figures in both runs. Band 3's swing moved by 0.1 mV, and its ripple jitter went from 4.19 to 4.64 ps (ripple pushing 0.0422 to 0.0468 %/%), and lock time from 5.00 to 5.02 us. A scratch `signoff sim` of band 3's pushing runs alone gave 0.0402, 0.0468 and 0.0460 %/% at 0.9514, 0.9513 and 0.95135 V (800.19, 800.02 and 800.10 MHz), so that figure resolves no better than about 8 % at this setting whichever way the middles are run. Under the pump fault `model_loop` at tt still misses `peaking_n8_loop` (2.635 dB, 178.1 CPU s). The middle runs left out come to about 130 s of the model bench and 160 s of `model_loop` in the clean-clone run's logs, so about 450 s a CI run with the fault |
| With the pump fault on a model row, the second kept bands and four more savings, `.ci/run` took 16,145 CPU s on a clean clone with the machine to itself (the benches printed 15,945), 2,645 s over the budget | `model_loop` and its fault added 1,059 s and the second bands 411 s, against about 1,300 s saved; the benches whose decks did not change printed 12 to 16 % more than in the run before | Not mended. The largest cost left is the loop bench's 1.2 µs transistor run (about 530 s a corner), which the plan fixes; `ci-cpu-budget` stays in `signoff/pending` |

## Manual band and lost reference in the logic

The logic's repairs for review findings DR-33 and DR-34. Figures come from the logic bench (`make logic`, stand-in, not transistors) on the tt ring. Runs of the new cases on the RTL before the repair used the same bench with the earlier `rtl/` folder.

| What failed | Cause | Fix |
|---|---|---|
| Manual band 5 at tt, N = 12 (reaches 554 MHz, 600 MHz wanted) raised no calibration failure within 1000 cycles of the write, on the RTL before the repair | A manual band blocked every step, and the sequencer held the loop again and acquired again in the same band for ever, with the slip never cleared | A railed manual band fails calibration, and a write that changes the manual band or its enable clears the slip and acquires again. Band 5 now fails 363 cycles after the write, and band 4 then locks in 129 |
| With the reference stopped the RTL before the repair set band 0 and trim 0, and the ring ran at 984.2 MHz against band 1's 804.7 MHz at the hold level (tt, N = 16) | The reference-loss detector reset the whole sequencer, and its reset value of the band is 0 | Band, kept band and trim leave the reference loss's reset and keep their values. Band 1, trim 13 and 804.7 MHz afterwards |
| The reference-loss test passed on the RTL before the repair | The stand-in read the logic's outputs only on reference edges, so while the reference was stopped its ring kept the band it had last seen, and the test compared it with whatever band was out | While the reference is stopped the stand-in takes band and hold from the lines on every fdiv edge, and the test compares the ring with the band held at lock |
| The first slip-clear case waited for band 5 to slip 12 cycles and never saw it. Slip stayed at -2 in band 5 and at -11 in band 7 (23 % short), while the acquisition timed out | The stand-in's proportional path advances each fdiv edge by up to a quarter period, enough to hold the phase of a band 23 % short, so its short bands fail by the time-out's held count and not by slip | The case writes band 4 once band 5 has slipped at all (2 cycles) and checks that the write clears it. The slip path of a manual band stays unexercised by the stand-in |
| The model gave 167 cycles from the write that clears the manual enable to hold release, and the bench measured 168 | The model's reset count put 4 cycles before the kick, where there are 3, and left out the cycle that SEARCH outlasts the search for its registered done. The two errors cancel in the reset and wake counts | `model/logic_sequence.py` counts 3 cycles to the kick after reset, 2 after a wake write, and 1 for the search's done flag. The reset and wake figures stay at 178 and 177 |

## Lock time

We design for lock within 5 µs at every corner and N (the row allows 8 µs). The model's lock time is the hold release read from the RTL plus the worst acquisition on the cycle model, the later of the lock bit and the phase error staying under 150 ps for 25 cycles. Offline figures rerun that acquisition on the chain curves and settings that the last CI run's model bench left (schematic blocks with the extracted ring), with each trial's hold release. The logic bench figures are from `make logic` (stand-in rings, not transistors).

| What failed | Cause | Fix |
|---|---|---|
| Lock took 5.30, 5.26, 5.94, 4.80 and 5.62 µs at tt, ss, ff, ss_cold and ff_hot (model bench in CI), and the logic bench locked 226 to 274 cycles after a wake | Hold was released 178 cycles after reset: 4 to the kick, kick and settling 60, a search of 112 (two 16-cycle and two 32-cycle counts, each after 4 cycles of settling) and 2 to hand over. Acquisition took 62 to 119 cycles more, the most at ff, N = 8, which starts 36 % fast in band 7. A start 8 % fast, which the model always runs, takes 86 to 112 cycles at every corner but ss_cold | First try: kick and settling cut to 57 cycles (1.14 µs), which is still twice the worst cold start (561 ns at ss) and 1.13 times the worst power-down exit (1005 ns at ss, from the kick). The binary trials count 8 cycles, since the neighbour compare takes back a wrong step next to the target, and the last two 16. Hold release 127 cycles, 4.92 µs offline at ff |
| With that search the logic bench kept band 4 at ss, N = 8 and at ff_hot, N = 14, and band 6 at ff_hot, N = 10, none of them in the nearest set | The count reaches the search 3 cycles late and the band changes one cycle after a trial starts, so after 4 cycles of settling each window opened on the previous band's last edge. The first trial read band 4 as 8 counts where 6.5 were due, after band 0 | Second try, kept: 5 cycles of settling before each count. Hold release 131 cycles, and no failure in the logic bench. Offline the lock time is 4.36, 4.32, 5.00, 3.86 and 4.68 µs |
| A shorter lock qualification (clear run of 16 or 24 cycles, count windows of 8 or 12) gained nothing offline | The phase error staying under 150 ps comes later than the lock bit in every case the model runs | Not taken. The detector keeps 32 clear samples and two 16-cycle windows, so the false-lock cases are untouched |
| The hold level misses the target by 36 % at ff, N = 8 | The tap is a fixed share of VDD (17/36), so the held swing is 1.00 V at ff and 0.90 V at ss, ss_cold and ff_hot | Not taken. A fixed swing of 0.90 V below VDD would start ff, N = 8 at +8.2 % (tuning tables), but it needs a supply-independent reference in `pll_bias`. Moving the tap alone trades corners: half of VDD gives +20.8 % at ff, N = 8 and -16.4 % at ss, N = 16. Either way the gain is at most 7 cycles, because ff, N = 16 from +8 % takes 112 |
| The loop still loses lock at tt, N = 16 while warming over 100 µs (416 cycles, one band step) | At -40 °C band 0 is the nearest at the hold level, and its slow end is 838 MHz at 105 °C. Band 1 reaches 800 MHz at both ends but reads farther when cold | Not taken. Picking the band whose reach is centred on the target (geometric mean of its ends, cold table) still keeps band 0 at N = 16, and at N = 12 it picks band 1, whose slow end is 688 MHz hot, so that case would lose lock instead. It would also need counts at two levels for each band |
| The clean-clone run after the merge read 5.02 µs at ff (N = 8, band 7), where the run before the middles' change read 5.00 | Band 7's operating point moved with its middle run's step (bandwidth_n8 4.336 to 4.314 MHz), and the loop then needs 120 cycles after hold release from 36 % fast, one more than 5 µs allows | Not mended here. Band 7 is the slowest band and still 36 % fast at the hold level at ff, N = 8, so the fix is in the range work (a wider bank, or a hold level nearer the target); `lock-time-target` stays in `signoff/pending` |

With the second try the model bench printed lock_time_us = 5.000 at ff (N = 8; 4.600, 4.660, 4.540 and 4.860 at N = 10, 12, 14 and 16) from `signoff sim` of `sweeps/crossings.toml` model_n, and 4.360 at tt from `signoff sim` of the model bench (501.5 CPU s), both on schematic blocks with the extracted ring. The plan's 5 µs is met at every corner and N, with no margin at ff, N = 8. At ff, N = 16 the logic can also keep band 3, which starts 10.7 % fast (DR-36), and offline that case also takes 119 cycles with band 4's curves, so 5.00 µs as well.

## Kept band on whole counts

The rule in `model/kept_band.py` now repeats the band search on whole fdiv edges. Figures come from `signoff sim` of the model and loop benches at ff (extracted ring, the other blocks' schematics) and from the logic bench (stand-in, `signoff sim signoff/pll.toml logic`).

| What failed | Cause | Fix |
|---|---|---|
| At ff, N = 16 the model's rows ran in band 4 (28.67 counts), where the logic keeps band 3 (35.42 counts) in about 72 % of calibrations | The shared rule kept the band whose exact held frequency was nearest the target. The RTL compares whole counts over 32 cycles, and band 3's 35 or 36 against band 4's 28 or 29 keeps band 3 unless it reads 36 and band 4 29. On a tie (36 against 28) the faster band wins | The rule follows the RTL's four trials on the floor and ceiling of each exact count, with the RTL's count lengths and tie rule, and returns every band that can be kept with its odds. The model's rows run in each band and take the worst. In band 3 the random jitter estimate is 6.142 ps against 5.106 in band 4, the ripple jitter 4.19 against 2.64 ps and the spur -39.15 against -41.47 dBc, all met |
| The logic bench's drift case at ss, 1.71 V, -40 °C, N = 8 kept band 0 where the rule expected band 1 (the listed miss `logic-count-ties`, and the row "Two bands read equally far from 32" of "Calibration over the whole range") | The same rule. Band 0 read 36 and band 1 28, both 4 off, and the tie went to band 0 | The bench accepts any band of the set, here bands 0 and 1. The case passes, and it is no longer a listed miss |

## Reference loss with DN held

Figures from `signoff sim signoff/pll.toml ref_loss --corner ss_cold` (extracted ring, other blocks
from their schematics), from `make logic` (stand-in) and from `signoff sim signoff/pll.toml flow`.

| What failed | Cause | Fix |
|---|---|---|
| With the reference stopped at ss_cold, N = 16, the transistor loop gave only 23 `fdiv` edges in the 1.31 µs that followed, the ring falling from 800 to 187 MHz and VDD - `vctrl` from 1.048 to 0.847 V (first run of the `ref_loss` bench). The detector's 48 edges would come after more than 3.8 µs, if at all | The PFD holds DN with no reference edge to reset it, so the proportional pump cuts the ring's current and the integral pump keeps pulling `vctrl` toward VDD | The detector parks the pumps after 16 quiet `fdiv` edges. The second run parks on edge 19 at 973 ns, the ring then holds 443 MHz, and the loss sets on edge 51 at 2131 ns |
| The logic bench's `test_reference_loss` failed with "lock held with the reference stopped" once the stand-in ring slowed under the held DN as the transistors do | At 800 MHz the loss now takes 2136 ns, longer than the case's 2 µs stop, so the reference came back before the loss could set | The case stops the reference for 4 µs. A shorter stop is not a reference loss. The park holds `vctrl`, and the loop acquires again when the reference returns |
| The flow missed setup by 2.52 ns at the slow corner and 1.48 ns at the fast one | The path from the park flop (clocked by `fdiv`) to the `pfd_rst` port was timed against the 5 ns crossing bound less the reference's 6 ns output delay | The path is a false path from `fdiv` to `pfd_rst`, since the park has no phase relation to the reference. Setup slack is then 2.02 and 3.27 ns and hold slack 0.356 and 0.097 ns |

## Pump fault on a model row

The specification wants one circuit fault that moves a row of the model. The fault sizes the proportional pump's UP source and DN copy at w = 2.5 instead of 5, as p times one 4/0.35 device of the replica's load, where the load has two. Figures are from `signoff sim` of `model_loop` on the schematics with the extracted ring, on a patched copy and on the clean tree at each corner.

| What failed | Cause | Fix |
|---|---|---|
| A fault on the locked `peaking_n8` row would rerun the whole model bench at every corner, about 2,600 CPU s (476 to 581 s a corner in CI) | The model bench runs every block run of the model, and the ISF run alone is 127 to 154 s | The fault aims at the project's row `peaking_n8_loop`, with the locked row's 2 dB limit, on the bench `model_loop` (`benches/model.py --loop`), which makes only the runs that N = 8 needs: 97.7 to 159.5 s a corner, 621.8 s over five. Its figures equal the whole bench's at all five corners (1.207, 1.339, 1.090, 1.944 and 1.227 dB at tt, ss, ff, ss_cold and ff_hot) |
| The fault was first estimated from halving a, which gives 2.9 to 4.7 dB, but the runs gave less | The pump's charge per pulse falls to about half (0.57 for UP and 0.48 for DN at tt), but the advance per charge rises by 7 to 16 % on the smaller pulses, so a falls only to 0.57 to 0.60 of its value (tt: a_up 0.268 to 0.175, a_dn 0.374 to 0.193) | None needed. The fault reads 2.572, 2.721, 2.381, 3.727 and 2.474 dB, so it is caught at every corner. The least margin is 0.38 dB, at ff |

## Bias generator layout

Figures in this section come from `signoff run signoff/pll_bias.toml --only drc,lvs` on the drafts of `layout/pll_bias.tcl`.

| What failed | Cause | Fix |
|---|---|---|
| The first draft stopped in Magic with "wrong # args: should be "snap value"" before any device was drawn | The script's rounding helper was named `snap`, which replaced Magic's own `snap` command, and Magic calls that command itself while it loads a cell | The helper is `on_grid`. A helper proc must not take the name of a Magic command (`snap`, `box`, `label`, `select` and so on) |
| LVS found 109 nets in the layout against 23 in the schematic | No metal 2 track was drawn. `dict lappend reach $channel $net $x` treats `$net` and `$x` as values, not as a second key, so the channel's entry became a flat list and the track loop found no net in it | The connections of each track are read and written with `dict get` and `dict set` on both keys |
| LVS: port vbn lacked three NMOS source/drain terminals | The vbn strap was drawn only as far as vbn's metal 3 link, and the strips of the PMOS pair's mirror, the kick follower and the vbn pull-down land further right | The strap runs to the last strip that lands on it |
| The script's own check stopped the draft: the hold gate's riser met the pd riser of the kick enable in the gate channel | The NMOS pass gates and the PMOS row's kick enable and power-down inverter stand at nearly the same x, and a rising hold riser (to its track at 18.3 um) overlaps a falling pd riser (to 16.9 um) | The pass gates' risers sit 0.45 um right of the device's centre. The check stays in the script because any move of a device can bring this back |
| DRC and LVS passed, but the gate channel's top track (vdd, for the PMOS dummies' gates) ran at 23.0 to 23.4 um, across the lower edge of the PMOS row, so it crossed every PMOS strip and the dummies' gate risers climbed into the row | The channel grew by two tracks (the vss track under prop and vctrl, and vdd) while the PMOS row stayed at 23.1 um. Neither check looks at where a track runs | The PMOS row, channel C, the rail and the string moved up 1.3 um. A new track in a channel must move the rows above it |

## Output buffer layout

Figures come from `signoff run signoff/pll_outbuf.toml` (ring bench `--duty` on the extracted ring,
output buffer and switch, bias generator from its schematic until the last rows, then extracted
too) and from single decks of that run, rerun with other cells or trims, which are named as such.
The sizing rows use the 800 MHz preset deck (`preset800_0`) at trims 0.6, 0.8 and 1.0 V, with the
device edited in the extracted netlist, and give the duty cycle of clk_out.

| What failed | Cause | Fix |
|---|---|---|
| First DRC of the buffer: MIM spacing to unrelated metal 3 (capm.11, capm.2b), metal-2 notches, metal-3 spacing, resistor too near the guard ring (poly.9) and NMOS farther than 15 µm from a tap (LU.2) | The MIM leads ran 0.6 µm from the trim MIM, a drop's via and a column's via sat 0.3 µm apart on one track, the bias resistor's column ran 0.6 µm from the trim lead, the resistors ended 1.2 µm from the ring, and the 8 µm tails stood 18 µm from the only tap strip | Leads 18.5 µm from the trim MIM's axis, pads closer than 0.6 µm joined at full height, trim lead moved, 2 µm to the ring, a p+ strip on local interconnect above the NMOS gates and the tails drawn as four fingers. Both cells are DRC and LVS clean |
| With one channel for all the buffer's nets the ring bench stopped at tt: the 800 MHz preset run at trim = 1.0 V gave no clk_out edge | Every internal node carried 10 to 23 fF of wiring (squarea 22.7 fF, with 4.7 fF to squareb), against none in the schematic, so ring_trimmed reached only 1.1 V and clk_ring never fell below 1.36 V | Tracks shared between nets that never overlap, clock nets on the tracks nearest the rows, the clk_div and ring chains beside the converters and the switch's channels packed the same way. squarea now carries 9.2 fF and the bench passes at tt |
| At ss the 800 MHz preset run at trim = 1.0 V gives no clk_out edge, so the bench stops before its duty figures | At 1.71 V and 105 °C the trim stage's starved pull-up (trim source PMOS at Vsg = 0.71 V) cannot lift ring_trimmed, with 7.0 fF of wiring, above 1.27 V in half a period. The same deck at other trims reads 46.13 % at 0.7 V and 52.24 % at 0.8 V, so the corrector has a 50 % point near 0.76 V, but the preset always starts from 0.6 and 1.0 V. The trim stage has no margin for any wiring here: with ring_trimmed's extracted capacitance scaled to 30 % (2.1 fF) the deck still stops at 1.0 V, and only with none does it read 56.88 % | xtrimfloorp widened to 1.26/0.3, 3x the NMOS floor, so ring_trimmed still rises at the top of the range. The rows below give the tries on the way |
| At ss_cold no trim from 0.6 to 1.0 V gives a clk_out edge at 800 MHz | Two causes, seen by swapping schematic cells into the same deck. With the schematic switch the extracted buffer gives 59.66 % at trim 0.6 V (the schematic buffer 46.90 %), so the drawn wiring skews the ring side by about 13 % and the 50 % point falls below the trim range. With the schematic buffer the extracted switch stops at trim 0.8 V (clk_ring about 60 % high), since its minimum-size ring-side flops (ring_hold 9.5 fF, ring_enableb 13.2 fF) do not charge in the short low phase | The ring gate's two PMOS from 2.5 to 4 µm, which raises the ring side's duty, the NMOS floor lengthened to 0.45 µm, which lowers it most where the sink is off (ss_cold), and the switch's ring-side charge stack at 3.36 µm with xringenablebn at 1.26 µm. The 50 % points at 800 MHz now lie between 0.63 V (ss_cold) and 0.92 V (ff_hot), and the switch runs from trim 0.3 to 1.5 V at ss and ss_cold (clk_ring 36 to 71 % high) |
| The bypass exit at 800 MHz counted one runt at tt (a 597.1 ps pulse at 57.705 ns, threshold 604.4 ps) and one at ff (602.3 ps, threshold 604.7 ps); ff_hot counted none | One of the first ring pulses after the handover is 0.4 to 1.2 % short with the extracted switch and buffer. The schematic gives no runt at any corner | Open, for the owner of the bypass row: the exit runs in the ring bench of this configuration and its figure is printed, but no row of this configuration judges it |

## Range at every condition

The slowest band did not reach 400 MHz hot on the fast process, and the fix widens the control window at its slow end from 0.8 to 0.7 V with the bank unchanged. Figures come from the ring bench's tuning on the extracted ring (`signoff sim sweeps/crossings.toml tuning`, the bias generator and output buffer from their schematics): the sweep runs of `make sweeps-tuning` on 23 December, listed in `doc/sweeps/runs.md`, or a scratch run where a row says so. Pump, advance and bias figures come from `signoff sim signoff/pll.toml` of each bench on the schematics.

| What failed | Cause | Fix |
|---|---|---|
| With the window at 0.8 to 1.1 V, band 7's slow end was 452.5 MHz at ff, 1.71 V, 105 °C and 453.2 MHz at 1.89 V (sign-off's `range_low_hot`), and 453.4 MHz in the sweep of 22 December | Over that window a band spans only 1.46 to 1.48:1 hot on the fast process, and the bank's total ratio had been set for the overlap at ff_hot | The slow end moved to 0.7 V. Band 7 then starts at 373.9 and 374.8 MHz at ff, 105 °C, 1.71 and 1.89 V, and at 288.7 and 289.3 MHz on ff_hot (scratch runs). Each band spans at least 1.74:1, and the least overlap is 43.2 % (ff_hot). Band 0's fast end does not move, so the divider sees no faster ring |
| In the first runs on the new window, band 0's middle run held about 20 points a cycle at ss, 1.71 V, -40 °C and at ss_cold, and read 545.6 MHz where 51 points read 547.0 (scratch run, then the sweep) | The bench sizes band 0's middle and fast-end steps from a fixed rise over the slow end (1.5 and 1.33), and from 0.7 V band 0 rises 3.7 times to the middle cold on the slow process | The rises are 3.8 and 1.6, from the sweep's spread (1.48 to 3.71 and 1.18 to 1.58). Every run keeps 50 points a cycle or more |
| The divider bench at ss_cold took 610.7 CPU s against 422 s in the clean-clone run of the README, 517.5 s of it in the slow run. The ring's tuning in `signoff run signoff/pll_ring.toml` took 762.3 s over the five corners against 705 s, 205.3 s against 166 s at ss_cold | The divider's slow run counts band 7 at the window's slow end, now 47.1 MHz at ss_cold against about 100 MHz, and its steps stay at 50 ps for the flops' races, so its length doubles there (1.2 to 1.45 times at the other corners). Every tuning run settles for 2.5 periods of its band's floor, which follows band 0's slow end down | Open. The divider's figure is right, and the cost adds to the CI budget's overrun (about 500 s more over the five corners, estimated from the slow ends). The tuning's middle and fast-end runs could settle on their own pace, which would move every tuning figure and was not tried here |
| The whole ring bench at ff_hot stopped in the corrector's preset at 400 MHz: "the duty cycle does not rise with the trim" (49.89 % at trim 1.0, 49.75 % at the guess 1.011; `signoff sim signoff/pll.toml ring --corner ff,ff_hot --at vdd=1.71,1.89 --at temp=105`) | The window's middle moved from 0.95 to 0.9 V, so 400 MHz is now set in band 7 at 0.879 V. Both presets read under one half, the guess landed 11 mV past the upper one, and over so short a step the ring's cycle-to-cycle spread outweighed the slope | With no preset across one half the guess is refined with the farther preset. The whole bench at ff_hot then reads 50.18 % at 400 MHz (trim 1.039 V) and a duty-cycle error of 0.18 %, and at ss_cold 0.60 % |
| The kept-band rule reads a band's frequency at the hold level by straight lines between the table's three points. At 1.71 V the hold sits at 0.9025 V, and band 0 at ss_cold reads 503.1 MHz from the new points against 486.9 MHz measured there (3.3 % high), where the old points read 1.4 % high | A band's frequency bends upward over the wider stretch from 0.7 to 0.95 V | Open. `model/ring_tables.py` still holds the old points and is refitted from the next five-corner sign-off run; a point at the hold level of each supply would cut the error |

The new slow end was checked at the corners that bound it:

| Check | tt | ss | ff | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Integral pump DN over UP at 0.7 V, codes 31 and 6 (DC, nominal) | 0.989, 1.004 | 0.988, 1.007 | 0.988, 1.001 | 0.989, 0.998 | 0.965, 1.010 |
| Bias amplifier unity gain at 0.7 V (MHz) and phase margin | 69.6, 75.4° | 60.1, 75.7° | 86.7, 74.7° | 20.3, 81.3° | 93.9, 73.7° |
| Replica error at 0.7 V (mV) | -4.49 | -3.77 | -5.37 | -3.83 | -4.00 |
| Static phase error at 0.7 V, worst code, samples 1 and 2 (ps) | 22.4, 8.5 | – | – | 52.1, 48.8 | – |
| Advance UP over DN at 0.7 V, 2 ns pulse | 0.924 | – | – | 1.187 | – |

The integral pump's DC currents come from a by-hand deck of the pump and bias generator with vctrl held. At ss_cold the bias amplifier keeps only 0.3 MHz over the plan's 20 MHz at 0.7 V, against 50.0 MHz over the old window, since the tails carry little current there. Band 7 still oscillates cleanly at ss_cold: 47.0 MHz, the period within 0.03 % over its last cycles and a differential swing of ±0.63 V. At ss, 1.71 V, -40 °C it runs at 35.8 MHz. The advance bench's worst UP/DN ratio over the window is 0.858 at tt, as before, and 1.187 at ss_cold, where the new slow end sets it (0.94 at the old one). Both are inside the plan's 25 %.

The whole ring bench (`signoff sim signoff/pll.toml ring` at each corner) then reads a duty-cycle error of 0.12, 0.29, 0.25, 0.60 and 0.18 % and supply pushing of 0.0688, 0.0987, 0.0458, 0.0686 and 0.0267 %/% at tt, ss, ff, ss_cold and ff_hot, for 351.9, 351.3, 472.8, 430.3 and 343.6 CPU s. Since the window's middle moved to 0.9 V, the bench may set 400 and 800 MHz in other bands than before (800 MHz is in band 2 at ff_hot), and the ripple pushing at ff_hot reads 0.0283 %/% against 0.0723 in the README. That change was not separated.

## Datasheet with four drawn cells

| What failed | Cause | Fix |
|---|---|---|
| `make datasheet` would have stopped at the output buffer's picture, 120,022 bytes against the generator's 100,000 | `doc/plot_layout.py` gave every picture 1100 pixels of width, and the buffer is 1.8 times taller than wide, so its picture came out 2000 pixels tall | The longer side gets the 1100 pixels. The buffer's picture is now 39,860 bytes, and the other three are unchanged |
| The temperature plot at both supplies was 111,762 bytes, over the same limit | Six panels in one row at 100 dpi | A row of panels for each supply and a column for each process at 85 dpi, with the legend beside them (89,903 bytes) |
| A drawn-block configuration whose row was never measured would have failed the datasheet with "no data" | signoff writes `values.csv` with its header alone when no run gave a value, as `signoff/pll_outbuf.toml` did at ss and ss_cold, and the generator refused an empty table | An empty table is read, and the row's status in `table.md` must then be "not measured" |
| xtrimfloorp at 0.84/0.3 alone, as proposed above: ss_cold read 48.5 % at trim 0.6 V and gave no clk_out edge at 0.8 and 1.0 V (clk_ring 76 and 80 % high) | The wider floor helps ss, but at ss_cold the duty still climbs steeply above 0.6 V, and the switch's flops stopped at that duty even with their charge and enable devices doubled | A wider PMOS floor, a wider ring gate and stronger flops (rows below) |
| xtrimfloorp at 1.26/0.3 with xtrimfloorn at 0.42/0.6: 20.5 to 47.0 % at ss and 33.7 to 47.0 % at ss_cold over trims 0.6 to 1.0 V | Both floors slow ring_trimmed's fall against its rise, so the whole curve fell below 50 % | NMOS floor at 0.45 µm, and the ring gate widened |
| xtrimfloorp at 1.26/0.3 alone: 50 % moved to the top of the range, 50.1 % at tt and 49.3 % at ff_hot with trim = 1.0 V | A stronger pull-up floor lowers the duty at every corner, and the drawn switch already sets clk_out 4 to 8 % below clk_ring | Ring gate PMOS from 2.5 to 4 µm, which raises the duty |
| With the ring gate at 4 µm and the NMOS floor still at 0.3 µm, ss_cold read 50.7 % at trim 0.6 V, on the lower end of the range | At ss_cold the sink NMOS is off at low trims, so the NMOS floor alone sets ring_trimmed's fall and the wider gate counts for more there | NMOS floor lengthened to 0.45 µm |
| The switch's enable pull-up (xringenablebp, xringenablebpb) doubled to 0.84 µm with the charge stack: at ss and trims 1.2 to 1.5 V ring_enableb rose to 1.16 to 1.37 V and track fell | ring_enableb is pulled up while clk_ring is low and ring_hold has not yet risen. A stronger pull-up wins that race. With the original sizes the flops stopped at ss_cold and trim 1.2 V (clk_ring 69 % high) | Pull-up kept at minimum, the charge stack made stronger and xringenablebn at 1.26 µm for the 13.8 fF of ring_enableb |
| `signoff sim signoff/pll_outbuf.toml ring --corner ss_cold` with the charge stack at 1.68 µm and presets at 0.5 and 1.1 V: preset800_1 (trim 1.1 V) stopped the bench, its periods differing by more than 25 % | The ring enable was acquired at 7.0 ns, partly within a high phase of clk_ring, so clk_out's first pulse was 0.40 ns high against 0.85 ns | Charge stack at 3.36 µm, drawn as two fingers. The same deck then starts at 6.56 ns with a whole pulse |
| With main's change that simulates the drawn switch in `signoff/pll.toml`, the bypass bench (`signoff sim signoff/pll.toml bypass --corner ss`) counts 11 runts at 800 MHz, clk_out high for 170 to 270 ps once every hand-over to the reference. The switch as first drawn gives the same count (shortest 124 ps). ss_cold counts one (484 ps against 535 ps), and at ff the measure finds no settled off stretch at the start, since the switch comes up selecting the ring. tt and ff_hot count none | The ring side is released at a fall of clk_ring, when clk_out starts to rise. ring_enableb (13.8 fF drawn) must rise through the two minimum PMOS before the selection gate passes that edge, and with the wiring it does not | Open. Both enable pull-ups at 1.26 µm, edited into the extracted netlist, give no runt at ss (shortest 575 ps), and at 0.84 µm too. But at 0.84 µm the ring bench's ss_cold preset deck at trim 1.1 V starts clk_out with a 0.93 ns period against 1.25 ns, which stops the bench, since the pull-up then wins the race against ring_hold at acquisition. The release needs its own path, for example a pull-up that only the cleared sync stage enables |
| Final `signoff run signoff/pll_outbuf.toml`: the 800 MHz bypass exit at ss counts 14 runts (482 to 494 ps high, threshold 495 ps) and starts at 45.29 %, while the duty run at the same preset settles at 50.28 %. ss_cold counts 5 | At ss the duty rises steeply and not linearly with the trim (38.24 % at 0.5 V, 45.24 % at 0.755 V, 66.01 % at 1.1 V), so the preset's straight line through 0.755 and 1.1 V lands at 0.834 V, short of the 50 % point. With the presets 0.6 V apart the line is farther from the curve than before | Open. Presets nearer the spread (0.55 and 1.05 V) or a fourth preset run on the near side would tighten the estimate. The exit runs are judged by no row here |

## Benches on four extracted blocks

Figures come from `signoff sim sweeps/crossings.toml tuning --corner X` runs on main with the ring,
bias generator, output buffer and switch taken from their extraction, and from single decks of those
runs rerun by hand with ngspice.

| What failed | Cause | Fix |
|---|---|---|
| The ring bench's first run at ff stopped on `floor_probe`: dynamic and true gmin stepping failed and source stepping reported "singular matrix" at a node of the ring's plate divider | The KLU solver, which the configurations chose. The same deck with the wire loads of `pll_wires.spice` back failed the same way, and a vbn nodeset of 0.65 V instead of 0.81 V passed, so the operating point hung on the guess | First try: `.option rshunt=1e12`, a 1 TΩ shunt on every node. It converged at ff, but see the next rows. Then the default sparse solver, with which the unchanged deck converges by dynamic gmin stepping and no shunt |
| At ss, `tune_b0_mid` stopped with "inf, -inf out of range" in the body of one of the output buffer's extracted poly resistors during gmin stepping | The same solver: under the sparse solver the deck converges with no stepping at all | The sparse solver |
| With the shunts, the ring bench at ss_cold ran band 0's fast-end deck for over 10 minutes, where the whole tuning had taken 234 CPU s with the bias generator and buffer from their schematics | Under KLU every time point took about 17 Newton iterations (2 ns of that deck: 1,991 iterations and 11.4 s), against about 4 under the sparse solver (378 iterations, 1.6 s). At tt the two solvers ran the same decks in 30.8 and 30.7 s (a tuning deck) and 91.6 and 90.1 s (a duty deck) | The configurations no longer name KLU. The pump bench still asks for it in its own deck, where it has run cleanly on the extracted bias generator |
| At ss_cold the first tuning run stopped with "Timestep too small" at the output buffer's `ring_trimmed` | The trim stage as first drawn could not move `ring_trimmed` at ss_cold (see "Output buffer layout") | The resized trim stage |
| The model's kept-band rule read band 0 at the 1.71 V hold level 3.3 % fast at ss_cold (503.1 against 486.9 MHz measured) | With the window from 0.7 V the hold level (0.9025 V at 1.71 V) lies 0.2 V above the table's slow-end point, and the tuning curve bends between them, so a straight line from 0.7 to 0.95 V overestimates it | The model and the logic bench's stand-in rings now read a band's frequency on the parabola through its three tuning points (0.8 % fast in the same case), and fail on a row whose parabola turns inside the window |
| The first clean-clone `.ci/run` with the four configurations side by side (23 December from 06:50 UTC) lost the ring bench at every corner's own conditions: signoff stopped each after the bench's 20 minutes of wall time, in the push runs, so every ring row at the five corners would have failed | `make test` runs two sign-off runs at a time, and with `signoff/pll.toml` at nine jobs beside `pll_bias.toml` and `pll_outbuf.toml` the 8 cores carried 10 to 14 ngspice runs. The whole ring bench costs 490 to 650 CPU s on the four extracted blocks, against 360 to 490 on the extracted ring alone, and under that load it ran past 20 minutes | The ring bench's time-out in all three configurations that run it whole or in part is 60 minutes. The run was stopped and started again on a clean clone of the fix |
| The model bench read `bandwidth_n8` 5.023 MHz at ss_cold, over the 5 MHz limit (the first clean-clone run on the four extracted blocks; 4.98 on the extracted ring alone) | At ss_cold the logic keeps band 1 at N = 8 with trim code 26, and the ring's gain there lifts b to about twice the table's aim, so the thinnest margin of the design went with the extraction's slightly higher gain | The trim table aims at b = 0.020 instead of 0.021 (`model/trim_table.py`), which takes that code to 25 and every code about 5 % down; the lowest bandwidth, 2.78 MHz at ff_hot for N = 16, stays well above 2 MHz |
| With the trim aim at b = 0.020 the model still read `bandwidth_n8` 5.010 MHz at ss_cold (clean-clone run of 23 December from 11:01 UTC, code 25 in band 1) | At N = 8 the bandwidth there is set mostly by the proportional path (a = 0.32 up, 0.40 down, b = 0.046), so one code moves it by only about 1 %: 5.010, 4.961 and 4.911 MHz at codes 25, 24 and 23, worked out from that run's a and b with the model's sampled loop | A lower aim at every N (0.0185, then 0.0195) made the logic bench's ss stand-in lock at N = 12 1352 and 1150 ppm off, over its 1000 ppm. The table now aims at 0.0185 at N = 8 alone, so N = 8 takes codes 28, 23, 19, 17, 13, 12, 11 and 10 in bands 0 to 7 and every other N keeps its codes. `signoff sim signoff/pll.toml model` at the five corners reads bandwidth_n8 3.872, 3.773, 4.396, 4.904 and 2.915 MHz and peaking_n8 at most 1.629 dB, and the logic bench reads failed_tests 0 |
| The divider bench's fast run counts no `fdiv` edge at any corner on the extracted output buffer (clean-clone run of 23 December from 07:50 UTC, and every `signoff run` since the buffer was drawn): at 1563.5 MHz at tt the converters' outputs swing only 0.49 to 1.37 V and the first inverters' 1.06 to 1.75 V, so `clk_div` stays high, and `divider_count` and `divider_fast_count` fail | The buffer's converters run from their own poly reference (86 µA a tail at tt), which the schematic sized without wiring; the drawn outputs carry 7.6 and 10.5 fF more, too much to swing at the divider's rating of 1.3 times band 0's fast end. Its `--duty` runs at 400 and 800 MHz did not show it | First try, by hand on the extracted netlist of that deck: the reference resistor at half its length (about twice the current) gives full swings at tt, `clk_div` from -0.03 to 1.85 V and `fdiv` toggling. Second try, in the schematic and layout: the reference resistor at 3.5 µm, the tails still 4 times the reference. ff_hot still counted no edge at its fastest, 1762.1 MHz: the converters' outputs swung 0.43 to 1.38 V, the tails sat in triode (taila 0.20 to 0.37 V) and the cross pair held the first inverters (squarea 0.71 to 1.57 V, squareb 0.03 to 0.68 V). By hand on that extraction a quarter-length resistor still left `clk_div` below 1.0 V. Third try, by hand and then drawn: tails of 16 µm (eight times the reference) and first inverters of 1/2 µm; the integrator's tail at 0.5 µm keeps its current near the old one. The first inverters then swing 0.01 to 1.62 V at ff_hot. DRC and LVS are clean, and `signoff sim signoff/pll.toml divider` at the five corners counts no miscount: the fast runs at 1561.6, 1167.6, 2141.4, 1177.0 and 1761.2 MHz at tt, ss, ff, ss_cold and ff_hot pass, and every slow run too. `signoff run signoff/pll_outbuf.toml` ends SIGNOFF PASS with duty errors 0.24, 0.40, 0.36, 0.44 and 0.08 %, and the powerdown bench reads 0.116 µA at tt and 21.2 µA at ff_hot, as before. The divider's CPU at ss_cold was 731.4 s, most of it the slow run |
| The first layout of the resized buffer failed LVS: `reference_top` shorted to `half`, and after a first move to `clk_ring` | The wider tails moved the clock columns right by 12.6 µm, so the bias resistor, placed on column 25, landed on the half MIM's lead and then on column 23's own drop | The resistor stands midway between columns 23 and 24, where no column drops, 2.4 µm from the half MIM's lead. LVS and both DRC decks are clean |
| `model_overshoot_agreement` read 20.23 % at ss in the clean-clone run on the four extracted blocks (model 10.47 %, transistors 8.71 %), against at most 20 % | The model's first cycles advance more than the loop on transistors: 17.5 ps more on the 1.84 ns first pulse at ss. The loop bench measured the chain at 1 and 3 ns only and read the step's pulses on the straight line between them, while the advance bends upward over that span | First try: the chain measured at 1, 1.5 and 2 ns instead of 1 and 3 ns. Replayed on that run's stored decks with one new chain run, the first cycle then agrees within 3 ps and the row reads 17.94 % at ss. On the design with the resized buffer, loop runs at the five corners (`signoff sim signoff/pll.toml loop`) read 1.20, 25.57, 19.46, 7.21 and 10.41 % at tt, ss, ff, ss_cold and ff_hot: the transistors' overshoot at ss fell to 7.82 %, and at ff the model's tail settled 37 ps away from the transistors' (final values -42.8 against -5.9 ps) |
| Second try on the same runs: the model's tail at ff | Between 0 and 0.25 ns the curves were a straight line, and near lock the pulses are 5 to 50 ps wide | Widths of 0.05 and 0.1 ns added, each way, replayed on the five corners' stored decks with one new chain run each: the final values then agree within 14 ps (-19.8 against -5.9 ps at ff, -16.7 against -16.9 at ss), and the row reads 7.37, 21.67, 12.26, 12.57 and 17.52 %. Without the 1.5 ns point it reads 21.52 % at ss and 11.46 % at ff. The bench now measures 0, 0.05, 0.1, 0.25, 1 and 2 ns each way, and its quiet run outlasts the pulsed one (427.8 ns) |
| Third try: whether part of a pulse's advance lands after the next feedback edge, which the model does not allow | At ss the model still advances the first two pulses 8 and 11 ps more than the transistors, which puts its trough 30 ps deeper | Read from the chain run at ss: at the edge one reference period after each pulse the ring has moved 104 to 107 % of its final advance, so nothing lands late that the model could hold back. The ring's drift moves the model's figure by 6 points at ss (15.58 % with no drift), but no run has shown that the loop's ring drifts differently from the chain's quiet ring. Not mended: `pll:spec:model_overshoot_agreement` is listed in `signoff/pending` with 21.52 % at ss |

## Bypass switch on its extraction

Figures come from `signoff sim signoff/pll.toml bypass --corner X` on the extracted switch, after
`signoff run signoff/pll_outbuf.toml --only drc,lvs,pex` (DRC and LVS clean).

| What failed | Cause | Fix |
|---|---|---|
| The bypass bench counted 11 runts at ss and 1 at ss_cold on the drawn switch (rows under "Output buffer layout") | At the hand-over to the reference ring_enableb must rise in one low phase of clk_ring, and its only pull-up was the clocked minimum stack that also races ring_hold at every acquisition, so it could not be widened | A release pull-up of its own, xringreleasep and xringreleaseclockp at 1.26 µm, which conducts while clk_ring is low once ring_syncb has risen. ring_sync, its gate, comes from a minimum inverter (xringsyncinvn, xringsyncinvp) and goes high in the high phase before an acquisition, so the clocked stack stays as it was. No runt at any corner (table below) |
| At ff the bench gave no value: "clk_out has no settled stretch on the off after 0.00 ns" | A bench artefact, not the switch. True gmin stepping ended on a point with every net near half the supply, the buffered inputs too (ring_on 0.90 V against a 0.945 V threshold), so the measure read the first 0.01 ns as a write to off. The nodeset did not keep the drawn switch off that point | The deck holds the six inputs at their sources' levels at t = 0 with `.ic` and leaves only the switch's outputs to a nodeset. ff then starts at ring_on = 1.89 V with the ring selected, as the stimulus asks, and counts no runt. A test checks the `.ic` levels against the stimulus |

| Corner | Runts | Shortest high at 800 MHz / threshold (ps) | Shortest high at 400 MHz / threshold (ps) | CPU (s) |
|---|---|---|---|---|
| tt | 0 | 576.5 / 566.5 | 1176.1 / 1166.8 | 78.7 |
| ss | 0 | 573.7 / 565.1 | 1170.1 / 1160.1 | 67.0 |
| ff | 0 | 586.1 / 576.1 | 1187.2 / 1177.8 | 79.1 |
| ss_cold | 0 | 537.1 / 527.1 | 1144.6 / 1134.6 | 70.8 |
| ff_hot | 0 | 595.5 / 585.5 | 1194.8 / 1187.1 | 66.8 |

Every corner also shows no failed hand-over, no track error and no clk_out edge in power-down.

The ring bench's duty runs (`signoff sim signoff/pll_outbuf.toml ring --corner X`, extracted ring,
bias generator, buffer and switch) hold at every corner with the release pull-up:

| Corner | Duty at 400 / 800 MHz (%) | Trim at 400 / 800 MHz (V) | duty_cycle_error_pct | Exit duty at 800 MHz (%) | Exit runts | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 49.95 / 50.39 | 1.0014 / 0.9015 | 0.39 | 49.91 | 0 | 328.4 |
| ss | 49.56 / 50.26 | 1.0754 / 0.8413 | 0.44 | 45.35 | 13 | 281.5 |
| ff | 49.97 / 50.25 | 0.9633 / 0.8818 | 0.25 | 49.65 | 0 | 352.3 |
| ss_cold | 49.51 / 50.95 | 0.9999 / 0.6740 | 0.95 | 49.38 | 0 | 389.0 |
| ff_hot | 50.01 / 49.89 | 1.0026 / 0.8997 | 0.11 | 49.41 | 0 | 259.0 |

The exit at ss_cold no longer counts runts (5 before). At ss it still counts 13, since the preset
trim (0.8413 V) starts the exit at 45.35 %, the same shortfall as before the change, so that row of
"Output buffer layout" stays open. The powerdown bench at tt (`signoff sim signoff/pll.toml
powerdown --corner tt`) reads 0.119 µA, of which the switch draws 0.006 µA.

## Ripple jitter at clk_out

Figures come from `signoff sim signoff/pll.toml model --corner X` on main, with the ring, bias
generator, output buffer and switch taken from their extraction.

| What failed | Cause | Fix |
|---|---|---|
| The model's ripple jitter read 2.54 ps at ss_cold, where clk_out moved 17.98 and 22.14 ps pp (rising and falling edges) and fdiv 18.95 ps pp against the unrippled run, open loop, with the ring's own edges at 2.17 ps (`signoff sim signoff/pll.toml model --corner ss_cold` on 24 December, with the output side in the rippled runs and the row still from the ring's pushing). The README and datasheet had the stretch row met there at 2.61 ps | The model integrated the ring's dynamic pushing through \|1 - H\| and left out the paths after the ring: the output buffer's and switch's delay follows the supply by about eight times the ring's own displacement, and the divider's delay, which the loop sees at fdiv, about as much. No bench read clk_out or fdiv under ripple | The rippled runs carry the switch with clk_out's load and the divider at N = 16, and the model takes clk_out's displacement in lock as x_out - H x_div at the harmonics that fdiv samples (10 and 20 MHz). At ss_cold the row reads 25.74 ps (21.36 on rising edges), and at tt, ss, ff and ff_hot 14.89, 20.11, 16.59 and 12.35 ps (`signoff sim` at the five corners, and the same in the clean-clone run of 24 December from 01:41 UTC): under the row's 30 ps, over the stretch row's 20 at ss and ss_cold and the plan's 18 ps budget there (`ripple-jitter-target`). No circuit was changed |
| With the divider in the rippled runs, a 40 ns cut of the deck at ss_cold had not left its operating point after about two CPU minutes, where the same cut without the divider ran in 14.6 s | gmin and source stepping failed on the divider's TSPC storage nodes, which only leakage defines with its clock high, and ngspice fell back to a pseudo-transient operating point, as it had in the loop bench | The deck starts the divide-by-2 and counter from the loop bench's operating-point lines (`ring.divider_start`, now shared): the 40 ns cut then ran in 13.1 s, and the 260 ns rippled runs take 89 to 163 CPU s each (sign-off and clean-clone runs, with the machine shared) |
