* powerdown: the analog macro's supply current in power-down, reference running, clk_out loaded
.include ../circuits/pll_params.spice
.include ../circuits/pll_wires.spice
.param period=20n start={4*period} stop={8*period}

* supplies
* The leaves are wired as in pll_top, each on its own ammeter from vdd, so the shares add up to the
* macro's current exactly. The ties and the reference buffer have supplies of their own.
vsupply vdd 0 {vdd}
vddb vddb 0 {vdd}
vddref vddref 0 {vdd}
vpfd vdd vdd_pfd 0
vcp_int vdd vdd_cp_int 0
vcp_prop vdd vdd_cp_prop 0
vlf vdd vdd_lf 0
vlockdet vdd vdd_lockdet 0
vbias vdd vdd_bias 0
vring vdd vdd_ring 0
voutbuf vdd vdd_outbuf 0
vclksel vdd vdd_clksel 0
vdiv2 vdd vdd_div2 0
vcounter vdd vdd_counter 0

* reference, 50 MHz through a clock buffer
vref ref_source 0 pulse(0 {vdd} 5n 100p 100p {period/2-100p} {period})
xrefbuf ref_source 0 0 vddref vddref ref_pfd sky130_fd_sc_hd__clkbuf_4

* the logic's outputs in power-down
xtie_pd 0 0 vddb vddb pd pd_unused sky130_fd_sc_hd__conb_1
xtie_rst 0 0 vddb vddb rst rst_unused sky130_fd_sc_hd__conb_1
xtie_ring_stop 0 0 vddb vddb ring_stop ring_stop_unused sky130_fd_sc_hd__conb_1
xtie_band0 0 0 vddb vddb band0 band0_unused sky130_fd_sc_hd__conb_1
xtie_band1 0 0 vddb vddb band1 band1_unused sky130_fd_sc_hd__conb_1
xtie_band2 0 0 vddb vddb band2 band2_unused sky130_fd_sc_hd__conb_1
xtie_hold 0 0 vddb vddb hold_unused hold sky130_fd_sc_hd__conb_1
xtie_kick 0 0 vddb vddb kick_unused kick sky130_fd_sc_hd__conb_1
xtie_clear 0 0 vddb vddb clear_unused clear sky130_fd_sc_hd__conb_1
xtie_bypass 0 0 vddb vddb bypass_unused bypass sky130_fd_sc_hd__conb_1
xtie_ring_on 0 0 vddb vddb ring_on_unused ring_on sky130_fd_sc_hd__conb_1

* trim 31 and N = 16, as the logic leaves them
xtie_trim0 0 0 vddb vddb trim0 trim0_unused sky130_fd_sc_hd__conb_1
xtie_trim1 0 0 vddb vddb trim1 trim1_unused sky130_fd_sc_hd__conb_1
xtie_trim2 0 0 vddb vddb trim2 trim2_unused sky130_fd_sc_hd__conb_1
xtie_trim3 0 0 vddb vddb trim3 trim3_unused sky130_fd_sc_hd__conb_1
xtie_trim4 0 0 vddb vddb trim4 trim4_unused sky130_fd_sc_hd__conb_1
xtie_load0 0 0 vddb vddb load0 load0_unused sky130_fd_sc_hd__conb_1
xtie_load1 0 0 vddb vddb load1 load1_unused sky130_fd_sc_hd__conb_1
xtie_load2 0 0 vddb vddb load2 load2_unused sky130_fd_sc_hd__conb_1

* phase detector and pumps
xpfd ref_pfd fdiv rst up upb dn dnb vdd_pfd 0 pll_pfd
xcpint up upb dn dnb trim0 trim1 trim2 trim3 trim4 vctrl vbn vdd_cp_int 0 pll_cp_int
xcpprop up upb dn dnb prop vctrl vbn vdd_cp_prop 0 pll_cp_prop
xlf vctrl vdd_lf pll_lf
xlockdet up dn clear phase_error vdd_lockdet 0 pll_lockdet

