.subckt refbuf ref inp inn vdd vss

* INPUT
Nn1 a ref vss vss nmos_rvt l=20n nfin=2
Np1 a ref vdd vdd pmos_rvt l=20n nfin=3

* COMPLEMENT PATH
Nn2 b a vss vss nmos_rvt l=20n nfin=1
Np2 b a vdd vdd pmos_rvt l=20n nfin=2
Nn3n inn b vss vss nmos_rvt l=20n nfin=2
Np3n inn b vdd vdd pmos_rvt l=20n nfin=3

* TRUE PATH
* An always-on pass gate stands in for the second inverter of the complement path.
Nng a vdd c vss nmos_rvt l=20n nfin=1
Npg a vss c vdd pmos_rvt l=20n nfin=1
Nn3p inp c vss vss nmos_rvt l=20n nfin=2
Np3p inp c vdd vdd pmos_rvt l=20n nfin=3

* OUTPUT ALIGNMENT
Nnkp inp inn vss vss nmos_rvt l=20n nfin=1
Npkp inp inn vdd vdd pmos_rvt l=20n nfin=1
Nnkn inn inp vss vss nmos_rvt l=20n nfin=1
Npkn inn inp vdd vdd pmos_rvt l=20n nfin=1

* WIRE LOAD
Cwa a vss {wire_cap}
Cwb b vss {wire_cap}
Cwc c vss {wire_cap}
Cwp inp vss {wire_cap}
Cwn inn vss {wire_cap}

.ends refbuf
