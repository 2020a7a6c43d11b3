.subckt replica_bias vctrl vbn vbp vmid en vdd vss

* ENABLE
Nenn enb en vss vss nmos_rvt l=20n nfin=1
Nenp enb en vdd vdd pmos_rvt l=20n nfin=1

* PMOS BIAS
* The resistor sets most of the transconductance, so the current moves less over
* corners than the bare input device would.
Nin vbp vctrl src vss nmos_slvt l=20n nfin=64
Rdeg src tail {5k*res_scale}
Nen tail en vss vss nmos_lvt l=20n nfin=8
Npd vbp vbp vdd vdd pmos_slvt l=20n nfin=6          ; two P starver slices
Npoff vbp en vdd vdd pmos_rvt l=20n nfin=2

* NMOS BIAS
* Two slices of the delay cell's stack with the N starver gate on the output node. The
* stack settles where the N current equals the P current at a mid-swing output, so rise
* and fall stay balanced over corners.
Nrsp1 rh1 vbp vdd vdd pmos_slvt l=20n nfin=3
Nrwp1 vbn vss rh1 vdd pmos_slvt l=20n nfin=4
Nrwn1 vbn en rl1 vss nmos_lvt l=20n nfin=3
Nrsn1 rl1 vbn vss vss nmos_slvt l=20n nfin=1
Nrsp2 rh2 vbp vdd vdd pmos_slvt l=20n nfin=3
Nrwp2 vbn vss rh2 vdd pmos_slvt l=20n nfin=4
Nrwn2 vbn en rl2 vss nmos_lvt l=20n nfin=3
Nrsn2 rl2 vbn vss vss nmos_slvt l=20n nfin=1
Nnoff vbn enb vss vss nmos_rvt l=20n nfin=2

* MID-WINDOW DIVIDER
Npdiv dtop enb vdd vdd pmos_rvt l=20n nfin=4
Rtop dtop vmid {35k*res_scale}
Rbot vmid vss {34k*res_scale}

* WIRE LOAD
Cwenb enb vss {wire_cap}
Cwvbp vbp vss {wire_cap}
Cwvbn vbn vss {wire_cap}
Cwsrc src vss {wire_cap}
Cwtail tail vss {wire_cap}
Cwrh1 rh1 vss {wire_cap}
Cwrl1 rl1 vss {wire_cap}
Cwrh2 rh2 vss {wire_cap}
Cwrl2 rl2 vss {wire_cap}
Cwdtop dtop vss {wire_cap}
Cwvmid vmid vss {wire_cap}

.ends replica_bias
