.subckt replica_bias vctrl vbn vbp vmid en vdd vss

* ENABLE
Nenn enb en vss vss nmos_rvt l=20n nfin=1
Nenp enb en vdd vdd pmos_rvt l=20n nfin=1

* SUPPLY FLOOR
* The swing of every stage follows the supply, so a starving current held fixed lets the line
* slow by about 1 %/% of supply. The floor, (vdd - 2 Vgs)/Rsup mirrored into the P diode, rises
* 2.1 to 2.4 %/% from ss to ff and carries about a fifth of the current at the lock points. Two diodes
* rather than one give the floor more slope when cold, where the line needs more of it. The reference
* buffer and the taps move the other way, so the line itself is left slightly positive.
Npfs ftop enb vdd vdd pmos_rvt l=20n nfin=2            ; cuts the floor when disabled; its drop counts in the floor
Rsup ftop fd {56k*res_scale}                          ; 2.7 to 4.4 uA from ss to ff, twice that onto vbp
Nfd fd fd fx vss nmos_slvt l=20n nfin=1                ; upper diode, one fin like the lower
Nfx fx fx vss vss nmos_slvt l=20n nfin=1               ; lower diode, the mirror's reference
Nfoff fx enb vss vss nmos_rvt l=20n nfin=1             ; holds the mirror off when disabled
Nfm vbp fx vss vss nmos_slvt l=20n nfin=2              ; 1:2 current source into the P diode, high impedance so vbp is not loaded

* PMOS BIAS
* The resistor sets most of the transconductance, so the current moves less over
* corners than the bare input device would. With the floor added, Rdeg at 6.9 kOhm keeps the
* current at Vmid where the band capacitors expect it.
Nin vbp vctrl src vss nmos_slvt l=20n nfin=64           ; wide, so Vgs stays small and the window's low end still steers it
Rdeg src tail {6.9k*res_scale}
Nen tail en vss vss nmos_lvt l=20n nfin=8               ; enable switch, 8 fins keep its drop small beside Rdeg
Npd vbp vbp vdd vdd pmos_slvt l=20n nfin=6              ; two P starver slices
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
Cwftop ftop vss {wire_cap}
Cwfd fd vss {wire_cap}
Cwfx fx vss {wire_cap}

.ends replica_bias
