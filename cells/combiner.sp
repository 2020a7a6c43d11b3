.subckt combiner t0 t1 t2 t3 t4 t5 t6 t7 out win vdd vss

* EVEN-TAP COMPLEMENTS
* The same fins as a product's odd-tap input, so every tap carries one load.
Nc0n c0 t0 vss vss nmos_rvt l=20n nfin=2
Nc0p c0 t0 vdd vdd pmos_rvt l=20n nfin=3
Nc2n c2 t2 vss vss nmos_rvt l=20n nfin=2
Nc2p c2 t2 vdd vdd pmos_rvt l=20n nfin=3
Nc4n c4 t4 vss vss nmos_rvt l=20n nfin=2
Nc4p c4 t4 vdd vdd pmos_rvt l=20n nfin=3
Nc6n c6 t6 vss vss nmos_rvt l=20n nfin=2
Nc6p c6 t6 vdd vdd pmos_rvt l=20n nfin=3

* PRODUCTS
* Product k is NOR(c2k, t2k+1), high from the rise of t2k to the rise of t2k+1, and
* nothing else reaches its node. The complement's device sits next to the output and the
* odd tap's at the rail, so the inner node rests at vdd before every set edge.
Np0a y0 t1 vdd vdd pmos_rvt l=20n nfin=3
Np0b p0 c0 y0 vdd pmos_rvt l=20n nfin=4
Np0c p0 c0 vss vss nmos_rvt l=20n nfin=2
Np0d p0 t1 vss vss nmos_rvt l=20n nfin=2
Np1a y1 t3 vdd vdd pmos_rvt l=20n nfin=3
Np1b p1 c2 y1 vdd pmos_rvt l=20n nfin=4
Np1c p1 c2 vss vss nmos_rvt l=20n nfin=2
Np1d p1 t3 vss vss nmos_rvt l=20n nfin=2
Np2a y2 t5 vdd vdd pmos_rvt l=20n nfin=3
Np2b p2 c4 y2 vdd pmos_rvt l=20n nfin=4
Np2c p2 c4 vss vss nmos_rvt l=20n nfin=2
Np2d p2 t5 vss vss nmos_rvt l=20n nfin=2
Np3a y3 t7 vdd vdd pmos_rvt l=20n nfin=3
Np3b p3 c6 y3 vdd pmos_rvt l=20n nfin=4
Np3c p3 c6 vss vss nmos_rvt l=20n nfin=2
Np3d p3 t7 vss vss nmos_rvt l=20n nfin=2

* MERGE
* z = NOR(p0..p3). The products never overlap, so at each edge the other three
* inputs rest low whatever the reference's duty. The set edge pulls z down
* through one device, the reset edge lifts it through four stacks in parallel.
Nz0 z p0 vss vss nmos_rvt l=20n nfin=2
Nz1 z p1 vss vss nmos_rvt l=20n nfin=2
Nz2 z p2 vss vss nmos_rvt l=20n nfin=2
Nz3 z p3 vss vss nmos_rvt l=20n nfin=2

* Every product sits once at each height of the four stacks, so each sees the
* same stack position and stored charge.
Ns00 s01 p0 vdd vdd pmos_rvt l=20n nfin=1
Ns01 s02 p1 s01 vdd pmos_rvt l=20n nfin=1
Ns02 s03 p2 s02 vdd pmos_rvt l=20n nfin=1
Ns03 z p3 s03 vdd pmos_rvt l=20n nfin=1
Ns10 s11 p1 vdd vdd pmos_rvt l=20n nfin=1
Ns11 s12 p2 s11 vdd pmos_rvt l=20n nfin=1
Ns12 s13 p3 s12 vdd pmos_rvt l=20n nfin=1
Ns13 z p0 s13 vdd pmos_rvt l=20n nfin=1
Ns20 s21 p2 vdd vdd pmos_rvt l=20n nfin=1
Ns21 s22 p3 s21 vdd pmos_rvt l=20n nfin=1
Ns22 s23 p0 s22 vdd pmos_rvt l=20n nfin=1
Ns23 z p1 s23 vdd pmos_rvt l=20n nfin=1
Ns30 s31 p3 vdd vdd pmos_rvt l=20n nfin=1
Ns31 s32 p0 s31 vdd pmos_rvt l=20n nfin=1
Ns32 s33 p1 s32 vdd pmos_rvt l=20n nfin=1
Ns33 z p2 s33 vdd pmos_rvt l=20n nfin=1

* OUTPUT
Non out z vss vss nmos_rvt l=20n nfin=4
Nop out z vdd vdd pmos_rvt l=20n nfin=3

* WINDOW PRODUCT
* Product 0 buffered for the pump's calibration gate. Products 1 to 3 drive the
* same pair, so every product carries one load.
Nx0n x0 p0 vss vss nmos_rvt l=20n nfin=1
Nx0p x0 p0 vdd vdd pmos_rvt l=20n nfin=1
Ny0n win x0 vss vss nmos_rvt l=20n nfin=2
Ny0p win x0 vdd vdd pmos_rvt l=20n nfin=2
Nx1n x1 p1 vss vss nmos_rvt l=20n nfin=1
Nx1p x1 p1 vdd vdd pmos_rvt l=20n nfin=1
Ny1n w1 x1 vss vss nmos_rvt l=20n nfin=2
Ny1p w1 x1 vdd vdd pmos_rvt l=20n nfin=2
Nx2n x2 p2 vss vss nmos_rvt l=20n nfin=1
Nx2p x2 p2 vdd vdd pmos_rvt l=20n nfin=1
Ny2n w2 x2 vss vss nmos_rvt l=20n nfin=2
Ny2p w2 x2 vdd vdd pmos_rvt l=20n nfin=2
Nx3n x3 p3 vss vss nmos_rvt l=20n nfin=1
Nx3p x3 p3 vdd vdd pmos_rvt l=20n nfin=1
Ny3n w3 x3 vss vss nmos_rvt l=20n nfin=2
Ny3p w3 x3 vdd vdd pmos_rvt l=20n nfin=2

* WIRE LOADS
Cwc0 c0 vss {wire_cap}
Cwc2 c2 vss {wire_cap}
Cwc4 c4 vss {wire_cap}
Cwc6 c6 vss {wire_cap}
Cwy0 y0 vss {wire_cap}
Cwy1 y1 vss {wire_cap}
Cwy2 y2 vss {wire_cap}
Cwy3 y3 vss {wire_cap}
Cwp0 p0 vss {wire_cap}
Cwp1 p1 vss {wire_cap}
Cwp2 p2 vss {wire_cap}
Cwp3 p3 vss {wire_cap}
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
Cwz z vss {wire_cap}
Cwx0 x0 vss {wire_cap}
Cwx1 x1 vss {wire_cap}
Cwx2 x2 vss {wire_cap}
Cwx3 x3 vss {wire_cap}
Cwwin win vss {wire_cap}
Cww1 w1 vss {wire_cap}
Cww2 w2 vss {wire_cap}
Cww3 w3 vss {wire_cap}
Cwout out vss {wire_cap}
.ends combiner
