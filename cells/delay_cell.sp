.subckt delay_cell inp inn outp outn vbn vbp band2 band1 band0 vdd vss

* Every device below is the slices of delay_cell_sliced folded into one multi-fin
* transistor. Decks that draw no mismatch run this form, in about half the time of the
* sliced one, and the fold bench holds the two to the same edges.

* TRUE SIDE (outp, driven by inn)
Nsnp lop vbn vss vss nmos_slvt l=20n nfin=4          ; four 1-fin slices
Nwnp outp inn lop vss nmos_lvt l=20n nfin=12
Nwpp outp inn hip vdd pmos_slvt l=20n nfin=16
Nspp hip vbp vdd vdd pmos_slvt l=20n nfin=12         ; four 3-fin slices

* COMPLEMENT SIDE (outn, driven by inp)
Nsnn lon vbn vss vss nmos_slvt l=20n nfin=4
Nwnn outn inp lon vss nmos_lvt l=20n nfin=12
Nwpn outn inp hin vdd pmos_slvt l=20n nfin=16
Nspn hin vbp vdd vdd pmos_slvt l=20n nfin=12

* CROSS-COUPLING
* two slices a side, their inner nodes merged
Nlsnp llp1 vbn vss vss nmos_slvt l=20n nfin=2
Nlnp outp outn llp1 vss nmos_lvt l=20n nfin=2
Nlpp outp outn lhp1 vdd pmos_lvt l=20n nfin=2
Nlspp lhp1 vbp vdd vdd pmos_slvt l=20n nfin=6
Nlsnn lln1 vbn vss vss nmos_slvt l=20n nfin=2
Nlnn outn outp lln1 vss nmos_lvt l=20n nfin=2
Nlpn outn outp lhn1 vdd pmos_lvt l=20n nfin=2
Nlspn lhn1 vbp vdd vdd pmos_slvt l=20n nfin=6
Cwllp1 llp1 vss {2*wire_cap}                         ; both slices' nodes
Cwlhp1 lhp1 vss {2*wire_cap}
Cwlln1 lln1 vss {2*wire_cap}
Cwlhn1 lhn1 vss {2*wire_cap}

* BAND CAPACITORS
* The switch sits at the ground end, so it conducts fully on both edges and the
* rise and fall see the same load.
Cbasep outp vss {5.2f*cap_scale}
Cb0p outp cp0 {3.5f*cap_scale}
Cb1p outp cp1 {7f*cap_scale}
Cb2p outp cp2 {14f*cap_scale}
Nb0p cp0 band0 vss vss nmos_rvt l=20n nfin=2
Nb1p cp1 band1 vss vss nmos_rvt l=20n nfin=4
Nb2p cp2 band2 vss vss nmos_rvt l=20n nfin=8
Cbasen outn vss {5.2f*cap_scale}
Cb0n outn cn0 {3.5f*cap_scale}
Cb1n outn cn1 {7f*cap_scale}
Cb2n outn cn2 {14f*cap_scale}
Nb0n cn0 band0 vss vss nmos_rvt l=20n nfin=2
Nb1n cn1 band1 vss vss nmos_rvt l=20n nfin=4
Nb2n cn2 band2 vss vss nmos_rvt l=20n nfin=8

* WIRE LOAD
Cwop outp vss {wire_cap}
Cwon outn vss {wire_cap}
Cwlop lop vss {wire_cap}
Cwhip hip vss {wire_cap}
Cwlon lon vss {wire_cap}
Cwhin hin vss {wire_cap}
Cwcp0 cp0 vss {wire_cap}
Cwcp1 cp1 vss {wire_cap}
Cwcp2 cp2 vss {wire_cap}
Cwcn0 cn0 vss {wire_cap}
Cwcn1 cn1 vss {wire_cap}
Cwcn2 cn2 vss {wire_cap}

.ends delay_cell

* SLICED FORM
* The same cell with every slice its own device, so that each draws its own threshold
* offset. The mismatch benches read it from this file in place of delay_cell, since a
* sign-off netlist carries only the subcircuit named after its file.
.subckt delay_cell_sliced inp inn outp outn vbn vbp band2 band1 band0 vdd vss

* TRUE SIDE (outp, driven by inn)
* Four identical slices per starver, so each starver's 10 mV threshold spread averages out.
Nsnp1 lop vbn vss vss nmos_slvt l=20n nfin=1
Nsnp2 lop vbn vss vss nmos_slvt l=20n nfin=1
Nsnp3 lop vbn vss vss nmos_slvt l=20n nfin=1
Nsnp4 lop vbn vss vss nmos_slvt l=20n nfin=1
Nwnp1 outp inn lop vss nmos_lvt l=20n nfin=3
Nwnp2 outp inn lop vss nmos_lvt l=20n nfin=3
Nwnp3 outp inn lop vss nmos_lvt l=20n nfin=3
Nwnp4 outp inn lop vss nmos_lvt l=20n nfin=3
Nwpp1 outp inn hip vdd pmos_slvt l=20n nfin=4
Nwpp2 outp inn hip vdd pmos_slvt l=20n nfin=4
Nwpp3 outp inn hip vdd pmos_slvt l=20n nfin=4
Nwpp4 outp inn hip vdd pmos_slvt l=20n nfin=4
Nspp1 hip vbp vdd vdd pmos_slvt l=20n nfin=3
Nspp2 hip vbp vdd vdd pmos_slvt l=20n nfin=3
Nspp3 hip vbp vdd vdd pmos_slvt l=20n nfin=3
Nspp4 hip vbp vdd vdd pmos_slvt l=20n nfin=3

