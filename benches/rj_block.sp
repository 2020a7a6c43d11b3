* random jitter block: bias, reference buffer, line, combiner and output buffer, Vctrl held
.param vdd=0.7 res_scale=1 cap_scale=1 wire_cap=0.15f
.param fref=1.2g tref={1/fref} tedge=25p tfirst=50p
.param bit2=0 bit1=1 bit0=1            $ band 3
.param vhold=0.335
.options method=trap klu

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vctrl vctrl 0 {vhold}
Xbias vctrl vbn vbp vmid en vdd 0 replica_bias

* BAND
Vband2 band2 0 {vdd*bit2}
Vband1 band1 0 {vdd*bit1}
Vband0 band0 0 {vdd*bit0}

* REFERENCE
* A clean clock from outside the IP, through the source impedance of its driver.
Vref refsrc 0 pulse(0 {vdd} {tfirst} {tedge} {tedge} {tref/2-tedge} {tref})
Rref refsrc ref 1k
Xrefbuf ref inp inn vdd 0 refbuf

* LINE
Xline inp inn vbn vbp band2 band1 band0 t0 t1 t2 t3 t4 t5 t6 t7 t8 s0 vdd 0 vcdl
Cs0 s0 0 {6f*cap_scale}                $ sampler clock and reference monitor

* OUTPUT PATH
Xcomb t0 t1 t2 t3 t4 t5 t6 t7 out win vdd 0 combiner
Xbuf out clk_out vdd 0 out_buffer
Cclk clk_out 0 20f                     $ the link's clock input
Xwin 0 vdd win winload INVx1_ASAP7_75t_R
Cwin winload 0 {wire_cap}

* TAP LOADS
* A kit inverter stands in for each sampler data pin. A tap input takes the place of the
* combiner input that t8 lacks and of the sampler pin on t0, as in the core.
Xdummy0 t0 dummy0 vdd 0 tap
Xsmp1 0 vdd t1 smp1 INVx1_ASAP7_75t_R
Xsmp2 0 vdd t2 smp2 INVx1_ASAP7_75t_R
Xsmp3 0 vdd t3 smp3 INVx1_ASAP7_75t_R
Xsmp4 0 vdd t4 smp4 INVx1_ASAP7_75t_R
Xsmp5 0 vdd t5 smp5 INVx1_ASAP7_75t_R
Xsmp6 0 vdd t6 smp6 INVx1_ASAP7_75t_R
Xsmp7 0 vdd t7 smp7 INVx1_ASAP7_75t_R
Xsmp8 0 vdd t8 smp8 INVx1_ASAP7_75t_R
Xdummy8 t8 dummy8 vdd 0 tap
* An inverter output with next to no capacitance stalls ff transients at a 5 ps step.
Csmp1 smp1 0 {wire_cap}
Csmp2 smp2 0 {wire_cap}
Csmp3 smp3 0 {wire_cap}
Csmp4 smp4 0 {wire_cap}
Csmp5 smp5 0 {wire_cap}
Csmp6 smp6 0 {wire_cap}
Csmp7 smp7 0 {wire_cap}
Csmp8 smp8 0 {wire_cap}

* PFD
* Armed from the start. Its up/dn overlap is the time for which the pump's noise reaches Vctrl.
* The kick run leaves it out, since its flip-flops keep the block from an operating point at ff.
Xpfd t0 t8 vdd up dn vdd 0 pfd
Xupload 0 vdd up upload INVx1_ASAP7_75t_R
Xdnload 0 vdd dn dnload INVx1_ASAP7_75t_R
Cupload upload 0 {wire_cap}
Cdnload dnload 0 {wire_cap}

* CLEAN CYCLES
* The first edges meet a line at rest; by the sixth reference edge the line runs settled.
.save v(inp) v(t0) v(t2) v(t4) v(t6) v(t8) v(out) v(clk_out) v(up) v(dn)
.tran 4p 7n 0 4p
.meas tran d trig v(t0) val={vdd/2} rise=5 targ v(t8) val={vdd/2} rise=5
.end
