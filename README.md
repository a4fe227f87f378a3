# gatewayfabricpll

gatewayfabricpll is a self-biased, adaptive-bandwidth charge-pump PLL for SKY130 at 1.8 V ±5 %
and -40 to 105 °C. It multiplies a 50 MHz reference by an even N from 8 to 16 and gives the
400 to 800 MHz bit clock of the LVDS serializers. It follows Maneatis's self-biased loop: there is
no filter resistor. A proportional pump steers its current into the bias generator's sensing
replica instead, and every current in the loop is a fixed ratio of the ring's tail current, so the
natural frequency and damping follow the reference and not the process.

```
 ref ─► clkbuf ─► PFD ──UP/DN──► integral pump (5-bit trim) ──► vctrl ══ C1 ══ VDD
                   ▲     │      └► proportional pump ──────────► prop (bias generator's sensing replica)
                   │     └► lock detector (pulse width) ─► phase_error
                   │                                   vctrl ─► bias generator ─► vbn, vbp
                   │                                                  │  kick, hold
 fdiv ◄─ down counter (N/2) ◄─ TSPC ÷2 ◄── clk_div ◄─ output buffer ◄─ 4-stage ring (band[2:0])
                                                  duty corrector ▲  │ clk_ring
                                                         sense   │  ▼
                       clk_out (100 fF) ◄─────────────────── bypass switch ◄── ref
 control logic (ref domain): start-up, band search, trim per (N, band), lock detect, registers
```

The analog blocks are hand-written SPICE subcircuits in `circuits/`, one leaf cell a file, and
`circuits/pll_top.spice` wires them together with the estimated wire loads of
`circuits/pll_wires.spice` between the blocks not yet drawn. The control window (VDD - vctrl,
0.7 to 1.1 V) and the lowest trim code the table selects are set once in
`circuits/pll_params.spice`. The control logic is SystemVerilog in `rtl/`, its cocotb testbench
is in `tb/`, and the phase-domain model is in `model/`. The ring, the bias generator, the output
buffer and the bypass switch are drawn (`layout/*.tcl`, see Layout), and every bench simulates
their extraction.

| Cell | What it is |
|---|---|
| `pll_ring` | Four symmetric-load cells (lvt NMOS switches 4/0.15, lvt PMOS loads 4/0.35, tail 20/1), each output with a fixed MIM and a three-bit bank of MIM units switched to ground, weighted about 1 : 2.3 : 5.1, and gate dummies on stages 1 to 3 that match the output buffer's load on stage 4. Each off plate is held at 0.6 VDD through 150 kΩ of poly. op/on are stage 4's outputs. Drawn by `layout/pll_ring.tcl`. |
| `pll_bias` | Replica bias generator. An amplifier with NMOS and PMOS input pairs forces the replica's output `prop` to vctrl by setting vbn, and a second replica gives vbp. `kick` lifts vbn out of the zero-current state, and `hold` ties vctrl to a divider tap whose string is cut while hold is low. `pd` pulls vbn to vss and vbp and vctrl to VDD, gates the kick and cuts the amplifier's mirror. Drawn by `layout/pll_bias.tcl`. |
| `pll_cp_prop` | Proportional pump at p = 0.62. UP sources into `prop` and DN sinks from it, both from copies of the replica's load with their gates on vctrl, both always on and steered by transmission gates to `prop` or to a dummy node that a native-input follower holds at vctrl. |
| `pll_cp_int` | Integral pump of 1-2-4-8-16 replica slices (x of about 0.0055 a unit). UP and DN sources are always on and steered by identical transmission gates into vctrl or a follower-held dummy. |
| `pll_pfd` | Tristate PFD of two TSPC latches with a NOR reset and two delay inverters. |
| `pll_outbuf` | Two DC-coupled converters (NMOS input pairs with mirrored rail-to-rail outputs on their own poly-referenced bias), a weak cross-coupled pair, an inverter chain to clk_div and the ring side of clk_out (`clk_ring`) through a starved inverter whose trim sets the duty cycle. The corrector's integrator (an OTA on 2 pF) compares the mean of clk_out, sensed at its load, with half the supply, and holds while the switch's `track` is low. `pd` cuts the reference and tails and holds both outputs low. Drawn by `layout/pll_outbuf.tcl`. |
| `pll_clksel` | Bypass switch and clk_out driver: two TSPC flops in each clock's domain, the ring side cleared while `ring_stop` or `pd` is high, a selection gate that changes source only while both clocks are low, and `track` for the corrector. Drawn by `layout/pll_clksel.tcl`. |
| `pll_div2`, `pll_counter` | TSPC divide-by-2 and a 3-bit loadable down counter of TSPC flops. fdiv comes from a flip-flop. |
| `pll_lockdet` | Pulse-width discriminator: an RC ramp on a PMOS gate behind a NOR of UP and DN sets a set-dominant latch for pulses over about 1 ns, and each edge of `clear` clears it with its own pulse of about 0.5 ns. |
| `pll_lf` | C1 of 40 pF, 22 MIM capacitors between vctrl and VDD. |

## How the loop works

The PFD's UP and DN pulses drive both pumps. The integral pump moves vctrl on C1, and the bias
generator turns vctrl into the ring's tail current. The proportional pump steers p times the
replica load's current into `prop`, the amplifier's feedback node, for the length of the pulse.
The amplifier answers by moving vbn, so every tail in the ring carries the extra current and vbp
follows, and the ring moves along its own tuning curve for as long as the pulse lasts. Each pulse
therefore advances the next feedback edge by a fixed share a of the phase error (about 0.3),
which does the job of the filter resistor.

Both proportional sources are copies of the replica's load with their gates on vctrl. A source
mirrored from vbn would feed back on itself once a pulse outlasts the amplifier: a held UP would
double the tail current. With the load copies a held UP gives 1 + p times the current and a held DN
1 - p times.

The correction lands once a reference cycle, so the loop is a sampled one,
H(z) = (a(z - 1) + b z) / ((z - 1)^2 + a(z - 1) + b z), with b = (ωn Tref)^2. At ωn = fref/40 and
damping near 1 (a = 0.314, b = 0.0247) its -3 dB bandwidth is 3.86 MHz and its peaking 1.34 dB.
The continuous formula gives 3.1 MHz for the same ωn and damping, because it ignores that the
correction arrives as one step a cycle, which adds phase advance near a tenth of the reference. The
model therefore computes bandwidth and peaking on H(z).

The integral-pump trim is chosen per N and per band, from a table whose defaults follow
1/(N Ceff) (`model/trim_table.py`, which also writes `rtl/pll_trim_defaults.svh`). Ceff per band
comes from the ring bench's mid-window frequencies at tt on the extracted ring, which
`model/fit_ring.py` copies into `model/ring_tables.py` (`make ring-tables`). The scale comes from
one measurement of the model bench (code 13 gave b = 0.0238 at N = 16 in a band whose middle ran at
712 MHz). The table aims at b = 0.020 at tt, under the 0.0247 of ωn = fref/40, because cold at the
slow corner the ring's kvctrl lifts b by up to 2.3 times and the damping would fall under 0.8. At
N = 8 it aims at 0.0185, because there the proportional path is strongest and ss_cold's bandwidth
sat at the 5 MHz limit (5.010 MHz with band 1 at code 25, 4.904 MHz at code 23). That puts code 12
at N = 16 in band 1, 23 at N = 8 in band 1, and the lowest code at 5.

## Modes

The control logic sets the mode from CTRL, and every change goes through its sequencer, so the
analog macro never sees half of a setting.

| Mode | Set by | What the macro does | Left by |
|---|---|---|---|
| Run | `enable` = 1 (CTRL[0], reset value) | the sequence of the Control logic section from the kick, then lock; clk_out is held low until lock, then carries the ring's clock | |
| Power-down | `enable` = 0 | `pd` high: vbn at vss, vbp and vctrl at VDD (every tail and both pumps off, C1 discharged), the output buffer's reference and tails cut with clk_ring and clk_div low, every band bit on so the plate dividers draw nothing, `hold` low, the PFD in reset, `clear` still, no kick | `enable` = 1: the whole sequence from the kick, as after reset |
| Bypass | `bypass` = 1 (CTRL[13]) | clk_out carries the reference through the bypass switch; the loop runs or sits in power-down as `enable` says | `bypass` = 0: back to the ring once the loop is locked, clk_out low until then |

STATUS[10] to [12] read back `ring_on`, `bypass` and `pd` as the switch sees them. The Control
logic section gives the order of the lines on each write.

### Bypass switch

The switch and the clk_out driver are a leaf of their own, `pll_clksel`, placed after the output
buffer. We kept it out of `pll_outbuf` for two reasons. Only the benches that read clk_out need it,
and in every other deck a kit buffer stands in for it, which matters because ngspice's time a point
follows the device count, static or not. Inside the buffer it cost the ring bench 1.7 times its CPU
(`doc/failures.md`, "Bypass switch in a leaf of its own"). The two cells are still drawn side by
side, since the corrector's loop closes across them.

Each clock has two flops in its own domain. The ring side samples `ring_on` and the reference side
samples `bypass`, each also waiting for the other side to let go, and the selection gate changes
source only while both clocks are low, so a handover never cuts a pulse (the bypass bench counts
no runt at any corner). The ring-side flops are cleared asynchronously while `ring_stop` or `pd` is
high, which the logic raises whenever the ring is known to be stopped (power-down, the kick, a
failed calibration). Without the clear, bypass entered after power-down or on a dead ring would
wait for a ring edge that never comes. With `bypass` and `ring_on` both low the switch is off and
holds clk_out low, which is the state until the loop locks, and in power-down with bypass
cleared no clock toggles the 100 fF pad.

### Duty-cycle corrector

The serializers use both edges of the bit clock, so clk_out's duty cycle is held at 50 %. The
corrector senses clk_out after the switch at its 100 fF, so the driver of the pad is inside its loop.
An integrator compares the mean of clk_out (50 kΩ and 0.25 pF) with half the supply and sets
the trim of a starved inverter on the ring side of the buffer, which moves the crossing. It
follows only while the switch has the ring on clk_out (`track`), and holds its trim otherwise, so
a bypass exit starts from the last trim and not from a rail. It touches only the clk_out side and
adds no edge to clk_div.

### Figures

