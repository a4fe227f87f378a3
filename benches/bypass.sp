* bypass bench: the switch pll_clksel handing clk_out between a stand-in ring clock and the reference
* by hand, from a scratch folder: ngspice -b -o run.log .../benches/bypass.sp, then
* python3 .../benches/bypass_measure.py .
.lib "$PDK_ROOT/sky130A/libs.tech/ngspice/sky130.lib.spice" tt
.include "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
.include "../circuits/pll_clksel.spice"
.include "../circuits/pll_wires.spice"
.include "bypass_stimulus.sp"
.param vdd=1.8

* supplies, the sources' buffers on their own
vdd vdd 0 {vdd}
vddb vddb vdd 0

* source clocks
* The clkbuf_4 on the ring side stands in for the output buffer's ring gate (1 um NMOS, two
* 4 um PMOS in series), the nearest of the kit's clock buffers.
xring_buffer ring_source 0 0 vddb vddb clk_ring sky130_fd_sc_hd__clkbuf_4
xreference reference_source 0 0 vddb vddb ref_pfd sky130_fd_sc_hd__clkbuf_4
xwires ref_pfd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 pll_wires

* logic outputs
xbypass bypass_source 0 0 vddb vddb bypass sky130_fd_sc_hd__buf_2
xring_on ring_on_source 0 0 vddb vddb ring_on sky130_fd_sc_hd__buf_2
xpd pd_source 0 0 vddb vddb pd sky130_fd_sc_hd__buf_2
xring_stop ring_stop_source 0 0 vddb vddb ring_stop sky130_fd_sc_hd__buf_2

xsel clk_ring ref_pfd pd bypass ring_on ring_stop track clk_out vdd 0 pll_clksel

* loads
* track drives the corrector's hold switches and their inverter in the output buffer, 3.68 um of
* gate; a kit inv_2 (1.3 and 2 um) stands in for them.
cload clk_out 0 100f
xtrack_load track 0 0 vddb vddb track_unused sky130_fd_sc_hd__inv_2

* At ff true gmin stepping ended on a point with every net near half the supply, the buffered
* inputs too, and a nodeset did not keep it off that point with the drawn switch. The inputs are
* held at the levels their sources give at t = 0 while the operating point is found, and only
* the switch's own outputs are hinted.
.ic v(clk_ring)=0 v(ref_pfd)=0 v(bypass)=0 v(ring_on)={vdd} v(pd)=0 v(ring_stop)=0
.nodeset v(clk_out)=0 v(track)=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option noinit bypass=1

* At ngspice's default trtol of 7 and 50 to 100 ps steps, clk_out's pulse widths moved by up to
* 15 ps. With trtol = 2 they stay within 3.3 ps of a run in 5 ps steps, at 0.7 of the points of
* a 20 ps cap, and the long step lets the stretches with the ring stopped go quickly.
option trtol=2
save v(clk_out) v(clk_ring) v(ref_pfd) v(bypass) v(ring_on) v(pd) v(ring_stop) v(track)
tran 200p $&stop 0 200p
wrdata bypass.txt v(clk_out) v(clk_ring) v(ref_pfd) v(bypass) v(ring_on) v(pd) v(ring_stop) v(track)
rusage time
.endc
.end