* COMPLEMENT SIDE (outn, driven by inp)
Nsnn1 lon vbn vss vss nmos_slvt l=20n nfin=1
Nsnn2 lon vbn vss vss nmos_slvt l=20n nfin=1
Nsnn3 lon vbn vss vss nmos_slvt l=20n nfin=1
Nsnn4 lon vbn vss vss nmos_slvt l=20n nfin=1
Nwnn1 outn inp lon vss nmos_lvt l=20n nfin=3
Nwnn2 outn inp lon vss nmos_lvt l=20n nfin=3
Nwnn3 outn inp lon vss nmos_lvt l=20n nfin=3
Nwnn4 outn inp lon vss nmos_lvt l=20n nfin=3
Nwpn1 outn inp hin vdd pmos_slvt l=20n nfin=4
Nwpn2 outn inp hin vdd pmos_slvt l=20n nfin=4
Nwpn3 outn inp hin vdd pmos_slvt l=20n nfin=4
Nwpn4 outn inp hin vdd pmos_slvt l=20n nfin=4
Nspn1 hin vbp vdd vdd pmos_slvt l=20n nfin=3
Nspn2 hin vbp vdd vdd pmos_slvt l=20n nfin=3
Nspn3 hin vbp vdd vdd pmos_slvt l=20n nfin=3
Nspn4 hin vbp vdd vdd pmos_slvt l=20n nfin=3

* CROSS-COUPLING
* Two starved slices per side at half the main current. Weaker coupling lets the two
* rails drift apart by the rise and fall mismatch and doubles the stage delay spread.
Nlsnp1 llp1 vbn vss vss nmos_slvt l=20n nfin=1
Nlnp1 outp outn llp1 vss nmos_lvt l=20n nfin=1
Nlpp1 outp outn lhp1 vdd pmos_lvt l=20n nfin=1
Nlspp1 lhp1 vbp vdd vdd pmos_slvt l=20n nfin=3
Nlsnp2 llp2 vbn vss vss nmos_slvt l=20n nfin=1
Nlnp2 outp outn llp2 vss nmos_lvt l=20n nfin=1
Nlpp2 outp outn lhp2 vdd pmos_lvt l=20n nfin=1
Nlspp2 lhp2 vbp vdd vdd pmos_slvt l=20n nfin=3
Nlsnn1 lln1 vbn vss vss nmos_slvt l=20n nfin=1
Nlnn1 outn outp lln1 vss nmos_lvt l=20n nfin=1
Nlpn1 outn outp lhn1 vdd pmos_lvt l=20n nfin=1
Nlspn1 lhn1 vbp vdd vdd pmos_slvt l=20n nfin=3
Nlsnn2 lln2 vbn vss vss nmos_slvt l=20n nfin=1
Nlnn2 outn outp lln2 vss nmos_lvt l=20n nfin=1
Nlpn2 outn outp lhn2 vdd pmos_lvt l=20n nfin=1
Nlspn2 lhn2 vbp vdd vdd pmos_slvt l=20n nfin=3
Cwllp1 llp1 vss {wire_cap}
Cwlhp1 lhp1 vss {wire_cap}
Cwllp2 llp2 vss {wire_cap}
Cwlhp2 lhp2 vss {wire_cap}
Cwlln1 lln1 vss {wire_cap}
Cwlhn1 lhn1 vss {wire_cap}
Cwlln2 lln2 vss {wire_cap}
Cwlhn2 lhn2 vss {wire_cap}


* BAND CAPACITORS
* The switch sits at the ground end, so it conducts fully on both edges and the
* rise and fall see the same load.
Cbasep outp vss {5.2f*cap_scale}
Cb0p outp cp0 {3.5f*cap_scale}
Cb1p outp cp1 {7f*cap_scale}
Cb2p outp cp2 {14f*cap_scale}
Nb0p cp0 band0 vss vss nmos_rvt l=20n nfin=2
Nb1p cp1 band1 vss vss nmos_rvt l=20n nfin=4
Nb2p cp2 band2 vss vss nmos_rvt l=20n nfin=8
Cbasen outn vss {5.2f*cap_scale}
Cb0n outn cn0 {3.5f*cap_scale}
Cb1n outn cn1 {7f*cap_scale}
Cb2n outn cn2 {14f*cap_scale}
Nb0n cn0 band0 vss vss nmos_rvt l=20n nfin=2
Nb1n cn1 band1 vss vss nmos_rvt l=20n nfin=4
Nb2n cn2 band2 vss vss nmos_rvt l=20n nfin=8

* WIRE LOAD
Cwop outp vss {wire_cap}
Cwon outn vss {wire_cap}
Cwlop lop vss {wire_cap}
Cwhip hip vss {wire_cap}
Cwlon lon vss {wire_cap}
Cwhin hin vss {wire_cap}
Cwcp0 cp0 vss {wire_cap}
Cwcp1 cp1 vss {wire_cap}
Cwcp2 cp2 vss {wire_cap}
Cwcn0 cn0 vss {wire_cap}
Cwcn1 cn1 vss {wire_cap}
Cwcn2 cn2 vss {wire_cap}

.ends delay_cell_sliced
