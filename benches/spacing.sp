* phase spacing of the line with Vctrl held for D = T, 3.2 GHz
.param vdd=0.7 res_scale=1 cap_scale=1 wire_cap=0.15f
.param fref=0.8g tref={1/fref} tedge=25p tfirst=50p
.param bit2=0 bit1=1 bit0=1            $ band 3
.param vhold=0.364                     $ D = T at ss on the nominal running line
.options method=trap klu

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vctrl vctrl 0 {vhold}
Xbias vctrl vbn vbp vmid en vdd 0 replica_bias

* BAND
* The band search takes the fastest band whose D at Vmid on the running line is T or more.
Vband2 band2 0 {vdd*bit2}
Vband1 band1 0 {vdd*bit1}
Vband0 band0 0 {vdd*bit0}

* REFERENCE
Vref refsrc 0 pulse(0 {vdd} {tfirst} {tedge} {tedge} {tref/2-tedge} {tref})
Rref refsrc ref 1k
Xrefbuf ref inp inn vdd 0 refbuf

* LINE
Xline inp inn vbn vbp band2 band1 band0 t0 t1 t2 t3 t4 t5 t6 t7 t8 s0 vdd 0 vcdl
Cs0 s0 0 {6f*cap_scale}                $ as the second taps' load

* TAP LOADS
* Two kit inverters stand in for the combiner, sampler and PFD pins on each main tap.
Xload0a 0 vdd t0 load0a INVx1_ASAP7_75t_R
Xload0b 0 vdd t0 load0b INVx1_ASAP7_75t_R
Xload1a 0 vdd t1 load1a INVx1_ASAP7_75t_R
Xload1b 0 vdd t1 load1b INVx1_ASAP7_75t_R
Xload2a 0 vdd t2 load2a INVx1_ASAP7_75t_R
Xload2b 0 vdd t2 load2b INVx1_ASAP7_75t_R
Xload3a 0 vdd t3 load3a INVx1_ASAP7_75t_R
Xload3b 0 vdd t3 load3b INVx1_ASAP7_75t_R
Xload4a 0 vdd t4 load4a INVx1_ASAP7_75t_R
Xload4b 0 vdd t4 load4b INVx1_ASAP7_75t_R
Xload5a 0 vdd t5 load5a INVx1_ASAP7_75t_R
Xload5b 0 vdd t5 load5b INVx1_ASAP7_75t_R
Xload6a 0 vdd t6 load6a INVx1_ASAP7_75t_R
Xload6b 0 vdd t6 load6b INVx1_ASAP7_75t_R
Xload7a 0 vdd t7 load7a INVx1_ASAP7_75t_R
Xload7b 0 vdd t7 load7b INVx1_ASAP7_75t_R
Xload8a 0 vdd t8 load8a INVx1_ASAP7_75t_R
Xload8b 0 vdd t8 load8b INVx1_ASAP7_75t_R
* An inverter output with next to no capacitance stalls ff transients at a 5 ps step.
Cload0a load0a 0 {wire_cap}
Cload0b load0b 0 {wire_cap}
Cload1a load1a 0 {wire_cap}
Cload1b load1b 0 {wire_cap}
Cload2a load2a 0 {wire_cap}
Cload2b load2b 0 {wire_cap}
Cload3a load3a 0 {wire_cap}
Cload3b load3b 0 {wire_cap}
Cload4a load4a 0 {wire_cap}
Cload4b load4b 0 {wire_cap}
Cload5a load5a 0 {wire_cap}
Cload5b load5b 0 {wire_cap}
Cload6a load6a 0 {wire_cap}
Cload6b load6b 0 {wire_cap}
Cload7a load7a 0 {wire_cap}
Cload7b load7b 0 {wire_cap}
Cload8a load8a 0 {wire_cap}
Cload8b load8b 0 {wire_cap}

* FOURTH EDGE
* The first edge meets a line at rest and runs about 5 % slow, and the edges after it take
* two more periods to settle.
.save v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8)
.tran 7p 6n 0 7p
