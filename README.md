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
`circuits/pll_wires.spice`. The control window (VDD - vctrl) is set once in
`circuits/pll_params.spice`. The lock detector cell, the SystemVerilog logic, the phase-domain
model and the ring's layout are not built yet; `signoff/pending` lists them with every row they
hold open.

## Results

RESULTS_TABLE

## Changes from the original design

| Change | Why |
|---|---|
| Low-threshold NMOS switches in the delay cell | The ring's low level is vctrl, which sits 0.8 to 1.1 V below VDD. Standard-threshold switches would need a smaller swing and leave the tail without headroom at the slow corner. |
| Low-threshold PMOS symmetric loads | The standard pfet_01v8 has a threshold near 0.75 V at minimum length, which leaves almost no control window below a 1.1 V swing. |
| 3-bit switched-capacitor band per stage | SKY130's corners spread the ring's frequency past what one control range covers, so eight bands of MIM capacitors switched to ground cover 400 to 800 MHz at every corner with overlap. |
| Programmable N (even, 8 to 16) | A TSPC divide-by-2 feeds a loadable 3-bit down counter, so one design serves bit clocks from 400 to 800 MHz. |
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

CPU_TABLE
