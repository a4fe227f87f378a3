# Output buffer and bypass switch layout

The output buffer (`pll_outbuf`) and the bypass switch (`pll_clksel`) are drawn by two Magic
scripts, `layout/pll_outbuf.tcl` and `layout/pll_clksel.tcl`, which `make layout` runs after the
ring's. Each writes its GDS to `build/layout/`. `signoff/pll_outbuf.toml` checks both cells against
their schematics (DRC in Magic and in the kit's KLayout deck, LVS, extraction with capacitance
only) and runs the ring bench's duty runs (`benches/ring.py --duty`) on the extraction of the
ring, the bias generator, the buffer and the switch.

![Output buffer layout](pll_outbuf_layout.png)

![Bypass switch layout](pll_clksel_layout.png)

## How the cells are drawn

Both scripts use the same plan. Every transistor comes from the kit's generator with the
schematic's size, and the devices stand in columns of two rows: NMOS below with their gates up,
PMOS above, flipped, with their gates down. Each terminal drops on metal 1 to a metal-2 track in
the channel on its side, so NMOS drains and sources meet in the channel below their row, all
gates in the channel between the rows and PMOS drains and sources in the channel above. A net
that appears in more than one channel is joined by one metal-3 column. Nets whose spans never
overlap share a track, which keeps the channels and columns short. vss and vdd terminals drop
straight onto p+ and n+ tap strips, the n-wells are tied inside the cell, and a p+ guard ring to
vss runs round each block. Every port is labelled on its own metal-2 track, vdd on the n+ strip
and vss on the guard ring.

The buffer has two pairs of rows. The lower pair holds the converters and the clock chains, the
upper one the corrector's OTA, sense switch, hold switches and divider switch. Above them a
channel collects the resistors' lower ends. The corrector's three resistors stand on it at the
left and the bias resistor further right, and the three MIMs sit on top, so that their bottom
plates reach the guard ring. A spine of four metal-3 columns at
the left edge carries vdd, `reference`, `trim` and `pdb` between the pairs.

## Matching

The two converters are mirror images about the buffer's centre line: b's columns stand at the
reflected places of a's, with drain and source swapped, and each net of a shares a track with its
mirror image in b. The four input devices sit next to the centre line, so op reaches xinpa and
xinnb, and on reaches xinna and xinpb, by routes that are each other's mirror image, one track
apart. In the extraction op carries 2.5 fF and on 2.4 fF of wiring (run `signoff run
signoff/pll_outbuf.toml --only drc,lvs,pex --out build/check`), so the ring's two outputs are
loaded alike. Each 16 µm tail is drawn as eight 2 µm fingers, which LVS merges, so that the rows
stay low.

In the corrector the OTA pair (xotaminus and xotaplus) stands either side of its tail, mirrored,
with its two loads above them. The 11 µm average and half-supply MIMs are mirror images about the
trim MIM's axis, and each top plate leaves outward on metal 4 and comes down beside the trim MIM,
so their leads are equal. The 32 µm trim MIM sits directly above the corrector, and its lead runs
straight down, to the right of the corrector's rows, to the trim stage's gates in the lower pair. The sense switch (xsensen 2 µm, xsensep 5 µm) stands at
the corrector's right end, and the average resistor stands 1.2 µm from the switch's sense_gated
column.

clk_ring, clk_div and ring_trimmed stay in the lower pair of rows, and no track or column of the
clock chain reaches the corrector's channels. The only clock net in the upper pair is `sense`,
which is clk_out by design. In the switch the clk_out driver sits in the middle of the row, with
xoutp drawn as six 2 µm fingers and xoutn as four 1 µm fingers, and clk_out leaves on its own
track in each channel.

## Ring side and trim range

The drawn wiring slows every node of the ring side, and it does so unevenly across corners. Taken
from the schematic sizes, the extraction put the 50 % point of clk_out near trim = 0.5 V at
ss_cold, below the preset range, and the trim stage could not lift ring_trimmed at ss with trim =
1.0 V. Four devices of the buffer were resized on the extraction:

| Device | Was (W/L, µm) | Now (W/L, µm) | Effect |
|---|---|---|---|
| xtrimfloorp | 0.42/0.3 | 1.26/0.3 | ring_trimmed keeps rising when the trim source is starved |
| xtrimfloorn | 0.42/0.3 | 0.42/0.45 | less fall at low trims, where the sink is off at ss_cold |
| xringgatep, xringgatepb | 2.5/0.15 | 4/0.15 | raises the duty at clk_out by 5 to 10 % |

Before the converters' resize (see Sign-off), at 800 MHz the 50 % point lay between trim =
0.63 V (ss_cold) and 0.92 V (ff_hot) in the preset deck, so the bench's presets moved to 0.5 and
1.1 V; ss_cold sat 0.2 to 0.3 V below the other corners, because there both starved devices run
near threshold. After the resize the corrector settles between 0.84 V (ss_cold, 800 MHz) and
1.04 V (ss, 400 MHz) in the sign-off run below.

The switch's ring-side flops must run over every duty the ring side can show before the corrector
has settled. At ss the trim range from 0.3 to 1.5 V spans clk_ring duties from 36 to 71 %, and the
low phase can be as short as 0.36 ns. The charge stack of ring_hold (xringchargep,
xringchargeclockp) is 3.36 µm, drawn as two fingers, and xringenablebn is 1.26 µm, so the enable
is acquired and held within one such low phase. The enable's clocked pull-up (xringenablebp,
xringenablebpb) stays at minimum size, because it races ring_hold's rise at every fall of clk_ring.

