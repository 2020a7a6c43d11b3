.subckt out_buffer in clk_out vdd vss
* Four stages at a fanout of 2 to 4 into 20 fF. The first two are N-heavy,
* which keeps the rise and fall delays within 0.5 ps of each other at every
* corner when driven by the combiner's own edges.
N1n a in vss vss nmos_rvt l=20n nfin=5
N1p a in vdd vdd pmos_rvt l=20n nfin=4
N2n b a vss vss nmos_rvt l=20n nfin=14
N2p b a vdd vdd pmos_rvt l=20n nfin=10
N3n c b vss vss nmos_rvt l=20n nfin=24
N3p c b vdd vdd pmos_rvt l=20n nfin=24
N4n clk_out c vss vss nmos_rvt l=20n nfin=60
N4p clk_out c vdd vdd pmos_rvt l=20n nfin=60

* WIRE LOADS
Cwa a vss {wire_cap}
Cwb b vss {wire_cap}
Cwc c vss {wire_cap}
Cwo clk_out vss {wire_cap}
.ends out_buffer