The figures below come from the clean-clone sign-off run of the Results section, with the ring,
bias generator, output buffer and switch from their extraction and the schematics of every other
block. The rows `powerdown_current`, `bypass_runt_pulses` and `duty_cycle_error` are met at every
corner they are judged at.

| Figure | tt | ss | ff | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|---|
| Supply current in power-down, whole analog macro (µA; row at tt, at most 5) | 0.116 | 0.579 | 0.025 | 0.002 | 21.2 | powerdown |
| of which the output buffer and the switch (µA) | 0.051 | 0.245 | 0.011 | 0.001 | 8.17 | powerdown |
| Runts over 20 switchings each way at 400 and 800 MHz, both orders of the writes and a dead ring (row, 0) | 0 | 0 | 0 | 0 | 0 | bypass |
| Shortest clk_out pulse above the runt threshold, 800 / 400 MHz (ps) | 10.0 / 9.3 | 8.6 / 10.0 | 10.0 / 9.3 | 10.0 / 10.0 | 9.9 / 7.6 | bypass |
| Duty cycle error, worst of 400 and 800 MHz (%; row, at most 2, we design for 1) | 0.24 | 0.40 | 0.35 | 0.44 | 0.07 | ring |
| Duty cycle at 400 / 800 MHz (%) | 49.98 / 50.24 | 49.60 / 49.89 | 50.22 / 50.35 | 49.73 / 50.44 | 50.04 / 49.93 | ring |
| Duty cycle over the first 100 cycles after a bypass exit at 800 MHz (%) | 49.82 | 48.94 | 50.12 | 50.28 | 49.59 | ring |
| Runts at that exit, on the real ring | 0 | 0 | 0 | 0 | 0 | ring |
| Corrector trim's drift while held in bypass (mV) | -0.560 | -0.630 | -0.808 | -0.717 | -0.481 | ring |
| Output buffer / switch and driver power at 800 MHz, 100 fF (mW) | 1.799 / 0.654 | 1.286 / 0.597 | 2.558 / 0.708 | 1.296 / 0.574 | 1.620 / 0.605 | ring |

No corner counts a runt at the bypass exit any more. Before the converters were resized for the
divider (Layout), the exits at ss and ss_cold started from a corrector preset short of 50 % and
counted 13 and 6. The drawn buffer draws more than its schematic did, 1.799 mW at tt against
0.790, most of it in the converters' tails, which now carry eight times a reference of twice the
old current so that the divider counts the ring at its fastest. The loop's power at 800 MHz is
7.10 mW at tt, against the 14 mW limit.

The corrector's own share of the buffer's power is about 0.035 mW at tt (its OTA, the half-supply
divider and the trim stage's extra current, estimated by hand from the operating point), within
the 0.3 mW budget. From cold it settles within 0.5 % in 371 ns at tt, well inside the kick and
settling (a 1.2 µs run of the ring bench with `--cold-start`, made once at tt on the first version of
the buffer, before the switch moved to its own leaf and the average was held, and not repeated). The loop bench's power at 800 MHz, which includes both, rose from 5.72 to
5.93 mW at tt when the corrector came in (7.10 mW now, with the drawn blocks). Random jitter from the model bench was 6.95 ps at tt then, as before (6.89 ps in the run of the Results section, an estimate). Its noise sources are
the ring, the bias generator and the two pumps; the output buffer and the switch are not among them.

The bypass bench runs the switch leaf alone. A stand-in ring clock at exactly 800 and then
400 MHz (48 % high) reaches `clk_ring` through a kit clock buffer, and the reference through
another. The stand-in stops, low, in power-down and until 30 ns after the kick, and stays stopped
for the dead ring. With the whole ring, bias generator and buffer the same bench cost about
600 CPU s a corner, and on the leaf it costs 50 to 63. The real ring's handover is still
checked, once a corner, by the ring bench's exit run. The logic changes `ring_on`, `pd` and
`ring_stop` on the reference's rising edge and `bypass` on its falling edge, and the bench writes
each 0.3 ns after a falling edge. The ring side's lines reach flops clocked by the ring, to which
either reference edge is asynchronous.

Power-down with bypass cleared keeps clk_out under 3 µV at every corner (powerdown bench). The
start-up from power-down is slower than a cold start, because vctrl starts at VDD and C1 must
come down to the hold level: the ring settles 773 ns after the kick at tt, so the 1.14 µs of kick
and settling is 1.47 times it, short of the plan's factor 2 (`startup-pd-exit-margin` in
`signoff/pending`).

## Layout

Four blocks are drawn: the ring, the bias generator, the output buffer and the bypass switch. Each
has a short Magic script in `layout/` that places the kit's device generators with the
schematic's sizes, wires them by hand-placed rectangles and writes `build/layout/CELL.gds`
(`make layout`). Three configurations of kind analog check them against their schematics (DRC in
the kit's KLayout deck and Magic's full rules, LVS, extraction with capacitance only) and run the
ring bench on the extraction of every block it simulates:

| Configuration | Cells drawn | Row | Ring bench path |
|---|---|---|---|
| `signoff/pll_ring.toml` | ring, bias generator, output buffer | `extracted_range_high` | `--fastest-band`: band 0 over the window, whose fast end is the row's figure |
| `signoff/pll_bias.toml` | bias generator, ring, output buffer | `extracted_replica_error` | `--tuning`: every band at the window's ends and middle |
| `signoff/pll_outbuf.toml` | output buffer, switch, ring, bias generator | `extracted_duty_cycle_error` | `--duty`: the tuning, the corrector's preset and the duty runs at 400 and 800 MHz |

`signoff/pll.toml` gives all four their layout, so every bench simulates their extraction, and
their estimated wire loads have left `circuits/pll_wires.spice`, which now holds only the wires
between blocks not yet drawn. The layout fault `tests/faults/layout_cut_tail_strap.patch` cuts
stage 3's tail from vbn, and `signoff run signoff/pll_ring.toml` catches it in LVS.

| Cell | Size (µm) | Area (`area_um2`) | Extracted wiring (`wiring_fF`) |
|---|---|---|---|
| `pll_ring` | 103.4 x 88.0 | 9099.2 | 576.1 fF |
| `pll_bias` | 69.5 x 55.9 | 3887.3 | 372.8 fF |
| `pll_outbuf` | 64.7 x 116.4 | 7530.2 | 510.0 fF |
| `pll_clksel` | 71.6 x 22.0 | 1572.1 | 264.3 fF |

### What is matched, and how

- Ring stages. The four delay cells are identical, face the same way and sit in a row in the order
  1, 2, 4, 3, each mirrored about its centre line with the p output and its bank on the left and
  the n output on the right. The switch pair is common-centroid (two 2/0.15 fingers each, A B B A)
  with equal drain diffusion and wiring on both outputs. Every ring node has its own 54.2 µm
  metal-2 track, the longest hop, so all eight nodes carry 25.7 to 26.6 fF of wiring whatever the
  distance between their stages.
- Replica against the delay cell. Each of the bias generator's two replicas is the left half of a
  ring stage drawn at the same offsets from its centre line: the 20/1 tail in four 5 µm fingers,
  the switch as the ring's two 2/0.15 fingers with their sources inward, the diode and load at the
  ring's places. Nothing is rotated, so the current runs through the same diffusion in the same
  direction as in a ring stage.
- Amplifier input pairs. Each pair (NMOS and PMOS) is four two-finger cells in the order A B B A
  on one common-source track, with a dummy finger at each end. The NMOS pair's mirror is four
  fingers in the order M O O M.
- vctrl and prop. They run on neighbouring tracks inside the bias generator with a vss track below
  and vbp above, and the block carries no clock. Inside the block they carry 36.2 and 19.8 fF.
- Converter inputs. The output buffer's two converters are mirror images about the cell's centre
  line, with the four input devices beside it, so op and on reach their gates by mirrored routes
  one track apart: 2.5 and 2.4 fF of wiring. The ring's stages 1 to 3 carry gate dummies that copy
  this load.
- Corrector. The OTA pair stands either side of its tail, mirrored, and the average and
  half-supply MIMs are mirror images about the trim MIM's axis with equal leads. The clock nets stay
  in the lower rows, away from the corrector's analog nodes.

Every cell is ringed by a p+ guard ring tied to vss. More detail, with the ports' layers and the
per-net wiring, is in `doc/layout_bias.md` and `doc/layout_outbuf.md`.

![Ring layout](doc/pll_ring_layout.png)

![Bias generator layout](doc/pll_bias_layout.png)

![Output buffer layout](doc/pll_outbuf_layout.png)

![Bypass switch layout](doc/pll_clksel_layout.png)

### Ring bank

The bank's three bits weigh about 1 : 2.3 : 5.1 and not 1 : 2 : 4, with a small fixed MIM on every
node. Each off plate has its own 150 kΩ xhigh_po resistor to a pull line for its bit, the tap of a
300 kΩ over 450 kΩ divider that hangs from a PMOS gated by the bit, so an off plate sits at
0.6 VDD and the divider draws nothing while the bank is in. With the control window from 0.7 V a
band spans at least 1.74:1 at every condition of the specification's range (the narrowest at ff,
1.71 V, 105 °C), so the bank needed no change to reach 400 MHz hot on the fast process (see
Sweeps).

### Sizes changed for the drawn wiring

Drawn, the output buffer's ring side ran slower and unevenly across corners: the trim stage could
not lift its output at ss, and at ss_cold the 50 % point fell below the corrector's range. The
trim stage's floors (xtrimfloorp 1.26/0.3, xtrimfloorn 0.42/0.45) and the ring gate's PMOS (4 µm)
were resized on the extraction, so the 50 % point at 800 MHz now lies between trim = 0.63 V
(ss_cold) and 0.92 V (ff_hot). The switch's ring-side hold stack (3.36 µm) and enable pull-down
(1.26 µm) were widened so the enable is taken within the shortest low phase the ring side can
show before the corrector settles (36 to 71 % high at ss). The hand-over to the reference needs
`ring_enableb` to rise within one low phase of `clk_ring`, which its minimum clocked pull-ups could
not do on the drawn wiring at ss, and widening them let them race `ring_hold`. It has a release
pull-up of its own (two 1.26 µm PMOS in series, on only while `clk_ring` is low and after
`ring_syncb` has risen), which takes the bypass bench's runts at ss from 11 to 0.

