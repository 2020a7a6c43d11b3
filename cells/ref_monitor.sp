.subckt ref_monitor t0 rst_n ref_lost vdd vss

* EDGE DETECTOR
Nin_n t0b t0 vss vss nmos_rvt l=20n nfin=1
Nin_p t0b t0 vdd vdd pmos_rvt l=20n nfin=1

* pulse width chain, stacked devices for a long channel
Nd1_n1 d1 t0 d1n vss nmos_rvt l=20n nfin=1
Nd1_n2 d1n t0 vss vss nmos_rvt l=20n nfin=1
Nd1_p1 d1 t0 d1p vdd pmos_rvt l=20n nfin=1
Nd1_p2 d1p t0 vdd vdd pmos_rvt l=20n nfin=1
Nd2_n1 d2 d1 d2n vss nmos_rvt l=20n nfin=1
Nd2_n2 d2n d1 vss vss nmos_rvt l=20n nfin=1
Nd2_p1 d2 d1 d2p vdd pmos_rvt l=20n nfin=1
Nd2_p2 d2p d1 vdd vdd pmos_rvt l=20n nfin=1
Nd3_n1 d3 d2 d3n vss nmos_rvt l=20n nfin=1
Nd3_n2 d3n d2 vss vss nmos_rvt l=20n nfin=1
Nd3_p1 d3 d2 d3p vdd pmos_rvt l=20n nfin=1
Nd3_p2 d3p d2 vdd vdd pmos_rvt l=20n nfin=1
Nd4_n1 d4 d3 d4n vss nmos_rvt l=20n nfin=1
Nd4_n2 d4n d3 vss vss nmos_rvt l=20n nfin=1
Nd4_p1 d4 d3 d4p vdd pmos_rvt l=20n nfin=1
Nd4_p2 d4p d3 vdd vdd pmos_rvt l=20n nfin=1
Nd5_n1 d5 d4 d5n vss nmos_rvt l=20n nfin=1
Nd5_n2 d5n d4 vss vss nmos_rvt l=20n nfin=1
Nd5_p1 d5 d4 d5p vdd pmos_rvt l=20n nfin=1
Nd5_p2 d5p d4 vdd vdd pmos_rvt l=20n nfin=1
Nd6_n1 d6 d5 d6n vss nmos_rvt l=20n nfin=1
Nd6_n2 d6n d5 vss vss nmos_rvt l=20n nfin=1
Nd6_p1 d6 d5 d6p vdd pmos_rvt l=20n nfin=1
Nd6_p2 d6p d5 vdd vdd pmos_rvt l=20n nfin=1

* pulse is high from the rising edge of t0 until d6 follows
Npulse_na pulse t0b vss vss nmos_rvt l=20n nfin=2
Npulse_nb pulse d6 vss vss nmos_rvt l=20n nfin=2
Npulse_pa pulse_mid t0b vdd vdd pmos_rvt l=20n nfin=3
Npulse_pb pulse d6 pulse_mid vdd pmos_rvt l=20n nfin=3

* TIMER BIAS
Rbias bias vss {600k*res_scale}
Nbias bias bias vdd vdd pmos_rvt l=20n nfin=1
Ncharge ramp bias vdd vdd pmos_rvt l=20n nfin=1
* about 4 ns to the trip at tt, 2.3 to 7 ns over corners
Cramp ramp vss {8f*cap_scale}

* RAMP DISCHARGE
* Nclear empties a full ramp within one pulse, so the first returning edge clears ref_lost.
Nclear ramp pulse vss vss nmos_rvt l=20n nfin=4
Nhold ramp rst vss vss nmos_rvt l=20n nfin=2
Nrst_n rst rst_n vss vss nmos_rvt l=20n nfin=1
Nrst_p rst rst_n vdd vdd pmos_rvt l=20n nfin=1

* THRESHOLD
Nsense_n sense ramp vss vss nmos_rvt l=20n nfin=1
Nsense_p sense ramp vdd vdd pmos_rvt l=20n nfin=1
* weak pull-up closes the loop around the slow ramp, so the trip is a clean edge
Nlatch_p1 ramp sense latch_mid vdd pmos_rvt l=20n nfin=1
Nlatch_p2 latch_mid sense vdd vdd pmos_rvt l=20n nfin=1
Ntrip_n trip sense vss vss nmos_rvt l=20n nfin=1
Ntrip_p trip sense vdd vdd pmos_rvt l=20n nfin=1

* OUTPUT
Ngate_na lost_b trip gate_mid vss nmos_rvt l=20n nfin=2
Ngate_nb gate_mid rst_n vss vss nmos_rvt l=20n nfin=2
Ngate_pa lost_b trip vdd vdd pmos_rvt l=20n nfin=1
Ngate_pb lost_b rst_n vdd vdd pmos_rvt l=20n nfin=1
Nout_n ref_lost lost_b vss vss nmos_rvt l=20n nfin=2
Nout_p ref_lost lost_b vdd vdd pmos_rvt l=20n nfin=2

* WIRE LOADS
Cw_t0b t0b vss {wire_cap}
Cw_d1 d1 vss {wire_cap}
Cw_d2 d2 vss {wire_cap}
Cw_d3 d3 vss {wire_cap}
Cw_d4 d4 vss {wire_cap}
Cw_d1n d1n vss {wire_cap}
Cw_d1p d1p vss {wire_cap}
Cw_d2n d2n vss {wire_cap}
Cw_d2p d2p vss {wire_cap}
Cw_d3n d3n vss {wire_cap}
Cw_d3p d3p vss {wire_cap}
Cw_d4n d4n vss {wire_cap}
Cw_d4p d4p vss {wire_cap}
Cw_d5 d5 vss {wire_cap}
Cw_d6 d6 vss {wire_cap}
Cw_d5n d5n vss {wire_cap}
Cw_d5p d5p vss {wire_cap}
Cw_d6n d6n vss {wire_cap}
Cw_d6p d6p vss {wire_cap}
Cw_pulse pulse vss {wire_cap}
Cw_pulse_mid pulse_mid vss {wire_cap}
Cw_bias bias vss {wire_cap}
Cw_ramp ramp vss {wire_cap}
Cw_rst rst vss {wire_cap}
Cw_sense sense vss {wire_cap}
Cw_latch_mid latch_mid vss {wire_cap}
Cw_trip trip vss {wire_cap}
Cw_gate_mid gate_mid vss {wire_cap}
Cw_lost_b lost_b vss {wire_cap}
Cw_ref_lost ref_lost vss {wire_cap}
.ends ref_monitor
