* output path from the reference to clk_out with Vctrl held, and supply ripple
.param vdd=0.7 res_scale=1 cap_scale=1 wire_cap=0.15f
.param fref=1.2g tref={1/fref} tedge=25p tfirst=50p duty=0.5
.param bit2=0 bit1=0 bit0=1            $ band 1
.param vhold=0.343                     $ D = T at 1.2 GHz and ss on the running line
.param ripple=0 fripple=100meg         $ peak to peak at each rail that carries it
.param on_line=1 on_tap=1 on_ref=1 on_comb=1 on_buf=1
.param rreg=0.5 rgen=4.5 cdec=20p      $ regulator and ripple source resistances, rail decoupling
.options method=trap klu

* SUPPLY RAILS
* Every block has a rail of its own, fed from the regulator through rreg and held by
* cdec. A ripple source reaches the rail through rgen and a coupling capacitor, so the
* rail carries rreg/(rreg+rgen) of the source's swing, and on_* picks the rails. The
* rail's pole lies near 18 GHz. A rail with no capacitor of its own, behind 0.1 Ohm,
* stalled the transient at every step at ff.
Vdd vdd 0 {vdd}
Rreg_line vdd vdd_line {rreg}
Vgen_line gen_line 0 sin(0 {on_line*ripple/2*(rreg+rgen)/rreg} {fripple})
Cgen_line gen_line genc_line 100n
Rgen_line genc_line vdd_line {rgen}
Cdec_line vdd_line 0 {cdec}
Rreg_tap vdd vdd_tap {rreg}
Vgen_tap gen_tap 0 sin(0 {on_tap*ripple/2*(rreg+rgen)/rreg} {fripple})
Cgen_tap gen_tap genc_tap 100n
Rgen_tap genc_tap vdd_tap {rgen}
Cdec_tap vdd_tap 0 {cdec}
Rreg_ref vdd vdd_ref {rreg}
Vgen_ref gen_ref 0 sin(0 {on_ref*ripple/2*(rreg+rgen)/rreg} {fripple})
Cgen_ref gen_ref genc_ref 100n
Rgen_ref genc_ref vdd_ref {rgen}
Cdec_ref vdd_ref 0 {cdec}
Rreg_comb vdd vdd_comb {rreg}
Vgen_comb gen_comb 0 sin(0 {on_comb*ripple/2*(rreg+rgen)/rreg} {fripple})
Cgen_comb gen_comb genc_comb 100n
Rgen_comb genc_comb vdd_comb {rgen}
Cdec_comb vdd_comb 0 {cdec}
Rreg_buf vdd vdd_buf {rreg}
Vgen_buf gen_buf 0 sin(0 {on_buf*ripple/2*(rreg+rgen)/rreg} {fripple})
Cgen_buf gen_buf genc_buf 100n
Rgen_buf genc_buf vdd_buf {rgen}
Cdec_buf vdd_buf 0 {cdec}

* CONTROL AND BAND
* Vctrl is held where D from t0 to t8 equals one reference period, as the PFD sees it.
Vctrl vctrl 0 {vhold}
Vband2 band2 0 {vdd*bit2}
Vband1 band1 0 {vdd*bit1}
Vband0 band0 0 {vdd*bit0}

* REFERENCE
Vref refsrc 0 pulse(0 {vdd} {tfirst} {tedge} {tedge} {duty*tref-tedge} {tref})
Rref refsrc ref 1k
Xrefbuf ref inp inn vdd_ref 0 refbuf

* BIAS AND LINE
* vcdl_rails is core/vcdl.sp with its taps on vdd_tap; the bench writes it from that file.
Xbias vctrl vbn vbp vmid vdd_line vdd_line 0 replica_bias
Xline inp inn vbn vbp band2 band1 band0 t0 t1 t2 t3 t4 t5 t6 t7 t8 s0 vdd_line 0 vdd_tap vcdl_rails
Cs0 s0 0 {6f*cap_scale}                $ sampler clock and ref_monitor, as the second taps' load

* TAP LOADS
* The pins that rimec_core hangs on the main taps besides the combiner: the PFD on t0
* and t8, a sampler D pin on t1 to t8, and the core's stand-in taps on t0 and t8. A kit
* inverter stands in for each flip-flop pin.
Xpfd0 0 vdd_tap t0 pfd0 INVx1_ASAP7_75t_R
Xpfd8 0 vdd_tap t8 pfd8 INVx1_ASAP7_75t_R
Xsmp1 0 vdd_tap t1 smp1 INVx1_ASAP7_75t_R
Xsmp2 0 vdd_tap t2 smp2 INVx1_ASAP7_75t_R
Xsmp3 0 vdd_tap t3 smp3 INVx1_ASAP7_75t_R
Xsmp4 0 vdd_tap t4 smp4 INVx1_ASAP7_75t_R
Xsmp5 0 vdd_tap t5 smp5 INVx1_ASAP7_75t_R
Xsmp6 0 vdd_tap t6 smp6 INVx1_ASAP7_75t_R
Xsmp7 0 vdd_tap t7 smp7 INVx1_ASAP7_75t_R
Xsmp8 0 vdd_tap t8 smp8 INVx1_ASAP7_75t_R
Xdummy0 t0 nc0 vdd_tap 0 tap
Xdummy8 t8 nc8 vdd_tap 0 tap
* An inverter output with next to no capacitance stalls ff transients at a 5 ps step.
Cpfd0 pfd0 0 {wire_cap}
Cpfd8 pfd8 0 {wire_cap}
Csmp1 smp1 0 {wire_cap}
Csmp2 smp2 0 {wire_cap}
Csmp3 smp3 0 {wire_cap}
Csmp4 smp4 0 {wire_cap}
Csmp5 smp5 0 {wire_cap}
Csmp6 smp6 0 {wire_cap}
Csmp7 smp7 0 {wire_cap}
Csmp8 smp8 0 {wire_cap}

* OUTPUT PATH
Xcomb t0 t1 t2 t3 t4 t5 t6 t7 out win vdd_comb 0 combiner
Xwin 0 vdd_comb win winpin INVx1_ASAP7_75t_R   $ the pump's calibration gate
Cwin winpin 0 {wire_cap}
Xbuf out clk_out vdd_buf 0 out_buffer
Cload clk_out 0 20f                    $ the link's clock input

.save v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(out) v(clk_out)
.tran 4p 8n 0 4p
.end
