# gatewayfabricpll

gatewayfabricpll is a self-biased, adaptive-bandwidth charge-pump PLL for SKY130 at 1.8 V ±5 %
and -40 to 105 °C. It multiplies a 50 MHz reference by an even N from 8 to 16 and gives the
400 to 800 MHz bit clock of the LVDS serializers. It follows Maneatis's self-biased loop: there is
no filter resistor, a proportional pump injects its current into the bias generator's second
replica instead, and every current in the loop is a fixed ratio of the ring's tail current. The
natural frequency and damping therefore follow the reference and not the process.

```
 ref ─► clkbuf ─► PFD ──UP/DN──► integral pump (5-bit trim) ──► vctrl ══ C1 ══ VDD
                   ▲     │      └► proportional pump ──────────► vbp (bias generator replica 2)
                   │     └► lock detector (pulse width) ─► phase_error
                   │                                   vctrl ─► bias generator ─► vbn, vbp
                   │                                                  │  kick, hold
 fdiv ◄─ down counter (N/2) ◄─ TSPC ÷2 ◄── clk_div ◄─ output buffer ◄─ 4-stage ring (band[2:0])
                                               clk_out (100 fF) ◄──┘
 control logic (ref domain): start-up, band search, trim per (N, band), lock detect, registers
```

The analog blocks are hand-written SPICE subcircuits in `circuits/`, one leaf cell a file, and
`circuits/pll_top.spice` wires them together with the estimated wire loads of
`circuits/pll_wires.spice`. The control window (VDD - vctrl, 0.8 to 1.1 V) is set once in
`circuits/pll_params.spice`. The lock detector cell, the SystemVerilog logic, the phase-domain
model and the ring's layout are not built yet, and `signoff/pending` lists them with every row they
hold open.

| Cell | What it is |
|---|---|
| `pll_ring` | Four symmetric-load cells (lvt NMOS switches 4/0.15, lvt PMOS loads 4/0.35, tail 20/1), each output with a fixed MIM and a 1-2-4 bank of MIM units switched to ground. op/on are stage 4's outputs. |
| `pll_bias` | Replica bias generator: lvt NMOS amplifier and half replica set vbn, a second half replica with a diode load gives vbp. `kick` pulls vbn up, `hold` ties vctrl to a poly divider tap. |
| `pll_cp_int` | Integral pump of 1-2-4-8-16 replica slices (x of about 0.005 a unit). Both current sources are always on and steered between vctrl and a dummy node that a follower holds at vctrl. |
| `pll_cp_prop` | Proportional pump into vbp, UP at p = 1 and DN at p = 0.2 of the ring tail. |
| `pll_pfd` | Tristate PFD of two TSPC latches with a NOR reset and two delay inverters. |
| `pll_outbuf` | Each ring output is ac-coupled into an inverter biased at its trip point, then a weak cross-coupled pair and two inverter chains to clk_out (100 fF) and clk_div. |
| `pll_div2`, `pll_counter` | TSPC divide-by-2 and a 3-bit loadable down counter of TSPC flops. fdiv comes from a flip-flop. |
| `pll_lf` | C1 of 40 pF, 22 MIM capacitors between vctrl and VDD. |

## Results

Every figure below comes from the schematic with estimated wire loads, in one `signoff run
signoff/pll.toml` on a clean clone (the run that `make test` makes), at the corners of the locked
limits: tt (1.8 V, 27 °C), ss (1.71 V, 105 °C, high passives) and ff (1.89 V, -40 °C, low passives).

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Slowest band at the window's slow end (`ring.band_low_mhz`) | at most 400 MHz | 190.6 | 148.2 | 266.5 |
| Fastest band at the window's fast end (`ring.band_high_mhz`) | at least 800 MHz (1070 at ss until drawn) | 1782.2 | 1336.0 | 2440.2 |
| Least overlap of adjacent bands (`ring.overlap_min_pct`) | at least 10 % | 26.73 | 16.59 | 33.38 |
| Static supply pushing (`ring.pushing_pct_per_pct`) | at most 0.2 %/% | 0.0574 | 0.0672 | 0.0711 |
| Divider miscounts, ring at its fastest and slowest (`divider.miscounts`) | 0 | 0 | 0 | 0 |
| Static phase error of the pumps, worst of 20 mismatch samples (`pump.static_phase_error_ps`) | at most 100 ps | 99.83 (sample 11) | | |
| Loop locked from a 2 ns step at N = 16 (`loop.locked`) | 1 | 0 | 0 | 0 |
| Mean t_fb - t_ref over the last 25 cycles (`loop.static_phase_error_ps`) | at most 100 ps | 464 | 88 | 274 |
| Output frequency error over the same cycles | within 500 ppm | -2781 ppm | -849 ppm | -6 ppm |
| Supply power, clk_out into 100 fF (`loop.power_mw`) | at most 14 mW at tt | 3.84 | 4.37 | 6.03 |