The divider counts the ring at its fastest (1.76 GHz at ff_hot, 2.14 GHz at ff) through the
converters, and with the schematic's sizes their drawn outputs did not swing there, so no `fdiv`
edge came at any corner. The converters' reference resistor is half as long (3.5 µm), their tails
are 16 µm (eight times the reference) and the first inverters are 1/2 µm. The integrator's tail
is 0.5 µm, which keeps it near its old current. The divider then counts every N at every corner
(`doc/layout_outbuf.md`, Converter drive).

## Results

Every figure below comes from one `signoff run signoff/pll.toml` on a clean clone of main (the
run that `make test` makes in `.ci/run`, on 23 December 2026 from 12:37 UTC, with the machine to
itself), at the five corners of the Sign-off section: the locked tt, ss and ff, and ss_cold and
ff_hot at the specification's worst conditions for this ring. The two range rows with conditions
of their own run the ring bench at those conditions on the corners they name. Transistor rows come
from the extraction of the ring, bias generator, output buffer and switch, with the schematics of
every other block, which carry junction areas and estimated wire loads between the blocks. Model
rows come from the phase-domain model, fitted at each corner to block runs of the same netlists,
and each is the worst over the bands that the logic can keep at that corner (Control logic). The
last column but one holds the clean-clone run of 23 December from 00:30 UTC, on the extracted ring
alone with the control window from 0.8 V. Random jitter is an estimate from the impulse
sensitivity function and `.noise` at the cycle's bias points, because ngspice has no periodic
noise analysis and its devices are silent in transient.

The clean-clone run of 24 December 2026 from 01:41 UTC, after the model's ripple jitter took in
clk_out and fdiv, gave every value of the table again but `ripple_jitter`, whose row holds that
run's figures, with the model's earlier ring-only figures in the last column but one.

In the run of 23 December `signoff/pll_ring.toml`, `signoff/pll_bias.toml` and `signoff/pll_outbuf.toml` each
end SIGNOFF PASS: `extracted_range_high` reads 1289.1, 1015.7, 1688.5, 926.2 and 1568.7 MHz,
`extracted_replica_error` at most 17.13 mV (ff_hot) and `extracted_duty_cycle_error` at most
0.44 % (ss_cold). `signoff/pll.toml` ends SIGNOFF OPEN: every row passes but
`model_overshoot_agreement` at ss, 23.65 % against 20 %, which stands in `signoff/pending` with
three recorded attempts (`doc/failures.md`, "Benches on four extracted blocks"). At ss the model's
step response overshoots 9.67 % and the loop on transistors 7.82 %. The model advances the
step's first two pulses 8 and 11 ps more than the transistors, and no cause for that has been
found.

| Row | Figure | Limit | tt | ss | ff | ss_cold | ff_hot | Before this change: tt, ss, ff, ss_cold, ff_hot | From |
|---|---|---|---|---|---|---|---|---|---|
| range_low | `ring.band_low_mhz` | at most 400 MHz | 163.7 | 134.9 | 220.3 | 47.7 | 288.8 | 230.6, 181.8, 320.8, 99.7, 349.8 | four extracted blocks |
| range_high | `ring.band_high_mhz` | at least 800 MHz | 1289.1 | 1015.7 | 1688.5 | 926.2 | 1568.7 | 1280, 1008.3, 1679.3, 917.2, 1558.9 | four extracted blocks |
| band_overlap | `ring.overlap_min_pct` | at least 10 % | 110.99 | 83.43 | 130.48 | 371.8 | 43.29 | 54.15, 39.39, 63.77, 157.22, 20.04 | four extracted blocks |
| supply_pushing | `ring.pushing_pct_per_pct`, worst of 400 and 800 MHz, in the band that reaches the target nearest the middle of the control window | at most 0.2 %/% | 0.0526 | 0.0949 | 0.0432 | 0.0704 | 0.0237 | 0.0519, 0.0997, 0.042, 0.0477, 0.0882 | four extracted blocks |
| range_low_hot | `ring.band_low_mhz` at 105 °C, 1.71 and 1.89 V | at most 400 MHz |  |  | 374.4, 375.3 |  | 288.8, 289.4 | 452.5, 453.2 (ff); 349.8, 350.3 (ff_hot) | four extracted blocks |
| range_high_cold_passives_high | `ring.band_high_mhz` at -40 °C, 1.71 V, passives high | at least 800 MHz |  | 869.2 |  |  |  | 861.2 | four extracted blocks |
| duty_cycle_error | `ring.duty_cycle_error_pct` | at most 2 % | 0.24 | 0.4 | 0.35 | 0.44 | 0.07 | 0.21, 0.27, 0.27, 0.62, 0.16 | four extracted blocks |
| static_phase_error_mismatch | `pump.static_phase_error_ps`, worst of 20 samples at tt | at most 100 ps | 38.66 (sample 2) |  |  |  |  | 39.25 (sample 2) | extracted bias generator, schematics of the PFD, pumps and filter |
| divider_count | `divider.miscounts` | 0 | 0 | 0 | 0 | 0 | 0 | 0, 0, 0, 0, 0 | extracted ring, bias generator and buffer |
| divider_fast_count | `divider.fast_miscounts` | 0 | 0 | 0 | 0 | 0 | 0 | 0, 0, 0, 0, 0 | extracted ring, bias generator and buffer |
| lock_typical, lock | `loop.locked`, N = 16, 2 ns step | 1 | 1 | 1 | 1 | 1 | 1 | 1, 1, 1, 1, 1 | four extracted blocks |
| static_phase_error | `loop.static_phase_error_ps` | at most 100 ps | 13.6 | 16.94 | 5.95 | 35.95 | 8.71 | 15.23, 20.16, 7.15, 44.84, 8.63 | four extracted blocks |
| power | `loop.power_mw` at 800 MHz, 100 fF | at most 14 mW, judged at tt | 7.101 |  |  |  |  | 5.957 | four extracted blocks |
| model_settling_agreement | `loop.settling_error_pct` | at most 20 % | 0 | 10 | 9.52 | 5.56 | 4.17 | 4.55, 4.55, 9.52, 5.88, 3.85 | model and four extracted blocks |
| model_overshoot_agreement | `loop.overshoot_error_pct` | at most 20 % | 2.73 | 23.65 | 12.15 | 10.96 | 11.31 | 0.3, 14.6, 13.79, 2.04, 6.06 | model and four extracted blocks |
| bandwidth_n16 | `model.bandwidth_n16_mhz` | 2 to 5 MHz | 3.646 | 3.206 | 4.011 | 4.271 | 2.788 | 3.624, 3.221, 4.008, 4.419, 2.777 | model, fitted on the four extracted blocks |
| bandwidth_n8 | `model.bandwidth_n8_mhz` | 2 to 5 MHz | 3.872 | 3.773 | 4.396 | 4.904 | 2.915 | 3.88, 3.72, 4.314, 4.98, 2.899 | model, fitted on the four extracted blocks |
| peaking_n16 | `model.peaking_n16_db` | at most 2 dB | 1.231 | 1.297 | 1.038 | 1.63 | 1.197 | 1.299, 1.452, 1.047, 1.892, 1.287 | model, fitted on the four extracted blocks |
| peaking_n8 | `model.peaking_n8_db` | at most 2 dB | 1.152 | 1.241 | 0.979 | 1.629 | 1.128 | 1.232, 1.337, 1.083, 1.936, 1.227 | model, fitted on the four extracted blocks |
| peaking_n8_loop (project row, the pump fault's) | `model_loop.peaking_n8_db` | at most 2 dB | 1.152 | 1.241 | 0.979 | 1.629 | 1.128 | 1.232, 1.337, 1.083, 1.936, 1.227 | model, fitted on the four extracted blocks |
| ripple_jitter | `model.ripple_jitter_pp_ps`, clk_out's worse edge in lock | at most 30 ps (20 stretch) | 14.89 | 20.11 | 16.59 | 25.74 | 12.35 | 5.5, 9.58, 4.1, 2.61, 2.87 (the ring's pushing alone, 23 December from 12:37 UTC) | model, fitted on the four extracted blocks; clean-clone run of 24 December from 01:41 UTC |
| random_jitter | `model.random_jitter_rms_ps`, an estimate | at most 12 ps | 6.891 | 7.336 | 6.047 | 7.904 | 6.706 | 6.906, 7.366, 6.129, 8.209, 6.702 | model, fitted on the four extracted blocks |
| lock_time | `model.lock_time_us` | at most 8 µs | 4.44 | 4.44 | 5.10 | 3.96 | 4.76 | 4.36, 4.32, 5.02, 3.86, 4.66 | model, fitted on the four extracted blocks |
| reference_spur (stretch) | `model.reference_spur_dbc` | at most -35 dBc | -37.02 | -35.97 | -39.05 | -32.1 | -44.09 | -36.97, -35.6, -39.14, -31.5, -43.67 | model, fitted on the four extracted blocks |
| logic_bench | `logic.failed_tests` | 0 | 0 |  |  |  |  | 0 | Icarus |
| logic_reset | `logic.unknown_outputs` | 0 | 0 |  |  |  |  | 0 | Icarus |
| logic_calibration_failure | `logic.calibration_failure_flagged` | 1 | 1 |  |  |  |  | 1 | Icarus |
| flow_route_drc, flow_antenna | `flow.route_drc_violations`, `flow.antenna_violations` | 0 | 0, 0 |  |  |  |  | 0, 0 | OpenROAD flow |
| flow_setup_slow, flow_hold_slow | `flow.setup_slack_slow_ns`, `flow.hold_slack_slow_ns` | at least 0 ns | 2.1018, 0.3935 |  |  |  |  | 2.2044, 0.2821 | OpenROAD flow, ss 100 °C 1.60 V Liberty |
| flow_setup_fast, flow_hold_fast | `flow.setup_slack_fast_ns`, `flow.hold_slack_fast_ns` | at least 0 ns | 3.298, 0.105 |  |  |  |  | 3.3401, 0.0704 | OpenROAD flow, ff -40 °C 1.95 V Liberty |
| pump_gain_at_lock | `pump_lock.lock_gain_ratio` | at least 0.5 | 1.557 | 1.452 | 1.813 | 1.476 | 1.688 | 1.627, 1.455, 1.781, 1.475, 1.688 | extracted bias generator, schematics of the PFD, pumps and filter |
| powerdown_current | `powerdown.supply_ua`, judged at tt (every corner printed by a stretch row) | at most 5 µA | 0.116 | 0.579 | 0.0255 | 0.00219 | 21.2 | 0.113, 0.57, 0.0278, 0.00184, 20.7 | four extracted blocks |
| bypass_runt_pulses | `bypass.runt_pulses` | 0 | 0 | 0 | 0 | 0 | 0 | 0, 0, 0, 0, 0 | extracted switch with stand-in clocks |

