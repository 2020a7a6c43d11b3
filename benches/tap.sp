tap delay
.param vdd=0.7 wire_cap=0.15f cap_scale=1 res_scale=1
Vdd vdd 0 {vdd}
Vin src 0 pulse(0 {vdd} 100p 30p 30p 400p 833p)
Rs src in 1k
X1 in out vdd 0 tap
Cl out 0 2f
.tran 1p 3n
.meas tran tpd trig v(in) val={vdd/2} rise=2 targ v(out) val={vdd/2} rise=2
.end
