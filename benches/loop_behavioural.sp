* loop_behavioural: the loop closed on ideal blocks, for the loop design and the loop bench's measurements
* The VCO keeps its phase as the excess over N*fref, so ngspice's relative tolerance acts on
* a few cycles and not on the thousand cycles of the whole run.

.param vdd=1.8 fref=50e6 ndiv=16 fout={ndiv*fref}
.param kv=1.9e9 c1=40p sw0=0.9 step=2n
* ideal loop for wn = fref/40 and damping 1: icp = wn^2*N*C1/kv, rz = 2*zeta/(wn*C1)
.param wn={2*3.14159265*fref/40} icp={wn*wn*ndiv*c1/kv} rz={2/(wn*c1)}

vdd vdd 0 {vdd}

* reference, leading the divided clock by the step
vref ref 0 pulse(0 {vdd} {1/fref-step} 50p 50p {0.5/fref-50p} {1/fref})

* PFD, held in reset until just before the first reference edge
vrst rst 0 pwl(0 {vdd} {0.5/fref} {vdd} {0.5/fref+50p} 0)
abridge [ref fdiv vdd rst] [ref_d fb_d one rst_d] adc_pfd
.model adc_pfd adc_bridge(in_low=0.9 in_high=0.9 rise_delay=1p fall_delay=1p)
aup one ref_d null reset up_d up_n dff_pfd
adn one fb_d null reset dn_d dn_n dff_pfd
.model dff_pfd d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p)
* reset delay sets the shortest pump pulse
areset [up_d dn_d] both and_reset
.model and_reset d_and(rise_delay=200p fall_delay=50p)
aclear [both rst_d] reset or_reset
.model or_reset d_or(rise_delay=1p fall_delay=1p)
aout [up_d dn_d] [up dn] dac_pfd
.model dac_pfd dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)

* integral pump into C1: UP sinks from vctrl
bint vctrl 0 i={icp}*(v(up)-v(dn))/{vdd}
c1 vctrl vdd {c1}

* VCO: excess phase in cycles, proportional path as the zero
bvco 0 excess i={kv}*(v(vdd)-v(vctrl)-{sw0} + {rz}*{icp}*(v(up)-v(dn))/{vdd})
cexcess excess 0 1

* output and divider
bout clk_out 0 v={vdd/2}*(1+tanh(20*sin(2*3.14159265*({fout}*time+v(excess)))))
bdiv fdiv 0 v={vdd/2}*(1+tanh(20*sin(2*3.14159265*({fref}*time+v(excess)/{ndiv}))))

.ic v(vctrl)={vdd-sw0} v(excess)=0
.tran 5p 1.2u 0 20p

.control
run
wrdata loop_behavioural.txt v(ref) v(fdiv) v(clk_out) v(vctrl)
.endc
.end
