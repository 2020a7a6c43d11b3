.subckt pfd ref fb arm up dn vdd vss

* PHASE FLIP-FLOPS
Xup_ff vss vdd ref vdd reset_n vdd up_n DFFASRHQNx1_ASAP7_75t_R
Xdn_ff vss vdd fb vdd reset_n vdd dn_n DFFASRHQNx1_ASAP7_75t_R

* ARM RE-TIMING
* arm low clears this flop at once. A high arm is taken on the falling edge of ref, so both
* phase flops are released together in the middle of a cycle.
Nref_n_n ref_n ref vss vss nmos_rvt l=20n nfin=1 ; smallest load on ref
Nref_n_p ref_n ref vdd vdd pmos_rvt l=20n nfin=1
Xarm_ff vss vdd ref_n vdd arm vdd armed_n DFFASRHQNx1_ASAP7_75t_R

* the same inverter on fb, with a like load, keeps the two inputs balanced
Nfb_n_n fb_n fb vss vss nmos_rvt l=20n nfin=1
Nfb_n_p fb_n fb vdd vdd pmos_rvt l=20n nfin=1
Nfb_load_n fb_load fb_n vss vss nmos_rvt l=20n nfin=2 ; about one clock pin
Nfb_load_p fb_load fb_n vdd vdd pmos_rvt l=20n nfin=2

* OUTPUTS
Nup_n up up_n vss vss nmos_rvt l=20n nfin=2 ; drives the pump NAND and a sampler pin
Nup_p up up_n vdd vdd pmos_rvt l=20n nfin=2
Ndn_n dn dn_n vss vss nmos_rvt l=20n nfin=2
Ndn_p dn dn_n vdd vdd pmos_rvt l=20n nfin=2

* BOTH-HIGH DETECT
* two pull-up stacks in opposite order, so up_n and dn_n see the same load
Nboth_n1 both up_n vss vss nmos_rvt l=20n nfin=1
Nboth_n2 both dn_n vss vss nmos_rvt l=20n nfin=1
Nboth_p1 both_x up_n vdd vdd pmos_rvt l=20n nfin=1
Nboth_p2 both dn_n both_x vdd pmos_rvt l=20n nfin=1
Nboth_p3 both_y dn_n vdd vdd pmos_rvt l=20n nfin=1
Nboth_p4 both up_n both_y vdd pmos_rvt l=20n nfin=1

* RESET DELAY
* A stacked and a plain inverter give 31 ps from both-high to reset at tt, with the gate below.
* The kit flop adds about 64 ps from RESETN to QN, so up and dn overlap for about 105 ps.
Ndelay1_n1 delay1 both delay1_n vss nmos_rvt l=20n nfin=1
Ndelay1_n2 delay1_n both vss vss nmos_rvt l=20n nfin=1
Ndelay1_p1 delay1 both delay1_p vdd pmos_rvt l=20n nfin=1
Ndelay1_p2 delay1_p both vdd vdd pmos_rvt l=20n nfin=1
Ndelay2_n delay2 delay1 vss vss nmos_rvt l=20n nfin=1
Ndelay2_p delay2 delay1 vdd vdd pmos_rvt l=20n nfin=1

* RESET
* reset_n falls on a delayed both-high, or while the re-timed arm is low
Nreset_n1 reset_n delay2 vss vss nmos_rvt l=20n nfin=2 ; two RESETN pins
Nreset_n2 reset_n armed_n vss vss nmos_rvt l=20n nfin=1
Nreset_p1 reset_x armed_n vdd vdd pmos_rvt l=20n nfin=2
Nreset_p2 reset_n delay2 reset_x vdd pmos_rvt l=20n nfin=2

* WIRE LOADS
Cw_up_n up_n vss {wire_cap}
Cw_dn_n dn_n vss {wire_cap}
Cw_armed_n armed_n vss {wire_cap}
Cw_ref_n ref_n vss {wire_cap}
Cw_fb_n fb_n vss {wire_cap}
Cw_fb_load fb_load vss {wire_cap}
Cw_up up vss {wire_cap}
Cw_dn dn vss {wire_cap}
Cw_both both vss {wire_cap}
Cw_both_x both_x vss {wire_cap}
Cw_both_y both_y vss {wire_cap}
Cw_delay1 delay1 vss {wire_cap}
Cw_delay1_n delay1_n vss {wire_cap}
Cw_delay1_p delay1_p vss {wire_cap}
Cw_delay2 delay2 vss {wire_cap}
Cw_reset_n reset_n vss {wire_cap}
Cw_reset_x reset_x vss {wire_cap}

.ends pfd
