* first stages of the line, edges of the second reference cycle
.param vdd=0.7 res_scale=1 cap_scale=1 wire_cap=0.15f
.options method=trap klu

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vctrl vctrl 0 0.33
Xbias vctrl vbn vbp vmid en vdd 0 replica_bias

* BAND 3
Vband2 band2 0 0
Vband1 band1 0 {vdd}
Vband0 band0 0 {vdd}

* REFERENCE
Vref refsrc 0 pulse(0 {vdd} 50p 25p 25p 475p 1n)
Rref refsrc ref 1k
Xrefbuf ref inp inn vdd 0 refbuf

* STAGES
Xd0 inp inn p0 n0 vbn vbp band2 band1 band0 vdd 0 delay_cell
Xd1 p0 n0 p1 n1 vbn vbp band2 band1 band0 vdd 0 delay_cell
Xd2 p1 n1 p2 n2 vbn vbp band2 band1 band0 vdd 0 delay_cell
Xd3 p2 n2 p3 n3 vbn vbp band2 band1 band0 vdd 0 delay_cell

* TAPS
* two on each rail, as in the line
Xt0 p0 t0 vdd 0 tap
Xs0 p0 s0 vdd 0 tap
Xc0a n0 c0a vdd 0 tap
Xc0b n0 c0b vdd 0 tap
Xt1 p1 t1 vdd 0 tap
Xs1 p1 s1 vdd 0 tap
Xc1a n1 c1a vdd 0 tap
Xc1b n1 c1b vdd 0 tap
Xt2 p2 t2 vdd 0 tap
Xs2 p2 s2 vdd 0 tap
Xc2a n2 c2a vdd 0 tap
Xc2b n2 c2b vdd 0 tap
Xt3 p3 t3 vdd 0 tap
Xs3 p3 s3 vdd 0 tap
Xc3a n3 c3a vdd 0 tap
Xc3b n3 c3b vdd 0 tap

.save v(vdd) v(t0) v(t1) v(t2) v(t3)
.control
tran 2p 2.4n 0 2p
let half = v(vdd)[0]/2
meas tran edge_t0 when v(t0)=$&half rise=2
meas tran edge_t1 when v(t1)=$&half rise=2
meas tran edge_t2 when v(t2)=$&half rise=2
meas tran edge_t3 when v(t3)=$&half rise=2
meas tran fall_t3 when v(t3)=$&half fall=2
let edge_t0_ps = edge_t0*1e12
let edge_t1_ps = edge_t1*1e12
let edge_t2_ps = edge_t2*1e12
let edge_t3_ps = edge_t3*1e12
let fall_t3_ps = fall_t3*1e12
echo edge_t0_ps = $&edge_t0_ps
echo edge_t1_ps = $&edge_t1_ps
echo edge_t2_ps = $&edge_t2_ps
echo edge_t3_ps = $&edge_t3_ps
echo fall_t3_ps = $&fall_t3_ps
rusage time
.endc
.end