In the run of 24 December `signoff/pll.toml` ended SIGNOFF OPEN on `model_overshoot_agreement`
alone, as before, and all four faults were caught. The stretch row `ripple_jitter_stretch` is
missed at ss (20.11 ps) and ss_cold (25.74 ps) against 20 ps; it gates nothing, and the plan's 18 ps
budget stands in `signoff/pending` (`ripple-jitter-target`).

Ripple jitter is clk_out's displacement in lock under 10 mV pp of 10 MHz ripple at 800 MHz. The
model bench's rippled runs hold the ring and bias generator, the output buffer, the switch with
100 fF on clk_out, and the divider at N = 16, and compare every edge of the ring, clk_out and fdiv
with the same edge of an unrippled run. The loop moves the ring, and every edge after it, by -H
times what it sees at fdiv, so clk_out in lock is x_out - H x_div at each harmonic of the ripple
below half the reference (10 and 20 MHz), and the row takes the worse of clk_out's rising and
falling edges. At ss_cold the ring's own edges move 2.17 ps pp open loop, while clk_out's move
17.98 and 22.14 ps and fdiv's 18.95 ps: the output buffer's and switch's delay follows the supply
(the table of further figures below). The ring's pushing alone would give 2.58 ps in lock there.

At ff the logic keeps band 3 or band 4 at N = 16, and the model's N = 16 rows there come from band
3, which the logic keeps more often: 4.011 MHz, 1.038 dB and 16.59 ps of ripple jitter, where band
4 gives 14.73 ps. At tt the logic keeps band 5 or 6 at N = 8. The row `peaking_n8_loop` reads the
same figures from the model's N = 8 runs alone, for the pump fault.

The thinnest margins are the bandwidth at N = 8 at ss_cold (4.904 MHz against 5), where the logic
keeps band 1 and the trim table's codes at N = 8 aim lower than at any other N, and the ripple
jitter at ss_cold (25.74 ps against 30). The stretch spur reads -32.1 dBc at ss_cold, and the
stretch row of the power-down current 21.2 µA at ff_hot (`powerdown-ff-hot`).

The model follows the transistor loop's phase-step response. It takes the ring's frequency
against time from a run of the pump chain with no pulses, and the PFD's reset pulse from a run of
its own.

The benches also print figures that no row reads. The ring and model figures below come from the
clean-clone run of 24 December from 01:41 UTC. The advance, bias, lock detector and start-up benches feed no row, so `signoff run`
leaves them out, and their figures come from `signoff sim` runs of each at the five corners. The
advance and bias figures are from the runs of 21 December, since no circuit or bench they hold
has changed since. The lock detector's are from the runs of 22 December that made
`model/lockdet_thresholds.py`, and the start-up times from runs of the same day. Those runs had
60 cycles of kick and settling, and the ratios below are worked for today's 57.

| Figure | tt | ss | ff | ss_cold | ff_hot | Bench |
|---|---|---|---|---|---|---|
| Ripple pushing at 10 MHz, the ring's alone (%/%, plan's target 0.1) | 0.0537 | 0.0897 | 0.0533 | 0.0235 | 0.0267 | ring |
| Edge displacement under 10 mV pp of 10 MHz ripple at 800 MHz, open loop: ring, clk_out rising, clk_out falling, fdiv (ps pp) | 4.76, 12.03, 12.97, 11.42 | 8.52, 16.21, 18.13, 13.11 | 4.49, 11.61, 13.18, 14.13 | 2.17, 17.98, 22.14, 18.95 | 2.58, 9.94, 11.14, 9.26 | model |
| Ripple jitter in lock: the ring's own edges, clk_out rising, clk_out falling (ps pp, model) | 5.57, 13.90, 14.89 | 9.69, 18.68, 20.11 | 5.08, 14.65, 16.59 | 2.58, 21.36, 25.74 | 2.91, 11.17, 12.35 | model |
| Duty cycle of clk_out at 800 MHz, corrector preset (%) | 50.24 | 49.89 | 50.35 | 50.44 | 49.93 | ring |
| Output buffer power at 800 MHz with 100 fF, switch not included (mW) | 1.799 | 1.286 | 2.558 | 1.296 | 1.620 | ring |
| Advance per fC, UP and DN, 2 ns pulse, mid-window (ps/fC) | 2.21, 2.54 | 2.20, 2.41 | 1.90, 2.51 | 4.34, 4.51 | 1.43, 1.39 | advance |
| Worst UP/DN advance ratio over the window (plan: within 25 %) | 0.86 | 1.22 | 0.75 | 0.94 | 1.34 | advance |
| Ring with UP held, band 0, fast end (MHz) | 1582 | 1170 | 2210 | 1193 | 1765 | advance |
| Bias amplifier unity gain (MHz) and phase margin, whole vbn load | 97.8, 72.2° | 76.2, 73.5° | 126.9, 70.1° | 50.0, 74.5° | 64.3, 73.3° | bias |
| Lock detector threshold, UP and DN (ns), and misses | 1.03, 0.97, 0 | 1.18, 1.12, 0 | 0.83, 0.82, 0 | 0.83, 0.82, 0 | 1.08, 1.12, 0 | lockdet |
| Start-up from the kick (ns), and kick and settling over it | 344, 3.31 | 561, 2.03 | 173, 6.59 | 368, 3.10 | 431, 2.65 | startup |
| Damping and natural frequency at N = 16 (model) | 1.05, 1.15 MHz | 1.01, 1.07 MHz | 1.18, 1.14 MHz | 0.88, 1.47 MHz | 1.06, 0.92 MHz | model |

At ff_hot the advance ratio is 1.34 at the window's fast end, where the bias amplifier has only
19.2 dB of gain, and it stands in `signoff/pending`. The kick and settling now last 1.14 µs, and
a cold start takes at most 0.49 of that (at ss).

The hold switch's off leakage into vctrl is at most 0.019 nA (ss and ff_hot), and the hold
divider draws 0.072 nA at ff_hot with hold low (bias bench, `signoff sim` at each corner).

