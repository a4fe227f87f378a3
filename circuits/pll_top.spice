* pll_top: the blocks of the PLL wired together
.subckt pll_top ref_pfd rst kick hold pd bypass ring_on ring_stop band0 band1 band2 trim0 trim1 trim2 trim3 trim4 load0 load1 load2
+ clear phase_error clk_out fdiv vctrl vdd vss

* phase detector and pumps
xpfd ref_pfd fdiv rst up upb dn dnb vdd vss pll_pfd
xcpint up upb dn dnb trim0 trim1 trim2 trim3 trim4 vctrl vbn vdd vss pll_cp_int
xcpprop up upb dn dnb prop vctrl vbn vdd vss pll_cp_prop
xlf vctrl vdd pll_lf
xlockdet up dn clear phase_error vdd vss pll_lockdet

* bias and oscillator
xbias vctrl kick hold pd prop vbn vbp vdd vss pll_bias
xring band0 band1 band2 vbn vbp op on vdd vss pll_ring
xbuf op on pd clk_out track clk_ring clk_div vdd vss pll_outbuf
xsel clk_ring ref_pfd pd bypass ring_on ring_stop track clk_out vdd vss pll_clksel

* feedback divider, /2 then /(N/2)
xdiv2 clk_div div_clk div_clkb vdd vss pll_div2
xcount div_clk load0 load1 load2 fdiv vdd vss pll_counter

xwires ref_pfd fdiv up upb dn dnb vctrl vbn vbp prop op on clk_div div_clk vss pll_wires
.ends
