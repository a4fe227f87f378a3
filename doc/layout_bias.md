## Bias generator layout

`layout/pll_bias.tcl` is a Magic script that places the kit's device generators with the
schematic's sizes, wires them with hand-placed rectangles and writes `build/layout/pll_bias.gds`
(`make layout`). `signoff/pll_bias.toml` checks it against `circuits/pll_bias.spice` (DRC in the
kit's KLayout deck and Magic's full rules, LVS, extraction with capacitance only) and runs the ring
bench's tuning on the extracted bias generator with the extracted ring.

![Bias generator layout](pll_bias_layout.png)

The two replicas stand at the left, and each is the left half of a ring stage as
`layout/pll_ring.tcl` draws it, at the same offsets from its centre line. The 20/1 tail has its
four 5 µm fingers, its gate contacts below and its vbn contacts 3.4 µm either side. The switch is
the ring's two 2/0.15 fingers 1.75 µm either side of the centre, with their sources inward, and the
diode and load (4/0.35) sit 3.2 and 1.6 µm left of the centre. Nothing is rotated, so the current
runs through the same diffusion in the same direction as in a ring stage, and the replica's tail and
loads see the wiring of a ring stage. The ring's second pair of switch fingers is left out, because
a replica has no off side. The switch gates go to vdd, the first replica's load gate to vctrl and
the second's to its own output, vbp.

The rest of the block stands in two rows, NMOS below with their gate contacts on top and PMOS above
with theirs below. Source and drain strips run straight down (NMOS) or up (PMOS) to metal-2 tracks,
gates run to tracks in the channel between the rows, and one metal-3 line for each net joins its
tracks across the channels. The script stops if an NMOS and a PMOS gate riser of different nets
would meet in that channel. Each input pair (xinp/xinn and xpinp/xpinn) is four two-finger cells
in the order A B B A, with A on prop and B on vctrl and the common source on one track. A single
finger of the same size stands at each end as a dummy, tied to vss (NMOS) or vdd (PMOS), and LVS
drops the dummies as shorted devices. The NMOS pair's mirror (xmirror/xout) is four single fingers
in the order M O O M, and the PMOS pair's mirror (xpmirror/xpout) is two equal devices side by
side. prop and vctrl run on neighbouring tracks with a vss track below them and vbp above. The
block carries no clock, and a p+ guard ring tied to vss runs round it.

The hold string is 36 units of res_high_po_1p41 in two rows of 18, joined end to end on metal 1,
from div0 at the first unit's top to vss at the last unit. The tap is one number at the top of the
script (`set tap 19`, node divN of the schematic). The script finds that node's joint and brings it
down on metal 3 to its track, so when the tap moves in `circuits/pll_bias.spice` only that number
changes. Taps 17 and 22 were drawn this way without a DRC error, and LVS then reported only the
moved tap. The power-down devices, the kick follower behind its enable and the C1 pull-up (two PMOS
in series, their midpoint parked by an NMOS) are drawn as in the schematic.

Every device keeps the schematic's W and L, and the generators drew every size. Wide single
devices are split into equal fingers in parallel, which LVS merges: the replica switches (4/0.15)
into two 2/0.15 fingers as in the ring, the NMOS pass gates (8/0.15) into two 4/0.15 fingers, and
the mirrors and pairs into 4 µm fingers. The schematic's junction areas are unchanged, and the
extracted netlist carries the drawn ones.

| Port | Layer | Place |
|---|---|---|
| vss | metal 1 | guard ring |
| vdd | metal 1 | rail over the PMOS row, joined at the left edge to the replicas' rail |
| vbn | metal 2 | strap along the bottom edge, under the replica tails |
| prop, vctrl, vbp | metal 2 | tracks of the gate channel, from the replicas to the amplifier |
| kick, hold, pd | metal 2 | tracks of the gate channel |

| Figure | Value |
|---|---|
| Size | 69.5 x 55.9 µm, `pll_bias.area_um2` = 3887.3 |
| Extracted wiring, whole cell (`pll_bias.wiring_fF`) | 372.8 fF |
| Extracted wiring on prop, vctrl, vbn and vbp | 19.8, 36.2, 37.1 and 15.3 fF |

The replica error and the band edges below compare the extracted bias generator (`signoff run
signoff/pll_bias.toml`) with its schematic (`signoff sim signoff/pll_ring.toml ring` at each
corner). Both runs simulate the extracted ring and the output buffer's schematic. The extraction
moves the replica error by at most 0.08 mV and the band edges by at most 1.2 MHz at the slow end
and 2.1 MHz at the fast end.

| Corner | Replica error, schematic (mV) | Replica error, extracted (mV) | Band low, schematic / extracted (MHz) | Band high, schematic / extracted (MHz) |
|---|---|---|---|---|
| tt | 2.73 | 2.73 | 230.6 / 230.7 | 1280.0 / 1280.3 |
| ss | 3.64 | 3.72 | 181.8 / 182.3 | 1008.3 / 1008.9 |
| ff | 3.39 | 3.42 | 320.8 / 319.6 | 1679.3 / 1677.2 |
| ss_cold | 1.66 | 1.68 | 99.7 / 100.6 | 917.2 / 919.2 |
| ff_hot | 17.06 | 17.13 | 349.8 / 349.4 | 1558.9 / 1558.8 |

`extracted_replica_error` (at most 20 mV) is met on the extraction at every corner, but the run
ends SIGNOFF OPEN because signoff holds the row open while the output buffer, which the ring bench
also simulates, has no layout.