![Lock transient at tt with the model's response](doc/lock_transient_tt.png)

![Phase noise at 800 MHz by source at tt, an estimate](doc/phase_noise_tt.png)

![Ring tuning per band at tt](doc/ring_tuning_tt.png)

The plots were made from the same run's folders by `doc/plot_lock.py`, `doc/plot_phase_noise.py`
and `doc/plot_tuning.py`, and the layout picture from the GDS by `doc/plot_layout.py`.

## Sweeps

`make sweeps` runs, outside CI, the model at every even N at each of sign-off's five corners and
the ring's tuning at -40, 27 and 105 °C at each process corner. Each is a `signoff sim` run on the
extracted ring, and `sweeps/collect.py` writes the results to `doc/sweeps/`, with the commands and
times in `doc/sweeps/runs.md`. The figures below come from the run of 22 December 2026 listed
there, made on the design of the Results section.

The model meets the bandwidth, peaking and lock-time limits at every N, each computed in the band
and trim code that the logic keeps (bandwidth MHz, peaking dB, lock time µs):

| Corner | N = 8 | N = 10 | N = 12 | N = 14 | N = 16 |
|---|---|---|---|---|---|
| tt | 3.86, 1.21, 5.28 | 3.65, 1.26, 5.30 | 3.68, 1.23, 5.36 | 3.63, 1.26, 5.34 | 3.63, 1.29, 5.30 |
| ss | 3.72, 1.34, 5.20 | 3.50, 1.39, 5.22 | 3.53, 1.34, 5.24 | 3.49, 1.33, 5.26 | 3.23, 1.45, 5.26 |
| ff | 4.33, 1.08, 5.96 | 4.20, 1.04, 5.52 | 4.11, 1.03, 5.60 | 4.05, 1.11, 5.48 | 3.85, 0.94, 5.80 |
| ss_cold | 4.98, 1.93, 4.70 | 4.79, 1.97, 4.70 | 4.62, 1.91, 4.74 | 4.49, 1.87, 4.78 | 4.43, 1.89, 4.80 |
| ff_hot | 2.90, 1.21, 5.62 | 2.85, 1.25, 5.60 | 2.66, 1.32, 5.58 | 2.82, 1.26, 5.62 | 2.78, 1.28, 5.62 |

The model runs above are from 22 December, on the design before the control window moved to
0.7 V and before the bias generator, output buffer and switch were drawn; `make sweeps` was not
run again on this design.

Ring tuning against temperature and supply (slowest band's low end, fastest band's high end,
least overlap), from `make sweeps-tuning` of 23 December 2026 (04:07 to 04:31 UTC in
`doc/sweeps/runs.md`), on the extracted ring with the bias generator and output buffer from their
schematics, the window 0.7 to 1.1 V:

| Process, supply | -40 °C | 27 °C | 105 °C |
|---|---|---|---|
| tt, 1.71 V | 99.5, 1227.2 MHz, 208.0 % | 162.8, 1268.9 MHz, 110.5 % | 233.0, 1298.6 MHz, 61.7 % |
| tt, 1.89 V | 100.5, 1234.4 MHz, 206.0 % | 163.8, 1286.2 MHz, 111.2 % | 234.0, 1328.0 MHz, 63.8 % |
| ss, 1.71 V | 35.8, 861.8 MHz, 359.9 % | 78.3, 942.2 MHz, 169.3 % | 134.1, 1009.0 MHz, 84.2 % |
| ss, 1.89 V | 36.4, 864.5 MHz, 353.7 % | 79.0, 954.7 MHz, 169.4 % | 135.0, 1035.0 MHz, 86.9 % |
| ff, 1.71 V | 219.6, 1671.8 MHz, 130.7 % | 299.5, 1664.3 MHz, 78.6 % | 373.9, 1645.2 MHz, 47.4 % |
| ff, 1.89 V | 220.8, 1680.7 MHz, 130.1 % | 300.5, 1681.3 MHz, 79.2 % | 374.8, 1673.8 MHz, 49.2 % |

Every one of the 18 conditions covers 400 to 800 MHz with at least 47 % of overlap. The ring runs
slower cold than hot at the slow process, so ss at 1.71 V and -40 °C (861.8 MHz) is its tightest
top end, and ff at 1.89 V and 105 °C (374.8 MHz) its tightest bottom end. Moving the window's
slow end from 0.8 to 0.7 V brought that corner down from 453.4 MHz, and each band now spans at
least 1.74:1 where it spanned 1.46:1 before (ff, 1.71 V, 105 °C). The passives are those of each
process's corner (typical, high for ss, low for ff); the range rows add ff and ff_hot at 105 °C
with both passives (see Results).

## Lock time

Hold is released 131 cycles after reset release (Control logic, below), and the loop then locks in
the time its own settling takes, which the search's frequency error sets. The model's lock time is
the worst over N = 8 and 16, over every band the logic can keep, over starting errors of -8, 0 and
+8 % and the search's own error, and over 12 starting phases. Figures come from the clean-clone
run of the Results section (model bench).

| Corner | Lock time (µs) | N = 16, by band kept (µs) | N = 8, by band kept (µs) |
|---|---|---|---|
| tt | 4.44 | band 1: 4.38 | band 5: 4.36, band 6: 4.44 |
| ss | 4.44 | band 0: 4.44 | band 3: 4.30 |
| ff | 5.10 | band 3: 4.66, band 4: 4.86 | band 7: 5.10 |
| ss_cold | 3.96 | band 0: 3.96 | band 1: 3.84 |
| ff_hot | 4.76 | band 2: 4.74 | band 7: 4.76 |

At ff, N = 8 the loop starts 36 % fast in band 7, the slowest, and takes 124 cycles to lock, five
more than the plan's 5 µs allows, since N = 8 now aims at a lower b (Control logic) (`lock-time-target` in `signoff/pending`). Every other corner
has a case that starts 8 % fast, which the model always runs, and it takes 86 to 112 cycles. The
loop's own settling sets that time, so a shorter lock qualification gains nothing
(`doc/failures.md`, Lock time). The logic bench locks at most 232 cycles (4.64 µs) after reset
release and 231 after a wake.

## Control logic

The logic runs on the reference clock. The divided clock is counted in its own domain by a Gray
counter and read through a two-flop synchronizer. A small reference-loss detector also runs on
`fdiv`, so that it keeps working when the reference stops.

| Step | Action | Reference cycles |
|---|---|---|
| Reset release | pumps forced off (`pfd_rst`), `hold` on | 4 |
| Kick | `kick` high | 8 |
| Settle | ring and hold level settle | 49 |
| Band search | two binary steps counting 8 cycles, the third step and the neighbour across the target counting 16, each after 5 cycles of settling; the nearer of the last two counts is kept | 68 |
| Trim | trim(N, band) from the table, unless overridden | 2 |
| Acquire | `hold` off, pumps on; `pfd_rst` is released on the falling edge, so the next reference edge reaches the PFD | |
| Lock | `phase_error` clear for 32 cycles and the last two 16-cycle counts within 16 ± 1 | 33 or more |

Hold is released 131 cycles (2.62 µs) after reset release. Kick and settling last 57 cycles
(1.14 µs), twice the start-up bench's worst cold start (561 ns at ss) and 1.13 times its worst
power-down exit (1005 ns at ss). The binary steps only steer the search, because the neighbour
compare takes back a wrong step next to the target, so they count for 8 cycles. A count reaches
the search 3 cycles late and the band changes a cycle after a step starts, so each count waits 5
cycles; with 4 the window opened on the previous band's last edge. The search counts the ring
with `vctrl` on the hold tap (17/36 of VDD) and keeps whichever of the last two counts is nearer the target, the faster band on a tie.
A count far from the target is no verdict, because a band reaches well past its hold-level
frequency over the control window. For example, at ss_cold and N = 16 band 0 counts 10 of 16 at
the hold level and still locks at 800 MHz. Only a zero count fails at once (a dead ring).

`model/kept_band.py` repeats the search for the model and the benches. It takes each band's
frequency at the hold level from the ring bench's tuning table and the count lengths from the
RTL's parameters, and follows the trials on whole edges. A window catches the floor or the ceiling
of its exact count, so where two bands read nearly equally far from the target the logic can keep
either, and the rule returns both with their odds (the ceiling's odds are the fraction). At ff and
N = 16, for example, band 3 reads 17.71 counts of 16 and band 4 14.33. Band 3 reads 17 or 18 and
band 4 14 or 15, so band 4 is kept on 18 against 15, and the ties of 18 against 14 and 17 against
15 go to band 3, the faster. The binary trials before them can also land either way. With the 16-cycle counts that the
shorter start sequence uses, two bands can be kept at ff (N = 12 and 16), ff_hot (N = 10) and tt
(N = 8, 10, 12 and 14); `python3 -m model.kept_band` prints the whole table with the odds. The
model bench runs its rows in each band the logic can keep at N = 8 and 16 and prints the worst,
the loop bench runs the band kept most often, the pump bench's mismatch samples take the lowest
code of any band that can be kept, and the logic bench accepts any of them.

The model bench prints each band's odds (`kept_odds_n16_b3_pct`), each band's row figures
(`n16_b3_bandwidth_n16_mhz`) and, under the row's own name, the figure that leaves the least room
to its row. A second band's other figures carry the same prefix, and its runs go to a folder of
their own.

Whether the kept band reaches the target is decided with the loop closed. The lock detector adds
up the fdiv cycles slipped against the reference over its 16-cycle windows, and a loop that has
slipped 24 cycles has railed. Acquisition also times out after 256 cycles. The loop is then held
again for 49 cycles, and a count over the last 16 of them that is 2 or more off gives the
direction. A railed loop steps one band toward the target (band 0 is the fastest), takes that
band's trim, is held for 49 cycles and acquires again. Calibration fails, with its status bit and
the pumps off, only when band 0 rails slow, band 7 rails fast or a band set by hand rails. A step
that would undo the last one restarts from the kick once, and a second reversal before lock fails.
The normal acquisitions of the logic bench slip at most 9 cycles, from 42 % slow at ss, -40 °C
and N = 16, and none of them steps.

Once locked, `phase_error` in 4 of 16 cycles or a count off by 2 or more drops lock and sets the
sticky loss bit. The logic recovers by itself. A loop that has railed steps its band (the ring
drifting with temperature after calibration, for example), and any other loss acquires again in
the same band. With the recalibrate-on-loss bit set, a loss restarts from the kick instead, and
writing CTRL[7] forces a full recalibration at any time.

A band set by hand (CTRL[2] with the band in CTRL[6:4]) is never stepped. A CTRL write that
changes the manual band while it is enabled, or sets or clears the enable, holds the ring again in
the new band for the 49 settling cycles, clears the slip and acquires again, so hold is released
52 cycles after the write. Clearing the enable runs the band search after the settling, and hold
is released 121 cycles after the write. A write that leaves both fields as they were changes
nothing, and one that lands in the kick takes effect at the end of the settling that follows. If a
manual band rails, whether the slip reaches 24 or the held count after a time-out is 2 or more off,
calibration fails. For example, at tt and N = 12 band 5 reaches only 554 MHz at the window's fast
end. In the logic bench the proportional path holds the phase, so band 5 slips only 2 cycles and
the acquisition times out after 256 cycles. The held count then points to a faster band, and
calibration fails 357 cycles after the write. Writing band 4, which reaches 617 MHz, locks 128
cycles after the write.
The stand-in's proportional path holds the phase of a band up to 23 % short, so no case of the
bench brings a manual band to the slip limit, and that path to the failure is not run.

If the reference stops, the PFD is left holding DN, since `fdiv` edges keep coming and no
reference edge resets them. The proportional pump then cuts the ring's current at once and the
integral pump pulls `vctrl` toward VDD, so the ring slows with every `fdiv` cycle. At ss_cold and
N = 16 a held DN slows the ring to under a quarter of its frequency in 1.3 µs (table below), and
48 `fdiv` edges would take more than 3.8 µs. We therefore count in two steps on the `fdiv` side.
A 3-bit Gray count of reference cycles is synchronised into the `fdiv` domain, and after 16
`fdiv` edges without a change the detector parks the pumps by holding the PFD in reset
(`pfd_rst`). After 48 such edges it sets the reference loss, which resets the sequence at once:
the state, `hold`, `pfd_rst`, the kick, lock and `ring_on` return to their reset values. The
band, the kept band and the trim do not, because only the logic's own reset (`rst_n`) clears them,
so the ring waits at the hold level in the band it was locked in. At tt and N = 16, for example,
it waits at band 1's hold level of 804.7 MHz, where band 0, the reset value, would run at
984.2 MHz. When the reference returns, the park clears on the first change
of the count and the loss on the second, the sequence restarts from the kick and the sticky
reference-loss bit is set.

The count moves every 20 ns, so a running reference leaves at most about six quiet edges even at
the fastest `fdiv` (210 MHz), and it can't alias unless `fdiv` falls below 6.25 MHz. The park
comes from a flop and only reaches the PFD through one OR gate with the sequencer's `pfd_rst`. In
power-down the ring is stopped, and the park flop is held off by `pd` as well.

The `ref_loss` bench checks the park on transistors at ss_cold and N = 16, in band 0 with trim 16,
on the extracted ring and the other blocks' schematics. It is outside the rows. The loop starts
locked at 800 MHz (within 25 ps over its last five cycles) and the reference stops after 10
cycles. A first run leaves DN held, as the PFD would without the logic, and the RTL's detector is
replayed on its edges to find the park edge. A second run of the same deck then holds the PFD in
reset from 0.5 ns after that edge. The figures below come from one run of
`signoff sim signoff/pll.toml ref_loss --corner ss_cold` (2252 CPU s) and are counted from the last
reference edge.

| Figure | DN held | Pumps parked |
|---|---|---|
| `fdiv` edges | 23 in 1.31 µs | park on edge 19 (973 ns), loss on edge 51 (2131 ns) |
| VDD - `vctrl` | 1.048 V at the stop, 0.847 V at the end | 0.880 V at the park and at the loss |
| Ring frequency | 800 MHz at the stop, 187 MHz at the end | 443 MHz from the park to the loss |

Once parked, the ring gains back the proportional pump's cut and keeps the swing that the integral
pump had reached, so the loss comes 1.16 µs after the park.

| Address | Register | Fields |
|---|---|---|
| 0x00 | CTRL | [0] enable (reset 1; 0 powers the IP down), [1] recalibrate on loss, [2] manual band enable, [3] manual trim enable, [6:4] manual band (a change of it while enabled, or of its enable, restarts acquisition), [7] recalibrate (write 1, reads 0), [12:8] manual trim, [13] bypass (reset 0) |
| 0x04 | DIVIDE | [4:0] N (reset 16; an odd or out-of-range N is refused with `pslverr`), [10:8] load = N/2 - 1 (read only) |
| 0x08 | STATUS | [0] lock, [1] loss of lock (sticky, W1C), [2] calibration failure (also a railed manual band), [3] illegal N written (W1C), [6:4] sequencer state, [8] reference loss (sticky, W1C), [9] band stepped after the search (sticky, W1C, not in `irq`), [10] `ring_on`, [11] `bypass`, [12] `pd` |
| 0x0C | CAL | [2:0] band, [12:8] trim (both kept through a reference loss), [23:16] kept 32-cycle count |
| 0x40 + 4 (8 (N/2 - 4) + band) | TRIM | [4:0] trim entry, reset from the table |

`irq` is the OR of the loss, calibration-failure, illegal-N and reference-loss bits. A write that
changes N clears lock and restarts the whole sequence from the kick. The first APB access must
wait three cycles after reset release.

The lock detector's `clear` toggles only during acquisition and lock. Anywhere else it is still,
because each edge costs charge in the detector's pulse chain (about 1.7 µA at 50 MHz).

### Power-down and bypass in the logic

Clearing `enable` drops `ring_on` on the next reference edge, so the output switch leaves the ring
on one of the ring's own falling edges, and raises `pd` two cycles later (`rtl/pll_power.sv`). On
that edge the sequencer parks the macro's lines (band 7, `hold` low, `pfd_rst` high, no kick, lock
low, `ring_stop` high) and its clock stops. Setting `enable` again opens the clock on the next
edge, and on the one after `pd` falls as the kick rises, so the wake runs the whole sequence as
after reset and releases hold 177 cycles after the write. A recalibrate or N write in power-down
cannot kick, since the sequencer gets no clock.

Three clock gates, each the kit's integrated gating cell (`sky130_fd_sc_hd__dlclkp_1`, with a
behavioural model for Icarus and Verilator in `rtl/pll_clock_gate.sv`), keep the logic still in
power-down:

