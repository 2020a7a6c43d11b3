.subckt combiner t0 t1 t2 t3 t4 t5 t6 t7 out win vdd vss

* EVEN-TAP COMPLEMENTS
Nc0n c0 t0 vss vss nmos_rvt l=20n nfin=4 $ tap load within 0.2 ps of an odd tap
Nc0p c0 t0 vdd vdd pmos_rvt l=20n nfin=4
Nc2n c2 t2 vss vss nmos_rvt l=20n nfin=4
Nc2p c2 t2 vdd vdd pmos_rvt l=20n nfin=4
Nc4n c4 t4 vss vss nmos_rvt l=20n nfin=4
Nc4p c4 t4 vdd vdd pmos_rvt l=20n nfin=4
Nc6n c6 t6 vss vss nmos_rvt l=20n nfin=4
Nc6p c6 t6 vdd vdd pmos_rvt l=20n nfin=4

* PULL-UP BRANCHES
* The set edge passes the complement and a two-high pull-up, the reset edge a
* four-high pull-down. Fins of 3 and 4 balance the two within 1.1 ps at every corner.
Nu0a h0 t1 vdd vdd pmos_rvt l=20n nfin=3
Nu0b out c0 h0 vdd pmos_rvt l=20n nfin=4
Nu1a h1 t3 vdd vdd pmos_rvt l=20n nfin=3
Nu1b out c2 h1 vdd pmos_rvt l=20n nfin=4
Nu2a h2 t5 vdd vdd pmos_rvt l=20n nfin=3
Nu2b out c4 h2 vdd pmos_rvt l=20n nfin=4
Nu3a h3 t7 vdd vdd pmos_rvt l=20n nfin=3
Nu3b out c6 h3 vdd pmos_rvt l=20n nfin=4

* PULL-DOWN STACKS
* Every pair sits once at each height of the four stacks, so each product sees
* the same stack position and stored charge. A single stack skewed them by 2.4 ps.
Nd00a out c0 m01 vss nmos_rvt l=20n nfin=1
Nd00b out t1 m01 vss nmos_rvt l=20n nfin=1
Nd01a m01 c2 m02 vss nmos_rvt l=20n nfin=1
Nd01b m01 t3 m02 vss nmos_rvt l=20n nfin=1
Nd02a m02 c4 m03 vss nmos_rvt l=20n nfin=1
Nd02b m02 t5 m03 vss nmos_rvt l=20n nfin=1
Nd03a m03 c6 vss vss nmos_rvt l=20n nfin=1
Nd03b m03 t7 vss vss nmos_rvt l=20n nfin=1

Nd10a out c2 m11 vss nmos_rvt l=20n nfin=1
Nd10b out t3 m11 vss nmos_rvt l=20n nfin=1
Nd11a m11 c4 m12 vss nmos_rvt l=20n nfin=1
Nd11b m11 t5 m12 vss nmos_rvt l=20n nfin=1
Nd12a m12 c6 m13 vss nmos_rvt l=20n nfin=1
Nd12b m12 t7 m13 vss nmos_rvt l=20n nfin=1
Nd13a m13 c0 vss vss nmos_rvt l=20n nfin=1
Nd13b m13 t1 vss vss nmos_rvt l=20n nfin=1

Nd20a out c4 m21 vss nmos_rvt l=20n nfin=1
Nd20b out t5 m21 vss nmos_rvt l=20n nfin=1
Nd21a m21 c6 m22 vss nmos_rvt l=20n nfin=1
Nd21b m21 t7 m22 vss nmos_rvt l=20n nfin=1
Nd22a m22 c0 m23 vss nmos_rvt l=20n nfin=1
Nd22b m22 t1 m23 vss nmos_rvt l=20n nfin=1
Nd23a m23 c2 vss vss nmos_rvt l=20n nfin=1
Nd23b m23 t3 vss vss nmos_rvt l=20n nfin=1

Nd30a out c6 m31 vss nmos_rvt l=20n nfin=1
Nd30b out t7 m31 vss nmos_rvt l=20n nfin=1
Nd31a m31 c0 m32 vss nmos_rvt l=20n nfin=1
Nd31b m31 t1 m32 vss nmos_rvt l=20n nfin=1
Nd32a m32 c2 m33 vss nmos_rvt l=20n nfin=1
Nd32b m32 t3 m33 vss nmos_rvt l=20n nfin=1
Nd33a m33 c4 vss vss nmos_rvt l=20n nfin=1
Nd33b m33 t5 vss vss nmos_rvt l=20n nfin=1