The release has a pull-up of its own. xringreleasep and xringreleaseclockp (1.26 µm each) raise
ring_enableb while clk_ring is low, but only after ring_syncb has risen, through the inverter
xringsyncinvn/xringsyncinvp (net ring_sync). ring_syncb falls in the high phase before an
acquisition, so this pull-up is already off when ring_hold rises and never races it. It charges
the 15.0 fF of ring_enableb within one low phase at ss, so the ring's last pulse before a hand-over
to the reference is whole.

## Converter drive

The divider counts the ring at its fastest, 1.76 GHz at ff_hot and 2.14 GHz at ff, through the
converters and the first inverters. With the sizes taken from the schematic the drawn outputs
did not swing far enough there, and no `fdiv` edge came at any corner (`doc/failures.md`,
"Benches on four extracted blocks"). The reference, the tails, the first inverters and the
integrator's tail were resized, and the reference resistor moved between the bias columns 23
and 24, clear of the half MIM's lead:

| Device | Was | Now | Effect |
|---|---|---|---|
| xref | l = 7 µm, about 45 kΩ | l = 3.5 µm | about twice the reference current |
| xtaila, xtailb | 8/0.5 µm, four fingers | 16/0.5 µm, eight fingers | eight times the reference, and out of triode at ff_hot |
| xmnia/xmpia, xmnib/xmpib | 0.5/1 µm | 1/2 µm | the first inverters swing rail to rail at 1.76 GHz against the drawn next stage and the cross pair |
| xotatail | 1/0.5 µm | 0.5/0.5 µm | keeps the corrector's integrator near its old current |

## Sizes the generator does not draw

The kit's MIM generator takes sides up to 30 µm in its dialog, and the trim capacitor is 32 µm
square. The script calls the generator's draw procedure directly with w = l = 32, which gives a
layout that passes DRC and LVS as drawn. If the generator's limit has to hold, we propose four
16 µm units in parallel (four instances in the schematic). Their area is the same, but the
perimeter term adds about 1.2 % (24 fF) to the 2 pF. The wide transistors are drawn as equal
fingers in parallel (the tails, xhalfoff, and the switch's driver and selection PMOS), with the
schematic's total width.

## Figures

Figures are from the extraction of `signoff run signoff/pll_outbuf.toml --only drc,lvs,pex --out build/check`
on the committed scripts.

| Figure | pll_outbuf | pll_clksel |
|---|---|---|
| Size (µm) | 64.7 x 116.4 | 71.6 x 22.0 |
| Area (`area_um2`) | 7530.2 | 1572.1 |
| Extracted wiring, whole cell (`wiring_fF`) | 510.0 fF | 264.3 fF |
| DRC (Magic and KLayout), LVS | clean | clean |

| Net | Extracted wiring (fF) |
|---|---|
| op / on | 2.5 / 2.4 |
| amplifiera / amplifierb | 7.5 / 11.6 |
| squarea / squareb | 9.6 / 9.5 |
| ring_skew / ring_trimmed | 6.0 / 6.9 |
| clk_ring (buffer / switch) | 4.5 / 7.0 |
| clk_div | 4.7 |
| selected / outa / clk_out (switch) | 11.5 / 10.4 / 10.2 |
| ring_hold / ring_enableb (switch) | 12.0 / 15.0 |
| ring_syncb / ring_sync (switch) | 10.3 / 3.7 |
| average / half | 30.4 / 36.6 |
| trim | 113.2 |

## Sign-off

`signoff run signoff/pll_outbuf.toml` checks all four cells from their layouts and runs the ring
bench's duty runs on the extraction of the ring, the bias generator, the buffer and the switch.
The table gives the figures of that run on the committed scripts, after the converters' tails
and first inverters were resized (23 December 2026, SIGNOFF PASS), and the CPU time is the sum of
each corner's runs (`cpu_runs.csv`). DRC, LVS and extraction are clean on all four cells, and
`extracted_duty_cycle_error` holds at every corner (0.44 % at most, at ss_cold).

| Corner | Duty at 400 / 800 MHz (%) | Trim at 400 / 800 MHz (V) | duty_cycle_error_pct | Exit runts | CPU (s) |
|---|---|---|---|---|---|
| tt | 49.97 / 50.24 | 0.9698 / 0.9659 | 0.24 | 0 | 321.7 |
| ss | 49.60 / 49.89 | 1.0433 / 1.0117 | 0.40 | 0 | 301.3 |
| ff | 50.21 / 50.36 | 0.8882 / 0.9171 | 0.36 | 0 | 377.9 |
| ss_cold | 49.78 / 50.44 | 0.9654 / 0.8390 | 0.44 | 0 | 380.1 |
| ff_hot | 50.06 / 49.92 | 0.9940 / 0.9807 | 0.08 | 0 | 315.9 |

The exit runs are printed but judged by no row of this configuration. Before the resize the exit
at ss and ss_cold started from a preset short of the 50 % point and counted 14 and 5 runts (see
`doc/failures.md`, "Output buffer layout"). After it no corner counted a runt in this run; which
part of the resize did that was not separated by a run of its own.
