* pll_wires: estimated wiring capacitance between the blocks not yet drawn
* The bias lines, the ring's outputs and the output buffer's clocks carry none: the drawn bias
* generator, ring, output buffer and switch bring their own wiring in their extraction.
.subckt pll_wires ref_pfd fdiv up upb dn dnb vctrl vbn vbp prop op on clk_div div_clk vss

* PFD inputs, a short run from the clock buffer and the counter
cw_ref ref_pfd vss 8f
cw_fdiv fdiv vss 10f

* pump controls, PFD to both pumps
cw_up up vss 10f
cw_upb upb vss 10f
cw_dn dn vss 10f
cw_dnb dnb vss 10f

* divider's clock input
cw_div_clk div_clk vss 4f
.ends