The pump's figure is the worse of trim code 31 and code 6 (the lowest the trim table selects at any
corner), at the window's ends and middle, and its margin is small. The ring bench also prints the
dynamic pushing at 10 MHz, which is 0.28 %/% at ss, over the 0.2 %/% that the ripple-jitter budget
assumes. The loop is the open item of this first cut: the section on the closed loop below says
why it has not yet settled within 1.2 µs.

![Ring tuning per band at tt](doc/ring_tuning_tt.png)

![Lock transient at tt](doc/lock_transient_tt.png)

Both plots were made from that run by `doc/plot_tuning.py` and `doc/plot_lock.py`.

## The closed loop

Every block is on transistors in `benches/loop.py`. The bench scans the bands at mid-window with
short ring runs, takes the band whose middle is nearest 800 MHz, finds the vctrl that gives
800 MHz in it, and takes the trim code from `model/trim_table.py`. A free run with the PFD held in
reset shows where the divider's edges fall, and the loop run then places the reference 2 ns ahead
of one of them, releases the PFD and runs 1.2 µs.

At tt the loop pulls in but has not settled by the end of the run. Two faults of this first cut
hold it back, and `doc/failures.md` has the runs that found them:

- The ring is not monotonic in vbp. Its gain from vbp with vbn held is only 0.3 to 0.5 of its gain
  from vctrl, so the proportional pump needs the whole tail current for damping near 1, but a DN
  pulse that lifts vbp by more than about 0.1 V turns the loads' bias devices off and speeds the
  ring up. The proportional pump therefore runs at p = 1 for UP and p = 0.2 for DN, and the loop
  rings on the DN side.
- A long UP pulse moves the ring's common mode by about 0.2 V while its swing falls to about
  0.45 V. The ac-coupled output buffer then gains or loses a ring edge, so the first fdiv edge
  comes late and the step grows from 2 to 3.7 ns.

The fixes are a load whose bias device stays on over the proportional pump's whole range, and a
converter in the output buffer that rejects common mode.

## Changes from the original design

| Change | Why |
|---|---|
| Low-threshold NMOS switches in the delay cell | The ring's low level is vctrl, which sits 0.8 to 1.1 V below VDD. Standard-threshold switches would need a smaller swing and leave the tail without headroom at the slow corner. |
| Low-threshold PMOS symmetric loads | The standard pfet_01v8 has a threshold near 0.75 V at minimum length, which leaves almost no control window below a 1.1 V swing. |
| 3-bit switched-capacitor band per stage | SKY130's corners spread the ring's frequency past what one control range covers, so eight bands of MIM capacitors switched to ground cover 400 to 800 MHz at every corner with overlap. |
| Programmable N (even, 8 to 16) | A TSPC divide-by-2 feeds a loadable 3-bit down counter, so one design serves bit clocks from 400 to 800 MHz. |
| Proportional pump weaker for DN than for UP (p = 1 and 0.2) | The ring's gain from vbp is only 0.3 to 0.5 of its gain from vctrl, so UP needs the full tail current for damping near 1. The ring is not monotonic in vbp above its operating point, so a strong DN pulse would speed it up. |
| Integral-pump trim per N and band | The natural frequency goes as sqrt(x N Ceff / C1), so a 5-bit trim of the integral pump follows 1/(N Ceff) and holds the bandwidth and damping as N and the band change. |

## Use

```
make loop          # the whole loop on transistors at the typical corner (CORNER=ss|ff for the others)
make test          # the measurement tests, then signoff run signoff/pll.toml
```

`make benches CORNER=ss` runs the ring, pump and divider benches at one corner. Each bench is a
command bench of `signoff/pll.toml` and prints its figures as `name = number`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines. `make test`
ends with `signoff run signoff/pll.toml`, which runs every bench at the typical, slow and fast
corners and on the fixed-seed mismatch samples, and holds each figure to the specification's rows.
Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that
failed is on the list of open items in `signoff/pending`.

## Simulation time

The whole deck at ss was timed over 100 ns before the loop was closed: 84 CPU s on one core with a
20 ps maximum step, which puts the 1.2 µs loop run near 17 minutes, inside the 30 minutes that
allow it to run whole at each corner. Every bench prints its own `cpu_s`; from the run above:

| Bench | tt | ss | ff |
|---|---|---|---|
| ring | 196 s | 165 s | 175 s |
| pump, each mismatch sample at tt | 142 to 162 s | | |
| divider | 324 s | 316 s | 459 s |
| loop (band scan, free run and 1.2 µs loop) | 1072 s | 1026 s | 1163 s |

`signoff run` took 30 minutes of wall time on 8 cores, 29 of them in the benches.
