RIMEC loop on behavioural blocks, tt, fref = 1.2 GHz
.param vdd=0.7 res_scale=1 cap_scale=1 wire_cap=0.15f

* LOOP PARAMETERS
.param fref=1.2g tref={1/fref} cycles=60
.param d0=0.86n kd=-1.5n vmid=0.335     $ line delay D = d0 + kd*(vctrl - vmid)
.param icp=40u g=0.23 cf={icp*abs(kd)/g}
.param cramp=1p                         $ behavioural ramp, cancels out of the delay

.options method=trap

* DELAY STAGE
* The ramp node slews from rail to rail at (vdd/2)/(D/8), so the output crosses
* vdd/2 exactly D/8 after the input does. The side is picked by a smooth step
* that is odd about vdd/2, which keeps the start of the ramp on the crossing.
.subckt vcdl_stage in out vctrl
Bramp 0 ramp I = {cramp*vdd/2*8} / ({d0} + {kd}*(v(vctrl) - {vmid}))
+ * (0.5*(1 + tanh((v(in) - {vdd/2})/20m)) * tanh(({vdd} - v(ramp))/5m)
+  - 0.5*(1 - tanh((v(in) - {vdd/2})/20m)) * tanh(v(ramp)/5m))
Cramp ramp 0 {cramp}
Bout out 0 V = {vdd}*0.5*(1 + tanh((v(ramp) - {vdd/2})/30m))
.ends vcdl_stage

* REFERENCE
Vref src 0 pulse(0 {vdd} 100p 25p 25p {tref/2 - 25p} {tref})
Rsrc src ref {1k*res_scale}
Cref ref 0 {1f*cap_scale}

* Stage 0 is held at vmid so that t0 has the same edges as t8 without moving
* the reference when vctrl changes.
Vhold hold 0 {vmid}
X0 ref t0 hold vcdl_stage

* LINE
X1 t0 t1 vctrl vcdl_stage
X2 t1 t2 vctrl vcdl_stage
X3 t2 t3 vctrl vcdl_stage
X4 t3 t4 vctrl vcdl_stage
X5 t4 t5 vctrl vcdl_stage
X6 t5 t6 vctrl vcdl_stage
X7 t6 t7 vctrl vcdl_stage
X8 t7 t8 vctrl vcdl_stage

* PFD
* XSPICE takes no digital delay under 1 ps and defaults to 1 ns, so every delay
* is set to 1 ps, and the and gate's 27 ps makes 30 ps from the later of up and
* dn to both falling (and, or, flop reset, flop output).
Aadc [t0 t8] [ref_d fb_d] adc_mid
Aone one high
Aup one ref_d NULL clear up_d NULL flop
Adn one fb_d NULL clear dn_d NULL flop
Aboth [up_d dn_d] both and_reset
Aclear [both disarm] clear or_fast

* Arm on the first falling edge of t0, so that the first fb edge is paired
* with the next reference edge rather than the one that launched it.
Varm arm_in 0 pwl(0 0 200p 0 210p {vdd})
Aarm_adc [arm_in] [arm_req] adc_mid
Aref_n ref_d ref_n inv_fast
Aarm arm_req ref_n NULL NULL armed disarm flop

Adac [up_d dn_d] [up dn] dac_rail

.model adc_mid adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model dac_rail dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2p t_fall=2p)
.model high d_pullup(load=0)
.model flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model and_reset d_and(rise_delay=27p fall_delay=1p)
.model or_fast d_or(rise_delay=1p fall_delay=1p)
.model inv_fast d_inverter(rise_delay=1p fall_delay=1p)

* CHARGE PUMP AND FILTER
Bpump 0 vctrl I = {icp}*(v(up) - v(dn))/{vdd}
Cf vctrl 0 {cf*cap_scale}
.ic v(vctrl)={vmid}

* The PFD sees its inputs only at analog time points, so the step sets its dead
* zone (0.15 ps of frozen error at 0.2 ps, 0.03 ps at 0.1 ps).
.tran 0.1p {cycles*tref} 0 0.1p uic

.control
* wrdata prints 8 digits by default, which repeats times around breakpoints
set numdgt=15
set wr_singlescale
set wr_vecnames
run
wrdata loop_behavioural.txt v(t0) v(t8) v(vctrl)
.endc

.end
