.subckt div4 ref rst_n clk_logic vdd vss

* INPUT BUFFER
Nin1_n ref_b ref vss vss nmos_rvt l=20n nfin=1
Nin1_p ref_b ref vdd vdd pmos_rvt l=20n nfin=1
Nin2_n clk1 ref_b vss vss nmos_rvt l=20n nfin=2
Nin2_p clk1 ref_b vdd vdd pmos_rvt l=20n nfin=2

* FIRST TSPC STAGE
N1a_p1 a1_mid q1_b vdd vdd pmos_rvt l=20n nfin=2
N1a_p2 a1 clk1 a1_mid vdd pmos_rvt l=20n nfin=2
N1a_n a1 q1_b vss vss nmos_rvt l=20n nfin=1
N1b_p b1 clk1 vdd vdd pmos_rvt l=20n nfin=2
N1b_n1 b1 a1 b1_mid vss nmos_rvt l=20n nfin=2
N1b_n2 b1_mid clk1 vss vss nmos_rvt l=20n nfin=2
N1c_p q1_b b1 vdd vdd pmos_rvt l=20n nfin=2
* three-device stack widened so q1_b falls as fast as it rises
N1c_n1 q1_b clk1 c1_mid vss nmos_rvt l=20n nfin=3
N1c_n2 c1_mid b1 c1_low vss nmos_rvt l=20n nfin=3
* reset holds q1_b high and opens its pull-down
N1c_n3 c1_low rst_n vss vss nmos_rvt l=20n nfin=3
N1r_p q1_b rst_n vdd vdd pmos_rvt l=20n nfin=1

* clock of the second stage
Nmid_n clk2 q1_b vss vss nmos_rvt l=20n nfin=2
Nmid_p clk2 q1_b vdd vdd pmos_rvt l=20n nfin=2

* SECOND TSPC STAGE
N2a_p1 a2_mid q2_b vdd vdd pmos_rvt l=20n nfin=2
N2a_p2 a2 clk2 a2_mid vdd pmos_rvt l=20n nfin=2
N2a_n a2 q2_b vss vss nmos_rvt l=20n nfin=1
N2b_p b2 clk2 vdd vdd pmos_rvt l=20n nfin=2
N2b_n1 b2 a2 b2_mid vss nmos_rvt l=20n nfin=2
N2b_n2 b2_mid clk2 vss vss nmos_rvt l=20n nfin=2
N2c_p q2_b b2 vdd vdd pmos_rvt l=20n nfin=2
N2c_n1 q2_b clk2 c2_mid vss nmos_rvt l=20n nfin=3
N2c_n2 c2_mid b2 c2_low vss nmos_rvt l=20n nfin=3
N2c_n3 c2_low rst_n vss vss nmos_rvt l=20n nfin=3
N2r_p q2_b rst_n vdd vdd pmos_rvt l=20n nfin=1

* OUTPUT DRIVER
Nout_n clk_logic q2_b vss vss nmos_rvt l=20n nfin=4
Nout_p clk_logic q2_b vdd vdd pmos_rvt l=20n nfin=4

* WIRE LOADS
Cw_ref_b ref_b vss {wire_cap}
Cw_clk1 clk1 vss {wire_cap}
Cw_a1_mid a1_mid vss {wire_cap}
Cw_a1 a1 vss {wire_cap}
Cw_b1 b1 vss {wire_cap}
Cw_b1_mid b1_mid vss {wire_cap}
Cw_q1_b q1_b vss {wire_cap}
Cw_c1_mid c1_mid vss {wire_cap}
Cw_c1_low c1_low vss {wire_cap}
Cw_clk2 clk2 vss {wire_cap}
Cw_a2_mid a2_mid vss {wire_cap}
Cw_a2 a2 vss {wire_cap}
Cw_b2 b2 vss {wire_cap}
Cw_b2_mid b2_mid vss {wire_cap}
Cw_q2_b q2_b vss {wire_cap}
Cw_c2_mid c2_mid vss {wire_cap}
Cw_c2_low c2_low vss {wire_cap}
Cw_clk_logic clk_logic vss {wire_cap}
.ends div4