| Gate | Enabled by | Clocks |
|---|---|---|
| sequence | the power-down controller, off from the edge after `pd` rises to the edge after `enable` = 1 | sequencer, band search, lock detector, the reference side of the fdiv counter and of the reference-loss detector, the sequence's reset synchronizer |
| trim table | a trim-table write | the 200 trim-table flops |
| read data | an APB access's setup phase | the read-data register |

The control and status registers, their reset synchronizer and the power-down controller stay on
the free reference clock.

`bypass` follows CTRL[13] through a falling-edge flop, so it changes only while the reference is
low. `ring_on` is high while `enable` is set, bypass is not, and the loop has locked since the
sequence last started. It stays high through a later loss of lock, because the ring still runs
then, and falls in the kick, in power-down and after a failed calibration. `ring_stop` is high in
power-down, during the kick and after a failed calibration, which are the times the ring is known
to be stopped. It resets to 0, because a lost reference resets the sequence while the ring still
runs, and a rising `ring_stop` then would clear the switch's ring-side flops in mid-pulse.

### Logic bench

The cocotb bench (`make logic`) runs the RTL under Icarus around a phase-domain stand-in of the
analog part. Its rings follow the ring bench's tuning tables piecewise between the window's ends
and middle, and each is counted at its own supply's hold level. Every N must lock, in a band that the
shared rule says the search can keep, on the tables of the five sign-off corners and on the sweeps' tables at ss,
1.71 V, 27 °C and ff, 1.89 V, 105 °C. Figures below are from one `make logic` run (stand-in,
not transistors).

With the reference stopped, a held DN cuts the stand-in ring to 0.59 of its frequency at once and
by a further 4.1 % every `fdiv` cycle. The two factors are fitted to the transistor loop at
ss_cold, N = 16 with DN held, where `fdiv` edges 8, 16 and 24 came 314, 764 and 1377 ns after the
stop (the design review's run of the loop bench, DR-35; the first run of the `ref_loss` bench
below gives the same 314 and 764 ns). The stand-in gives 316, 758 and 1376 ns. It counts edges
from 1 ps after the last reference edge, which leaves out the locked `fdiv` edge that comes with
it, so its park and loss read one edge earlier than the transistor bench's.

| Case | Figure |
|---|---|
| Hold release after reset release | 131 cycles, equal to `model.logic_sequence.hold_release_cycles()` |
| Lock from reset release, worst over every ring and N | 232 cycles (4.64 µs), ss_cold N = 16 from 38 % slow |
| ff, 1.89 V, 105 °C, N = 8 | calibration fails: band 7 reaches only 453.4 MHz (listed miss) |
| Unreachable rings (band 0 short, band 7 over) | calibration fails after 436 cycles, in band 0 and band 7 |
| Ring with a gap between bands 3 and 4 | fails after 1578 cycles, with one recalibration |
| Dead ring | fails after 75 cycles with count 0 |
| Drift, -40 to 105 °C over 100 µs and back, tt and ss, every N | lock held in 17 of 20 cases; lost and regained with one band step in 416 and 417 cycles (tt N = 16 warming, ss N = 10 warming), two steps in 846 cycles (ss N = 8 warming) |
| Reference stopped for 4 µs while locked (tt, N = 16) | lock drops 2136 ns after the last reference edge, band 1 and trim 13 stay as they were with the ring at band 1's hold level (804.7 MHz), and lock returns 168 cycles after the reference does |
| Reference stopped for 4 µs, ss_cold, N = 16 | pumps parked on `fdiv` edge 18 (819 ns, ring at 232 MHz), ring at 393 MHz once parked, loss on edge 50 (2136 ns), lock 236 cycles after the reference returns |
| Manual band 5 at tt, N = 12, written after lock and again after a lock in band 4 | calibration fails 357 cycles after the write, in band 5 with trim 9, with its status bit and `irq` |
| Manual band 4 written after the failure | lock 128 cycles after the write, band 4, trim 10 |
| Manual band 4 written while band 5 acquires with 2 cycles slipped | slip cleared by the write, lock in band 4 |
| Manual enable cleared after the failure | the search runs and keeps band 3, lock 181 cycles after the write with trim 12 |
| Power-down and wake, ss_cold ring, N = 8, 10, 12, 14, 16 | nothing the logic drives moves for 100 cycles in power-down, no kick while `pd` is high; lock 163, 169, 203, 214 and 231 cycles after the wake (3.26 to 4.62 µs) |
| Bypass then power-down, and power-down then bypass (tt, N = 16) | `ring_on` falls 2 cycles before `pd` rises, `bypass` changes only with the reference low; lock 179 cycles (3.58 µs) after the wake |

## Logic layout

