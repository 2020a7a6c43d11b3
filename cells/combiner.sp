.subckt combiner t0 t1 t2 t3 t4 t5 t6 t7 out win vdd vss

* ODD-TAP COMPLEMENTS
* Eight fins, as a product's even-tap input has, so every tap carries one load. An even
* split keeps the trip point near half the swing: split 6 and 2 it tripped early on the
* line's slower tap edges and ran the reset 2.5 ps ahead of the combiner bench's figure.
Nc1n c1 t1 vss vss nmos_rvt l=20n nfin=4
Nc1p c1 t1 vdd vdd pmos_rvt l=20n nfin=4
Nc3n c3 t3 vss vss nmos_rvt l=20n nfin=4
Nc3p c3 t3 vdd vdd pmos_rvt l=20n nfin=4
Nc5n c5 t5 vss vss nmos_rvt l=20n nfin=4
Nc5p c5 t5 vdd vdd pmos_rvt l=20n nfin=4
Nc7n c7 t7 vss vss nmos_rvt l=20n nfin=4
Nc7p c7 t7 vdd vdd pmos_rvt l=20n nfin=4

* PRODUCTS
* Product k is NAND(t2k, c2k+1), low from the rise of t2k to the rise of t2k+1, and
* nothing else reaches its node. The even tap's device sits next to the output and the
* complement's at the rail, so the inner node rests at ground before every set edge.
Nq0a q0 t0 r0 vss nmos_rvt l=20n nfin=6 ; 6 over 2 sets the set path against the reset path's extra inverter
Nq0b r0 c1 vss vss nmos_rvt l=20n nfin=2 ; under a 3-fin top device, 3 fins ran the set 2.5 ps ahead at ss and 2 fins 1.6 ps behind
Nq0c q0 t0 vdd vdd pmos_rvt l=20n nfin=2
Nq0d q0 c1 vdd vdd pmos_rvt l=20n nfin=2
Nq1a q1 t2 r1 vss nmos_rvt l=20n nfin=6
Nq1b r1 c3 vss vss nmos_rvt l=20n nfin=2
Nq1c q1 t2 vdd vdd pmos_rvt l=20n nfin=2
Nq1d q1 c3 vdd vdd pmos_rvt l=20n nfin=2
Nq2a q2 t4 r2 vss nmos_rvt l=20n nfin=6
Nq2b r2 c5 vss vss nmos_rvt l=20n nfin=2
Nq2c q2 t4 vdd vdd pmos_rvt l=20n nfin=2
Nq2d q2 c5 vdd vdd pmos_rvt l=20n nfin=2
Nq3a q3 t6 r3 vss nmos_rvt l=20n nfin=6
Nq3b r3 c7 vss vss nmos_rvt l=20n nfin=2
Nq3c q3 t6 vdd vdd pmos_rvt l=20n nfin=2
Nq3d q3 c7 vdd vdd pmos_rvt l=20n nfin=2

* MERGE
* out = NAND(q0..q3). The products never overlap, so at each edge the other three
* inputs rest high whatever the reference's duty. The set edge lifts out through one
* device, the reset edge pulls it down through four stacks in parallel.
Nu0 out q0 vdd vdd pmos_rvt l=20n nfin=3
Nu1 out q1 vdd vdd pmos_rvt l=20n nfin=3
Nu2 out q2 vdd vdd pmos_rvt l=20n nfin=3
Nu3 out q3 vdd vdd pmos_rvt l=20n nfin=3

* Every product sits once at each height of the four stacks, so each sees the
* same stack position and stored charge.
Ns00 out q0 s01 vss nmos_rvt l=20n nfin=2 ; one fin moved the reset 11 ps later at ss
Ns01 s01 q1 s02 vss nmos_rvt l=20n nfin=2
Ns02 s02 q2 s03 vss nmos_rvt l=20n nfin=2
Ns03 s03 q3 vss vss nmos_rvt l=20n nfin=2
Ns10 out q1 s11 vss nmos_rvt l=20n nfin=2
Ns11 s11 q2 s12 vss nmos_rvt l=20n nfin=2
Ns12 s12 q3 s13 vss nmos_rvt l=20n nfin=2
Ns13 s13 q0 vss vss nmos_rvt l=20n nfin=2
Ns20 out q2 s21 vss nmos_rvt l=20n nfin=2
Ns21 s21 q3 s22 vss nmos_rvt l=20n nfin=2
Ns22 s22 q0 s23 vss nmos_rvt l=20n nfin=2
Ns23 s23 q1 vss vss nmos_rvt l=20n nfin=2
Ns30 out q3 s31 vss nmos_rvt l=20n nfin=2
Ns31 s31 q0 s32 vss nmos_rvt l=20n nfin=2
Ns32 s32 q1 s33 vss nmos_rvt l=20n nfin=2
Ns33 s33 q2 vss vss nmos_rvt l=20n nfin=2

* WINDOW PRODUCT
* Product 0 inverted for the pump's calibration gate. Products 1 to 3 drive the
* same inverter, so every product carries one load.
Nw0n win q0 vss vss nmos_rvt l=20n nfin=2 ; the first combiner's drive on the pump's gate
Nw0p win q0 vdd vdd pmos_rvt l=20n nfin=2
Nw1n w1 q1 vss vss nmos_rvt l=20n nfin=2
Nw1p w1 q1 vdd vdd pmos_rvt l=20n nfin=2
Nw2n w2 q2 vss vss nmos_rvt l=20n nfin=2
Nw2p w2 q2 vdd vdd pmos_rvt l=20n nfin=2
Nw3n w3 q3 vss vss nmos_rvt l=20n nfin=2
Nw3p w3 q3 vdd vdd pmos_rvt l=20n nfin=2

* WIRE LOADS
Cwc1 c1 vss {wire_cap}
Cwc3 c3 vss {wire_cap}
Cwc5 c5 vss {wire_cap}
Cwc7 c7 vss {wire_cap}
Cwr0 r0 vss {wire_cap}
Cwr1 r1 vss {wire_cap}
Cwr2 r2 vss {wire_cap}
Cwr3 r3 vss {wire_cap}
Cwq0 q0 vss {wire_cap}
Cwq1 q1 vss {wire_cap}
Cwq2 q2 vss {wire_cap}
Cwq3 q3 vss {wire_cap}
Cws01 s01 vss {wire_cap}
Cws02 s02 vss {wire_cap}
Cws03 s03 vss {wire_cap}
Cws11 s11 vss {wire_cap}
Cws12 s12 vss {wire_cap}
Cws13 s13 vss {wire_cap}
Cws21 s21 vss {wire_cap}
Cws22 s22 vss {wire_cap}
Cws23 s23 vss {wire_cap}
Cws31 s31 vss {wire_cap}
Cws32 s32 vss {wire_cap}
Cws33 s33 vss {wire_cap}
Cwwin win vss {wire_cap}
Cww1 w1 vss {wire_cap}
Cww2 w2 vss {wire_cap}
Cww3 w3 vss {wire_cap}
Cwout out vss {wire_cap}
.ends combiner
