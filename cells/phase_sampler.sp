.subckt phase_sampler t0 t1 t2 t3 t4 t5 t6 t7 t8 up dn smp8 smp7 smp6 smp5 smp4 smp3 smp2 smp1 upl dnl vdd vss

* TAP PATTERN
Xp1 vss vdd t0 t1 pq1 DFFHQNx1_ASAP7_75t_R
Xp2 vss vdd t0 t2 pq2 DFFHQNx1_ASAP7_75t_R
Xp3 vss vdd t0 t3 pq3 DFFHQNx1_ASAP7_75t_R
Xp4 vss vdd t0 t4 pq4 DFFHQNx1_ASAP7_75t_R
Xp5 vss vdd t0 t5 pq5 DFFHQNx1_ASAP7_75t_R
Xp6 vss vdd t0 t6 pq6 DFFHQNx1_ASAP7_75t_R
Xp7 vss vdd t0 t7 pq7 DFFHQNx1_ASAP7_75t_R
Xp8 vss vdd t0 t8 pq8 DFFHQNx1_ASAP7_75t_R

* PATTERN OUTPUTS
Ns1n smp1 pq1 vss vss nmos_rvt l=20n nfin=1
Ns1p smp1 pq1 vdd vdd pmos_rvt l=20n nfin=1
Ns2n smp2 pq2 vss vss nmos_rvt l=20n nfin=1
Ns2p smp2 pq2 vdd vdd pmos_rvt l=20n nfin=1
Ns3n smp3 pq3 vss vss nmos_rvt l=20n nfin=1
Ns3p smp3 pq3 vdd vdd pmos_rvt l=20n nfin=1
Ns4n smp4 pq4 vss vss nmos_rvt l=20n nfin=1
Ns4p smp4 pq4 vdd vdd pmos_rvt l=20n nfin=1
Ns5n smp5 pq5 vss vss nmos_rvt l=20n nfin=1
Ns5p smp5 pq5 vdd vdd pmos_rvt l=20n nfin=1
Ns6n smp6 pq6 vss vss nmos_rvt l=20n nfin=1
Ns6p smp6 pq6 vdd vdd pmos_rvt l=20n nfin=1
Ns7n smp7 pq7 vss vss nmos_rvt l=20n nfin=1
Ns7p smp7 pq7 vdd vdd pmos_rvt l=20n nfin=1
Ns8n smp8 pq8 vss vss nmos_rvt l=20n nfin=1
Ns8p smp8 pq8 vdd vdd pmos_rvt l=20n nfin=1

* LOCK WINDOW
* Each PFD output is sampled on the other one's rising edge, delayed by 20 ps
* at tt. Less the flop set-up, that leaves a window of about +-11 ps around the
* point where up and dn rise together, whatever the PFD's reset delay. QN of a
* sampling flop is high when the other edge came late (t8 late gives upl).

* UP EDGE DELAY
Nu1n ua up vss vss nmos_rvt l=20n nfin=1 $ with the next stage, sets the window width
Nu1p ua up vdd vdd pmos_rvt l=20n nfin=1
Nu2n uk ua vss vss nmos_rvt l=20n nfin=2 $ sharp clock edge for the sampling flop
Nu2p uk ua vdd vdd pmos_rvt l=20n nfin=2
Nu3 vss ua vss vss nmos_rvt l=20n nfin=1 $ gate load, centres the window between the corners

* UP SAMPLE AND RE-TIME TO T0
Xus vss vdd uk dn usq DFFHQNx1_ASAP7_75t_R
Xut vss vdd t0 usq utq DFFHQNx1_ASAP7_75t_R
Nuon upl utq vss vss nmos_rvt l=20n nfin=1
Nuop upl utq vdd vdd pmos_rvt l=20n nfin=1

* DN EDGE DELAY
Nd1n da dn vss vss nmos_rvt l=20n nfin=1
Nd1p da dn vdd vdd pmos_rvt l=20n nfin=1
Nd2n dk da vss vss nmos_rvt l=20n nfin=2
Nd2p dk da vdd vdd pmos_rvt l=20n nfin=2
Nd3 vss da vss vss nmos_rvt l=20n nfin=1

* DN SAMPLE AND RE-TIME TO T0
Xds vss vdd dk up dsq DFFHQNx1_ASAP7_75t_R
Xdt vss vdd t0 dsq dtq DFFHQNx1_ASAP7_75t_R
Ndon dnl dtq vss vss nmos_rvt l=20n nfin=1
Ndop dnl dtq vdd vdd pmos_rvt l=20n nfin=1

* WIRE LOADS
Cwpq1 pq1 vss {wire_cap}
Cwpq2 pq2 vss {wire_cap}
Cwpq3 pq3 vss {wire_cap}
Cwpq4 pq4 vss {wire_cap}
Cwpq5 pq5 vss {wire_cap}
Cwpq6 pq6 vss {wire_cap}
Cwpq7 pq7 vss {wire_cap}
Cwpq8 pq8 vss {wire_cap}
Cwsmp1 smp1 vss {wire_cap}
Cwsmp2 smp2 vss {wire_cap}
Cwsmp3 smp3 vss {wire_cap}
Cwsmp4 smp4 vss {wire_cap}
Cwsmp5 smp5 vss {wire_cap}
Cwsmp6 smp6 vss {wire_cap}
Cwsmp7 smp7 vss {wire_cap}
Cwsmp8 smp8 vss {wire_cap}
Cwua ua vss {wire_cap}
Cwuk uk vss {wire_cap}
Cwusq usq vss {wire_cap}
Cwutq utq vss {wire_cap}
Cwda da vss {wire_cap}
Cwdk dk vss {wire_cap}
Cwdsq dsq vss {wire_cap}
Cwdtq dtq vss {wire_cap}
Cwupl upl vss {wire_cap}
Cwdnl dnl vss {wire_cap}
.ends phase_sampler
