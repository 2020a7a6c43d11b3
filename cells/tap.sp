.subckt tap in out vdd vss
* first inverter sized so every phase sees one fixed gate load
Nn1 mid in vss vss nmos_rvt l=20n nfin=2
Np1 mid in vdd vdd pmos_rvt l=20n nfin=2
* second stage restores a sharp edge for the flip-flop and combiner pins
Nn2 out mid vss vss nmos_rvt l=20n nfin=3
Np2 out mid vdd vdd pmos_rvt l=20n nfin=3
Cw1 mid vss {wire_cap}
Cw2 out vss {wire_cap}
.ends tap