The control logic (`pll_ctrl`) goes through the stock OpenROAD flow on sky130hd with `make flow`.
Our part is the configuration in `flow/` (`config.mk`, `constraint.sdc`, the repair step after the
clock tree and a per-corner slack report); the results land in `build/flow`. Synthesis reads the
SystemVerilog through the flow's slang front end. The logic is timed at the slow (ss, 100 °C,
1.60 V) and fast (ff, -40 °C, 1.95 V) Liberty corners with a 5 % derate on every delay, against the
50 MHz reference and a 100 MHz `fdiv`. Three paths cross between the two clocks, each into a
synchronizer and each bounded at 5 ns: the fdiv count, the reference-loss flag (into the register
block and into the sequence's reset synchronizer) and the detector's count of reference cycles.
The detector's park flop also reaches the `pfd_rst` output, through one OR gate.

| Figure | Value |
|---|---|
| Standard cells (with 532 taps) | 2690 |
| Cell area | 26173 µm² |
| Die | 43200 µm² |
| Utilisation | 64 % |
| Route DRC and antenna violations | 0 and 0 |
| Worst setup slack, slow and fast | 2.33 and 3.36 ns |
| Worst hold slack, slow and fast | 0.464 and 0.106 ns |

The figures come from the routed layout with the flow's own extraction, in the clean-clone
sign-off run of the Results section (463 s of flow wall time, 796 CPU s on two cores); an earlier
`signoff sim signoff/pll.toml flow --corner tt` of the same RTL gave the same six figures. With the
reference-loss park in the RTL, `signoff sim signoff/pll.toml flow` gave 2708 cells, 25828 µm² of
cell area, setup slack of 2.02 and 3.27 ns and hold slack of 0.356 and 0.097 ns (slow and fast),
with no route DRC or antenna violations. The flow's own `make lvs` is left out: KLayout stops on the platform's
CDL, which models the tie cell's outputs as resistors of value `short`.

## Changes from the original design

| Change | Why |
|---|---|
| Low-threshold NMOS switches in the delay cell | The ring's low level is vctrl, 0.7 to 1.1 V below VDD. Standard-threshold switches would need a smaller swing and leave the tail without headroom at ss. |
| Low-threshold PMOS symmetric loads | The standard pfet_01v8 has a threshold near 0.75 V at minimum length, which leaves almost no control window below a 1.1 V swing. |
| 3-bit switched-capacitor band per stage | SKY130's corners spread the ring's frequency past what one control range covers, so eight bands of MIM capacitors switched to ground cover 400 to 800 MHz at every corner with overlap. |
| Programmable N (even, 8 to 16) | A TSPC divide-by-2 feeds a loadable 3-bit down counter, so one design serves bit clocks from 400 to 800 MHz. |
| Integral-pump trim per N and band | ωn goes as sqrt(x N Ceff / C1), so a 5-bit trim of the integral pump follows 1/(N Ceff) and holds the bandwidth and damping as N and the band change. |
| Proportional pump into the bias generator's sensing replica, referenced to vctrl | The first cut drove vbp. The ring's gain from vbp is only 0.28 of its gain from vctrl at tt and reverses past about 0.1 V, so DN had to run at a fifth of UP and the loop rang. Into `prop` the advance per fC is 2 to 4.7 ps for both signs, monotonic in the pulse width, and the loop locks at every corner with equal UP and DN ratios. |
| Bias amplifier with NMOS and PMOS input pairs | At the window's fast end vctrl sits near 0.6 V at ss, and an NMOS pair alone starves whenever `prop` dips, which made DN corrections half as strong as UP. |
| DC-coupled output buffer | The ac-coupled inverters of the first cut gained or lost a ring edge on the 0.2 V common-mode step of a long UP pulse, and passed supply ripple into stage 4. The converter keeps every edge through a 0.2 V common-mode step at 0.2 V of swing at every corner. |
| Integral pump steered by identical transmission gates | An NMOS UP switch against a PMOS DN switch gave UP a window about 100 ps shorter, and 61 ps of static phase error at code 6. |
| A small fixed capacitor and a non-binary bank on every ring node | The extraction first made the fixed MIMs redundant, since the drawn wiring puts about 26 fF on every node. Hot at low supply on the fast process a band spans only 1.48:1, and the binary bank's first step of 1.40:1 left 6.7 % of overlap there. Bits weighted about 1 : 2.3 : 5.1 and a 1.15 µm fixed MIM hold 20 % of overlap at every corner and band 0 over 880 MHz cold at the slow corner. |
| Off bank plates held at 0.6 VDD | The plates floated when their switch was off, so every bench guessed them with `.nodeset`, and the ring drifted about 0.5 % in the first microsecond at ss. |
| Hold switch on low-threshold devices | The regular NMOS, with its source at the hold tap, sat at its threshold cold at the slow corner and passed about 7 µA, so vctrl took 2 µs to reach the hold level. |
| Trim table and loop gains refitted to the extraction (forced by the extraction) | Ceff per band comes from the extracted ring's tuning at tt (`model/fit_ring.py`), and the table aims at b = 0.020 instead of 0.0247 (0.0185 at N = 8), because cold at the slow corner the ring's gain lifts b by up to 2.3 times. |
| Band reach decided with the loop closed | The search counts each band with vctrl on the hold tap, where a band runs far from what it reaches over the window, so a count far from the target refused bands that lock (N = 16 at ss, 1.71 V, -40 °C, for example). The search now keeps the nearest band, and a loop that rails steps one band and acquires again. |
| Recovery without a register write, and a reference-loss detector on fdiv | A ring that drifts with temperature after calibration, or a reference that stops, left the loop unlocked until software restarted it. |
| Power-down, bypass and a duty-cycle corrector | The IP can be turned off, to 0.11 µA at tt, hands clk_out to the reference without a runt, and holds clk_out's duty cycle at 50 %, which the serializers need since they use both edges. |
| Bypass switch and clk_out driver in a leaf of their own (`pll_clksel`) | Inside `pll_outbuf` the switch's transistors cost every bench that holds the buffer, though only the benches that read clk_out need them. |
| Corrector sensing clk_out after the switch, average and trim held while the ring is off clk_out | Sensing before the switch would leave the pad's driver outside the loop, and a running integrator would reach a rail during a long bypass. |
| A manual band restarts acquisition and fails calibration when it rails (DR-33) | A band set by hand blocked every band step, so a band that could not reach hung the sequencer between acquisition and settling with no flag, and writing a band that reaches left the slip where it was. |
| A lost reference keeps band, kept band and trim (DR-34) | Its reset set band 0, the fastest, so the ring ran up to 3.5 times the set frequency until the reference returned. |
| The pumps parked from the fdiv side after 16 quiet edges (DR-35) | A held DN slows the ring every fdiv cycle, so at ss_cold the detector's 48 edges took over 3.8 µs on transistors, or never came. |
| Shorter start sequence (hold released at 131 cycles, not 178) | Kick and settling sized to the worst start, and search counts of 8 and 16 cycles, bring the lock time within 5 µs at four corners. |
| Control window from 0.7 V instead of 0.8 V below VDD | At the fast process, 1.89 V and 105 °C the slowest band's slow end sat at 453 MHz, and a band spanned only 1.46:1 at ff_hot. From 0.7 V every band spans at least 1.74:1, band 7 reaches 374.8 MHz there, and adjacent bands overlap by 43 % or more at every condition, with the same bank. |
| Bias generator, output buffer and switch drawn, with the buffer's trim stage and the switch's ring-side flops resized on their extraction | The drawn wiring slowed the ring side unevenly across corners, so the trim could not reach 50 % at ss_cold and the flops missed short low phases. |
| The model's tuning between table points on a parabola | With the window from 0.7 V the 1.71 V hold level lies far from the table's points, where a straight line read band 0 3.3 % fast at ss_cold. |
| The kept band counted on whole edges, every keepable band run by the model (DR-36) | The logic compares whole counts and gives ties to the faster band, so near a tie it keeps either of two bands, and the model's rows must hold in both. |

## Use

```
make layout        # the ring's GDS, build/layout/pll_ring.gds (Magic)
make vco-layout    # the drawn ring's sign-off, then the loop on the extracted ring at all five corners
make loop          # the whole loop on transistors at the typical corner (CORNER=ss|ff for the others)
make test          # the tests, then both sign-off runs
make flow          # the control logic through the stock OpenROAD flow, into build/flow
make sweeps        # model against N and tuning over temperature, into doc/sweeps (hours)
make datasheet SIGNOFF_BUILD=path/to/build   # doc/datasheet.md and its plots from a sign-off build
```

`make benches CORNER=ss` runs the ring, pump, divider, advance, lock detector, start-up, bypass
and powerdown benches at one corner, `make model CORNER=tt` runs the model bench and `make logic` lints the RTL
in Verilator and Yosys and runs the cocotb testbench under Icarus. Each bench is a bench of
`signoff/pll.toml` and prints its figures as `name = number`. The bypass and powerdown benches are
plain ngspice decks (`benches/bypass.sp`, `benches/powerdown.sp`) that also run by hand from a
scratch folder, for example `ngspice -b -o run.log REPO/benches/bypass.sp` and then
`python3 REPO/benches/bypass_measure.py .`, where REPO is the checkout; the others are Python scripts that write their own decks. Design failures and their fixes are
in `doc/failures.md`, and the design review's findings with the tests that cover them are in
`doc/design_review.rst`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines, and Magic,
Netgen and KLayout for the layouts. `make test` ends with four sign-off runs, two at a time.
`signoff run signoff/pll.toml` runs every bench that a row reads at five corners and on the
fixed-seed mismatch samples, with the four drawn blocks from their extraction, and holds each
figure to the specification's rows. `signoff run signoff/pll_ring.toml`, `signoff/pll_bias.toml`
and `signoff/pll_outbuf.toml` check the drawn blocks (DRC, LVS, extraction) and run the ring bench
on their extraction for their one row each, and the first also runs the layout fault (see Layout).
The corners are the locked tt (1.8 V, 27 °C), ss (1.71 V, 105 °C, passives high) and ff (1.89 V,
-40 °C, passives low), and two more at the specification's worst conditions for this ring: ss_cold
(ss, 1.71 V, -40 °C, passives low), where the ring is slowest, and ff_hot (ff, 1.71 V, 105 °C,
passives high), where the bands overlap least. The configurations use ngspice's default sparse
solver (KLU lost the operating point on the extracted blocks, see `doc/failures.md`, "Benches on
four extracted blocks"). Only a last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means
that everything that failed is on the list of open items in `signoff/pending`, which CI prints.

### Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the project, and each
must turn a passing row into a failing one at every corner. The ring's layout fault belongs to
`signoff/pll_ring.toml`, the other four to `signoff/pll.toml`. Each is aimed at a short bench: the
PFD fault at `pump_gain_at_lock`, a locked row on the pump_lock bench (the pump chain's charge
per cycle against offset within 20 ps of lock, which a dead zone flattens), and the counter fault
at `divider_fast_count`, the divider bench's count with the ring at its fastest alone, where the
crossed load bits divide wrong at every corner. The divider bench then stops after that run, so
the fault costs a third of the bench.

The pump fault moves a row of the model. It sizes the proportional pump's source and DN copy from
one device of the replica's load instead of two, so the pump delivers about half its charge and the
loop's a falls to about 0.6 of its value. The peaking at N = 8 then rises past 2 dB at every
corner. A fault on the locked `peaking_n8` row would rerun the whole model bench at five corners,
about 2,600 CPU s, so the fault aims at the project's row `peaking_n8_loop` instead. That row
holds the same 2 dB limit and reads `peaking_n8_db` from the bench `model_loop`
(`python3 benches/model.py --loop`), which makes only the model bench's runs at N = 8 (floor
probe, the middles of the bands the logic can keep at N = 8, operating point, C1 and the pump
chain with its quiet run) and prints the same figure as the whole bench. In the clean-clone run it
cost 532 CPU s over five corners, and as much again under the fault (527 s).

| Patch | The slip | Row it fails, figure with the fault (clean design) | Bench, CPU s over five corners |
|---|---|---|---|
| `pfd_no_reset_overlap.patch` | PFD without its reset delay, the reset also blanking UP and DN, so they never overlap and a dead zone of about 90 ps opens | `pump_gain_at_lock`: -0.002, -0.001, -0.012, -0.007 and 0.001 at tt, ss, ff, ss_cold and ff_hot against at least 0.5 (1.455 to 1.781) | pump_lock, 21 |
| `counter_load_bits_crossed.patch` | load1 and load2 crossed at the counter's load mux, so N = 8, 10 and 12 divide by 12, 6 and 8 | `divider_fast_count`: 3 at every corner (0) | divider, ending after its fast run, 393 |
| `prop_pump_half_current.patch` | Proportional pump's UP source and DN copy sized from one device of the replica's load instead of its two, so the pump runs at about half its current | `peaking_n8_loop`: 2.635, 2.732, 2.362, 3.713 and 2.474 dB at tt, ss, ff, ss_cold and ff_hot against at most 2 (1.232, 1.337, 1.083, 1.936 and 1.227) | model_loop, 527 |
| `logic_no_neighbour_count.patch` | Band search without its neighbour count (DR-1) | `logic_bench`: 14 tests fail (0, with 1 listed miss) | logic, no corner, about a minute of wall time |
| `layout_cut_tail_strap.patch` | Stage 3's tail cut from vbn in the ring's layout | LVS of `pll_ring` | LVS, 5 s of wall time |

The figures come from the fault runs of the clean-clone run of the Results section, on the
schematics with the extracted ring; the layout fault from `signoff run signoff/pll_ring.toml` in
the same `make test`. The datasheet, `doc/datasheet.md`, is generated by `make datasheet`
(`doc/datasheet.py`) from a sign-off build folder and `doc/sweeps/`. The committed one comes from
the run of the Results section and the sweeps of the same evening.

## Simulation time

The run of the Results section took 45.8 minutes of wall time and 20,364 CPU seconds of `.ci/run`
(user and system, every process, `make test` at its usual `-j 2` with signoff's `-j 9`) on one
machine (8 cores, AMD EPYC) that it had to itself. That is 6,864 s over the 13,500 s budget
(`ci-cpu-budget` in `signoff/pending`). The benches printed 20,235 CPU seconds, each the sum of its
ngspice runs (`cpu_s`, one core a run), and the flow its own `flow_cpu_s`. The last column holds
the clean-clone run of 23 December from 00:30 UTC on the same machine, on the extracted ring alone
with the other blocks from their schematics, which took 16,145 s of `.ci/run`.

| Bench | tt | ss | ff | ss_cold | ff_hot | At the range rows' conditions | Total | 23 December, 00:30 |
|---|---|---|---|---|---|---|---|---|
| ring (`signoff/pll.toml`) | 472 | 440 | 574 | 570 | 455 | 1152 (ff at 1.71 and 1.89 V, 105 °C: 163 and 167; ff_hot at 1.71 V: 443, its own conditions; ff_hot at 1.89 V: 160; ss at 1.71 V, -40 °C: 219) | 3664 | 2905 |
| ring, band 0 alone (`signoff/pll_ring.toml`) | 40 | 38 | 47 | 45 | 42 | | 212 | 705 (whole tuning) |
| ring tuning (`signoff/pll_bias.toml`, new) | 178 | 165 | 215 | 248 | 156 | | 962 | |
| ring duty (`signoff/pll_outbuf.toml`, new) | 314 | 300 | 379 | 397 | 286 | | 1677 | |
| bypass | 122 | 111 | 127 | 116 | 110 | | 586 | 356 |
| powerdown | 19 | 11 | 13 | 10 | 12 | | 66 | 90 |
| pump, 20 mismatch samples at tt | 542 | | | | | | 542 | 536 |
| pump_lock | 6 | 6 | 6 | 6 | 5 | | 30 | 25 |
| divider | 369 | 407 | 376 | 706 | 293 | | 2151 | 1503 |
| loop | 1121 | 981 | 1175 | 1070 | 1027 | | 5373 | 4959 |
| model | 555 | 461 | 909 | 498 | 459 | | 2882 | 2739 |
| model_loop | 169 | 88 | 116 | 93 | 87 | | 552 | 532 |
| flow (no corner) | 552 | | | | | | 552 | 655 |
| PFD fault, pump_lock bench | 4 | 4 | 5 | 5 | 4 | | 23 | 21 |
| counter fault, divider bench, ending after the fast run | 85 | 79 | 98 | 87 | 83 | | 432 | 393 |
| pump fault, model_loop bench | 164 | 82 | 114 | 88 | 82 | | 531 | 527 |
| Total | | | | | | | 20235 | 15945 |

The three configurations of the drawn blocks cost 2,851 s: the buffer's duty runs 1,677, the bias
generator's tuning 962 and the ring's band 0 212. `signoff/pll_ring.toml` now runs band 0 alone,
which saves about 490 s against the whole tuning it ran before. In `signoff/pll.toml` every bench
that holds the ring, bias generator and buffer now simulates their extraction, and they cost more
than on the extracted ring alone: the ring bench 26 %, the divider 43 % (its slow run at ss_cold,
575 s, follows band 7's slower end since the window starts at 0.7 V) and the loop 8 %. The bypass
bench printed 65 % more on the extracted switch. The largest cost left is the loop bench's 1.2 µs
transistor run, 620 to 769 s a corner.

The clean-clone run of 24 December from 01:41 UTC ran on another machine, whose benches took 1.4
to 1.7 times the CPU seconds of the table's (the ring bench 3,787 s at the five corners' own
conditions against 2,512, the loop 7,163 against 5,373), and for its first 25 minutes a model run
shared it. It took 66.6 minutes and 28,319 CPU s of `.ci/run`, and the command benches printed
27,445 s. The model bench printed 4,787 s (880, 720, 1,562, 833 and 792 at tt, ss, ff, ss_cold and
ff_hot), of which the rippled and stepped pushing runs, which now hold the switch, clk_out's load
and the divider and last 260 ns, took 1,688 s over the six N = 16 bands. On the same machine the
same runs without the output side took 86 s at ss_cold (`signoff sim` of the model bench before
the change), against 268 s at ss_cold in this run. A second clean-clone run on that machine, of the documents' commit from 02:58 UTC with the
machine to itself, took 75.6 minutes and 33,075 CPU s and gave the same figures; its model bench
printed 1,133 s at tt against 880, so CPU seconds there vary by a quarter from run to run.

The logic bench prints no CPU time and runs for about a minute. CPU seconds of one deck vary by up
to 1.8 times with the machine's load, so only the totals of two full runs on the same machine at
the same `-j` are compared.

### Savings

Each saving was measured with `signoff sim` of the bench before and after the change, both runs
side by side on one machine, at one corner.

| Change | Run | CPU s before | CPU s after | Figures |
|---|---|---|---|---|
| The ring bench ends after its tuning away from a corner's own supply or temperature | ring at ff_hot, 1.89 V, 105 °C | 320.6 | 99.9 | band_low_mhz 350.3, band_high_mhz 1585.7 and overlap_min_pct 21.39 in both |
| The same | ring at ss, 1.71 V, -40 °C | 358.4 | 131.3 | band_high_mhz 861.2 and band_low_mhz 75.9 in both |
| The ISF run makes 20 kicks instead of 36 | model at tt | 510.3 | 438.1 | random_jitter 6.951 and 6.913 ps, every other row the same |
| The loop bench's quiet chain run stops at 400 ns instead of 600 | loop at ss | 807.4 | 747.2 | locked, static phase error (20.16 ps), power and settling agreement (4.55 %) the same, overshoot agreement 14.50 and 14.60 % |
| New: `model_loop`, the model's runs at N = 8 for `peaking_n8_loop` | model_loop at the five corners | | 621.8 (97.7 to 159.5 a corner) | peaking_n8_db equal to the model bench's in the clean-clone run, at every corner |
| New: the pump fault on `model_loop` | model_loop, patched, at the five corners | | 615.3 | |
| The model benches run the middles of the bands the logic can keep, not all eight | model at tt | 524.9 | 501.3 | bandwidth_n16 3.626 and 3.624 MHz, bandwidth_n8 3.871 and 3.880 MHz, peaking_n8 1.238 and 1.232 dB, ripple jitter 5.76 and 5.82 ps, random jitter 6.913 and 6.906 ps, lock time and spur the same |
| The same | model_loop at tt | 190.7 | 158.1 | peaking_n8_db 1.238 and 1.232, equal to the model bench's in each pair |
| The same | model at ff | 878.9 | 881.3 | middle runs 49.3 and 19.6 s, the rest moved with the machine's load. Band 4 equal in both, band 3's ripple jitter 4.19 and 4.64 ps (its pushing reads 0.040 to 0.047 %/% within 0.1 mV of that swing), lock time 5.00 and 5.02 us |

### Earlier runs

The run of 22 December at 03:41 UTC took 36.7 minutes of wall time and 13348 CPU seconds, while
the sweeps shared the machine at nice 19 for its first 25 minutes. The table below compares two
runs of 21 December.

Both runs in the table were made on 21 December 2026 on the same machine, each a clean clone of
main running `.ci/run` with an empty HOME: the baseline on the three locked corners before the
benches were made cheaper, and the five-corner run before the repairs of the Results section. Figures are the
CPU seconds that each bench prints (`cpu_s`, the sum of its ngspice runs, one core a run), and the
flow's own `flow_cpu_s`. The logic bench prints no CPU time and runs for about 10 s.

| Bench | tt | ss | ff | ss_cold | ff_hot | Baseline, three corners | Five corners, before the repairs |
|---|---|---|---|---|---|---|---|
| ring (`signoff/pll.toml`) | 306 / 138 | 280 / 133 | 344 / 158 | 162 | 126 | 930 | 717 |
| ring tuning (`signoff/pll_ring.toml`) | 334 / 80 | 302 / 78 | 375 / 91 | 102 | 68 | 1010 | 419 |
| pump, 20 mismatch samples at tt (98 to 145 each before, 29 to 41 now) | 2462 / 691 | | | | | 2462 | 691 |
| pump_lock (new) | 6 | 6 | 7 | 7 | 5 | | 31 |
| divider | 1183 / 119 | 1089 / 114 | 1411 / 188 | 156 | 104 | 3682 | 680 |
| loop | 2543 / 877 | 2444 / 794 | 2873 / 986 | 900 | 817 | 7861 | 4374 |
| model | 1235 / 340 | 1161 / 313 | 1298 / 394 | 364 | 362 | 3693 | 1773 |
| flow (no corner) | 1051 / 890 | | | | | 1051 | 890 |
| PFD fault: model bench before, pump_lock now | 808 / 4 | 843 / 5 | 909 / 4 | 5 | 4 | 2560 | 23 |
| counter fault: divider bench | 821 / 125 | 907 / 121 | 1150 / 199 | 177 | 115 | 2879 | 736 |
| Total | | | | | | 26128 | 10334 |

Where a cell holds two figures, the first is the baseline's and the second the five-corner run's.
The benches then cost 0.40 of the baseline's CPU with two more corners. `.ci/run` took 27.6 minutes
of wall time and 10487 CPU seconds (user and system, every process), against 92.7 minutes and
26386 CPU seconds for the baseline, ratios of 0.30 and 0.40. Note that nice-19 bench runs of the
development work shared the machine with the baseline (for its first 13 minutes they got about
half the CPU, because the kernel's autogroups ignored nice), so its wall time is an upper bound;
the five-corner run had the machine to itself. CPU seconds of one deck also vary by up to 1.8 times
with the machine's load, so only the totals of two full runs at the same `-j` are compared.

Most of the saving comes from these changes. Both configurations solve with KLU, which ran the loop
deck 1.5 times faster with the same edges. The faults moved to short benches. The benches step at
50 points a ring cycle where the figure is a frequency, and size their runs from the ring's
measured floor at each corner. The pump bench sweeps coarsely and refines only
the curves that can hold the worst static phase error. The advance, lock detector, start-up and
bias benches feed no row, so `signoff run` leaves them out, and so does the ten-cycle whole-loop
run of DR-3 (`benches/ten_cycle.py`, 490 CPU s at tt with `signoff sim`).