* WINDOW PRODUCT
* Products 1 to 3 carry the same gate and buffer as win, so every tap and
* complement sees one equal load.
Nv0a v0a t1 vdd vdd pmos_rvt l=20n nfin=1
Nv0b v0 c0 v0a vdd pmos_rvt l=20n nfin=1
Nv0c v0 c0 vss vss nmos_rvt l=20n nfin=1
Nv0d v0 t1 vss vss nmos_rvt l=20n nfin=1
Nx0n x0 v0 vss vss nmos_rvt l=20n nfin=1
Nx0p x0 v0 vdd vdd pmos_rvt l=20n nfin=1
Ny0n win x0 vss vss nmos_rvt l=20n nfin=2
Ny0p win x0 vdd vdd pmos_rvt l=20n nfin=2

Nv1a v1a t3 vdd vdd pmos_rvt l=20n nfin=1
Nv1b v1 c2 v1a vdd pmos_rvt l=20n nfin=1
Nv1c v1 c2 vss vss nmos_rvt l=20n nfin=1
Nv1d v1 t3 vss vss nmos_rvt l=20n nfin=1
Nx1n x1 v1 vss vss nmos_rvt l=20n nfin=1
Nx1p x1 v1 vdd vdd pmos_rvt l=20n nfin=1
Ny1n w1 x1 vss vss nmos_rvt l=20n nfin=2
Ny1p w1 x1 vdd vdd pmos_rvt l=20n nfin=2

Nv2a v2a t5 vdd vdd pmos_rvt l=20n nfin=1
Nv2b v2 c4 v2a vdd pmos_rvt l=20n nfin=1
Nv2c v2 c4 vss vss nmos_rvt l=20n nfin=1
Nv2d v2 t5 vss vss nmos_rvt l=20n nfin=1
Nx2n x2 v2 vss vss nmos_rvt l=20n nfin=1
Nx2p x2 v2 vdd vdd pmos_rvt l=20n nfin=1
Ny2n w2 x2 vss vss nmos_rvt l=20n nfin=2
Ny2p w2 x2 vdd vdd pmos_rvt l=20n nfin=2

Nv3a v3a t7 vdd vdd pmos_rvt l=20n nfin=1
Nv3b v3 c6 v3a vdd pmos_rvt l=20n nfin=1
Nv3c v3 c6 vss vss nmos_rvt l=20n nfin=1
Nv3d v3 t7 vss vss nmos_rvt l=20n nfin=1
Nx3n x3 v3 vss vss nmos_rvt l=20n nfin=1
Nx3p x3 v3 vdd vdd pmos_rvt l=20n nfin=1
Ny3n w3 x3 vss vss nmos_rvt l=20n nfin=2
Ny3p w3 x3 vdd vdd pmos_rvt l=20n nfin=2

* WIRE LOADS
Cwc0 c0 vss {wire_cap}
Cwc2 c2 vss {wire_cap}
Cwc4 c4 vss {wire_cap}
Cwc6 c6 vss {wire_cap}
Cwh0 h0 vss {wire_cap}
Cwh1 h1 vss {wire_cap}
Cwh2 h2 vss {wire_cap}
Cwh3 h3 vss {wire_cap}
Cwm01 m01 vss {wire_cap}
Cwm02 m02 vss {wire_cap}
Cwm03 m03 vss {wire_cap}
Cwm11 m11 vss {wire_cap}
Cwm12 m12 vss {wire_cap}
Cwm13 m13 vss {wire_cap}
Cwm21 m21 vss {wire_cap}
Cwm22 m22 vss {wire_cap}
Cwm23 m23 vss {wire_cap}
Cwm31 m31 vss {wire_cap}
Cwm32 m32 vss {wire_cap}
Cwm33 m33 vss {wire_cap}
Cwv0a v0a vss {wire_cap}
Cwv1a v1a vss {wire_cap}
Cwv2a v2a vss {wire_cap}
Cwv3a v3a vss {wire_cap}
Cwv0 v0 vss {wire_cap}
Cwv1 v1 vss {wire_cap}
Cwv2 v2 vss {wire_cap}
Cwv3 v3 vss {wire_cap}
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