* bias and oscillator
xbias vctrl kick hold pd prop vbn vbp vdd_bias 0 pll_bias
xring band0 band1 band2 vbn vbp op on vdd_ring 0 pll_ring
xbuf op on pd clk_out track clk_ring clk_div vdd_outbuf 0 pll_outbuf
xsel clk_ring ref_pfd pd bypass ring_on ring_stop track clk_out vdd_clksel 0 pll_clksel

* feedback divider
xdiv2 clk_div div_clk div_clkb vdd_div2 0 pll_div2
xcount div_clk load0 load1 load2 fdiv vdd_counter 0 pll_counter

xwires ref_pfd fdiv up upb dn dnb vctrl vbn vbp prop op on clk_div div_clk 0 pll_wires

* loads
cload clk_out 0 100f
xsample ref_pfd phase_error vddb 0 0 vddb vddb phase_error_sampled sky130_fd_sc_hd__dfrtn_1

* dividers stopped
* They stop with their clock low and keep the last count on their storage nodes. An operating point
* alone puts the counter's latches mid-rail at the cold corners, where gmin outweighs the leakage,
* and reads tens of uA of crossbar current, so both start from a held count of 7.
.ic v(xdiv2.state)={vdd} v(xcount.bit0)={vdd} v(xcount.bit1)={vdd} v(xcount.bit2)={vdd} v(xcount.tc)=0

* The run starts from the power-down operating point, so C1 is already discharged. The first
* reference edges upset the dividers' floating nodes, so the average skips four whole cycles.
.tran 10p {stop} 0 200p

.meas tran supply_amps avg i(vsupply) from={start} to={stop}
.meas tran pfd_amps avg i(vpfd) from={start} to={stop}
.meas tran cp_int_amps avg i(vcp_int) from={start} to={stop}
.meas tran cp_prop_amps avg i(vcp_prop) from={start} to={stop}
.meas tran lf_amps avg i(vlf) from={start} to={stop}
.meas tran lockdet_amps avg i(vlockdet) from={start} to={stop}
.meas tran bias_amps avg i(vbias) from={start} to={stop}
.meas tran ring_amps avg i(vring) from={start} to={stop}
.meas tran outbuf_amps avg i(voutbuf) from={start} to={stop}
.meas tran clksel_amps avg i(vclksel) from={start} to={stop}
.meas tran div2_amps avg i(vdiv2) from={start} to={stop}
.meas tran counter_amps avg i(vcounter) from={start} to={stop}
.meas tran vctrl_from_vdd_mv avg par('1e3*(v(vdd)-v(vctrl))') from={start} to={stop}
.meas tran vbn_mv avg par('1e3*v(vbn)') from={start} to={stop}
.meas tran vbp_from_vdd_mv avg par('1e3*(v(vdd)-v(vbp))') from={start} to={stop}
.meas tran clk_out_max_v max v(clk_out) from={start} to={stop}
.meas tran clk_ring_max_v max v(clk_ring) from={start} to={stop}
.meas tran clk_div_max_v max v(clk_div) from={start} to={stop}

* in uA, each block's share drawn from vdd
.meas tran supply_ua param='-1e6*supply_amps'
.meas tran pfd_ua param='1e6*pfd_amps'
.meas tran cp_int_ua param='1e6*cp_int_amps'
.meas tran cp_prop_ua param='1e6*cp_prop_amps'
.meas tran lf_ua param='1e6*lf_amps'
.meas tran lockdet_ua param='1e6*lockdet_amps'
.meas tran bias_ua param='1e6*bias_amps'
.meas tran ring_ua param='1e6*ring_amps'
.meas tran outbuf_ua param='1e6*outbuf_amps'
.meas tran clksel_ua param='1e6*clksel_amps'
.meas tran div2_ua param='1e6*div2_amps'
.meas tran counter_ua param='1e6*counter_amps'
.meas tran without_outbuf_ua param='supply_ua-outbuf_ua-clksel_ua'
.end
