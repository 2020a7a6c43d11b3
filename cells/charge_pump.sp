.subckt charge_pump up dn win trim4 trim3 trim2 trim1 trim0 en cal preset vmid vctrl vdd vss CF=250f

* CONTROL DECODE
Nenb_n enb en vss vss nmos_rvt l=20n nfin=1
Nenb_p enb en vdd vdd pmos_rvt l=20n nfin=1
Nrun_n1 run enb vss vss nmos_rvt l=20n nfin=1
Nrun_n2 run cal vss vss nmos_rvt l=20n nfin=1
Nrun_p1 run_x enb vdd vdd pmos_rvt l=20n nfin=2
Nrun_p2 run cal run_x vdd pmos_rvt l=20n nfin=2

* up and dn see the same NAND input, so the PFD outputs are loaded alike
Nupb_n1 upb up upb_x vss nmos_rvt l=20n nfin=2
Nupb_n2 upb_x run vss vss nmos_rvt l=20n nfin=2
Nupb_p1 upb up vdd vdd pmos_rvt l=20n nfin=2
Nupb_p2 upb run vdd vdd pmos_rvt l=20n nfin=2
Ndnb_n1 dnb dn dnb_x vss nmos_rvt l=20n nfin=2
Ndnb_n2 dnb_x run vss vss nmos_rvt l=20n nfin=2
Ndnb_p1 dnb dn vdd vdd pmos_rvt l=20n nfin=2
Ndnb_p2 dnb run vdd vdd pmos_rvt l=20n nfin=2

* COMPLEMENT SPLIT
* An inverter and an always-on transmission gate give both polarities one stage after the
* NAND, so the two gates of a steering pair start to move together.
Nua_n ua upb vss vss nmos_rvt l=20n nfin=1
Nua_p ua upb vdd vdd pmos_rvt l=20n nfin=1
Nub_n upb vdd ub vss nmos_rvt l=20n nfin=1
Nub_p upb vss ub vdd pmos_rvt l=20n nfin=1
Nda_n da dnb vss vss nmos_rvt l=20n nfin=2 ; ends the dn pulse as early as the up pulse, 2 ps of offset at one fin
Nda_p da dnb vdd vdd pmos_rvt l=20n nfin=1
Ndb_n dnb vdd db vss nmos_rvt l=20n nfin=1
Ndb_p dnb vss db vdd pmos_rvt l=20n nfin=1

* MAKE-BEFORE-BREAK
* Skewed drivers: each steering gate moves fast toward on and slowly toward off, so both
* devices of a pair conduct while their gates cross. NOR or NAND gates of the same job left
* the idle pump with no operating point at ff.
Nupg_on_n upg_on ua vss vss nmos_rvt l=20n nfin=4 ; fast fall, 16 steering fins
Nupg_on_p upg_on ua vdd vdd pmos_rvt l=20n nfin=1 ; slow rise
Nupg_off_n upg_off ub vss vss nmos_rvt l=20n nfin=4 ; 16 steering and 8 dummy fins
Nupg_off_p upg_off ub vdd vdd pmos_rvt l=20n nfin=1
Ndng_on_p dng_on db vdd vdd pmos_rvt l=20n nfin=4 ; fast rise, 8 steering fins
Ndng_on_n dng_on db vss vss nmos_rvt l=20n nfin=1 ; slow fall
Ndng_off_p dng_off da vdd vdd pmos_rvt l=20n nfin=4 ; 8 steering and 4 dummy fins
Ndng_off_n dng_off da vss vss nmos_rvt l=20n nfin=1

* calibration window, open while cal and win are both high
* en stays out of this gate. The logic holds en low while it counts windows, and cal alone keeps
* up and dn off then. win sits nearest the output and cal is wide, so the window opens about as
* fast as it closes. With one-fin devices and win in the middle it opened 16 ps late at ss.
* The third stack device and its PMOS are held at vdd, so the window carries the charge that the
* trim's curvature register is fitted to. A two-input gate opens it sooner, about 1.7 % more charge
* at tt, which is one to two trim codes.
Ncalb_n1 calb win calb_x vss nmos_rvt l=20n nfin=1 ; one fin, the load that the combiner bench puts on win
Ncalb_n2 calb_x cal calb_y vss nmos_rvt l=20n nfin=3
Ncalb_n3 calb_y vdd vss vss nmos_rvt l=20n nfin=3
Ncalb_p1 calb cal vdd vdd pmos_rvt l=20n nfin=1
Ncalb_p2 calb win vdd vdd pmos_rvt l=20n nfin=1
Ncalb_p3 calb vdd vdd vdd pmos_rvt l=20n nfin=1
Ncalg_n calg calb vss vss nmos_rvt l=20n nfin=1
Ncalg_p calg calb vdd vdd pmos_rvt l=20n nfin=1

Npresetb_n presetb preset vss vss nmos_rvt l=20n nfin=2 ; drives the 8-fin PMOS gate
Npresetb_p presetb preset vdd vdd pmos_rvt l=20n nfin=2

* BIAS REFERENCE
* The resistor sets about 6 uA through eight leg units, 0.7 uA a unit. Every current of the
* pump scales with that unit, so Rbias alone moves the whole trim range; the leg counts set its shape.
Rbias legbias vss {66k*res_scale}
Nref1 legbias legbias vdd vdd pmos_rvt l=20n nfin=1
Nref2 legbias legbias vdd vdd pmos_rvt l=20n nfin=1
Nref3 legbias legbias vdd vdd pmos_rvt l=20n nfin=1
Nref4 legbias legbias vdd vdd pmos_rvt l=20n nfin=1
Nref5 legbias legbias vdd vdd pmos_rvt l=20n nfin=1
Nref6 legbias legbias vdd vdd pmos_rvt l=20n nfin=1
Nref7 legbias legbias vdd vdd pmos_rvt l=20n nfin=1
Nref8 legbias legbias vdd vdd pmos_rvt l=20n nfin=1

* TRIM LEGS
* A base of 13 units and switched legs of 1, 2, 4, 8 and 16 units feed the vbn diode.
* The base is 13 and not 16 because the legs lose current as vbn rises with the code.
Nbase1 vbn legbias vdd vdd pmos_rvt l=20n nfin=1
Nbase2 vbn legbias vdd vdd pmos_rvt l=20n nfin=1
Nbase3 vbn legbias vdd vdd pmos_rvt l=20n nfin=1
Nbase4 vbn legbias vdd vdd pmos_rvt l=20n nfin=1
Nbase5 vbn legbias vdd vdd pmos_rvt l=20n nfin=1
Nbase6 vbn legbias vdd vdd pmos_rvt l=20n nfin=1
Nbase7 vbn legbias vdd vdd pmos_rvt l=20n nfin=1
Nbase8 vbn legbias vdd vdd pmos_rvt l=20n nfin=1
Nbase9 vbn legbias vdd vdd pmos_rvt l=20n nfin=1
Nbase10 vbn legbias vdd vdd pmos_rvt l=20n nfin=1
Nbase11 vbn legbias vdd vdd pmos_rvt l=20n nfin=1
Nbase12 vbn legbias vdd vdd pmos_rvt l=20n nfin=1
Nbase13 vbn legbias vdd vdd pmos_rvt l=20n nfin=1

Ntrim0_leg1 leg0 legbias vdd vdd pmos_rvt l=20n nfin=1
Ntrim0_sw vbn trim0b leg0 vdd pmos_rvt l=20n nfin=1

Ntrim1_leg1 leg1 legbias vdd vdd pmos_rvt l=20n nfin=1
Ntrim1_leg2 leg1 legbias vdd vdd pmos_rvt l=20n nfin=1
Ntrim1_sw vbn trim1b leg1 vdd pmos_rvt l=20n nfin=1

Ntrim2_leg1 leg2 legbias vdd vdd pmos_rvt l=20n nfin=1
Ntrim2_leg2 leg2 legbias vdd vdd pmos_rvt l=20n nfin=1
Ntrim2_leg3 leg2 legbias vdd vdd pmos_rvt l=20n nfin=1
Ntrim2_leg4 leg2 legbias vdd vdd pmos_rvt l=20n nfin=1
Ntrim2_sw vbn trim2b leg2 vdd pmos_rvt l=20n nfin=1

Ntrim3_leg1 leg3 legbias vdd vdd pmos_rvt l=20n nfin=1
Ntrim3_leg2 leg3 legbias vdd vdd pmos_rvt l=20n nfin=1
Ntrim3_leg3 leg3 legbias vdd vdd pmos_rvt l=20n nfin=1
Ntrim3_leg4 leg3 legbias vdd vdd pmos_rvt l=20n nfin=1
Ntrim3_leg5 leg3 legbias vdd vdd pmos_rvt l=20n nfin=1
Ntrim3_leg6 leg3 legbias vdd vdd pmos_rvt l=20n nfin=1
Ntrim3_leg7 leg3 legbias vdd vdd pmos_rvt l=20n nfin=1
Ntrim3_leg8 leg3 legbias vdd vdd pmos_rvt l=20n nfin=1
Ntrim3_sw vbn trim3b leg3 vdd pmos_rvt l=20n nfin=2 ; switches keep a few mV at their leg's current

Ntrim4_leg1 leg4 legbias vdd vdd pmos_rvt l=20n nfin=1
Ntrim4_leg2 leg4 legbias vdd vdd pmos_rvt l=20n nfin=1
Ntrim4_leg3 leg4 legbias vdd vdd pmos_rvt l=20n nfin=1
Ntrim4_leg4 leg4 legbias vdd vdd pmos_rvt l=20n nfin=1
Ntrim4_leg5 leg4 legbias vdd vdd pmos_rvt l=20n nfin=1
Ntrim4_leg6 leg4 legbias vdd vdd pmos_rvt l=20n nfin=1
Ntrim4_leg7 leg4 legbias vdd vdd pmos_rvt l=20n nfin=1
Ntrim4_leg8 leg4 legbias vdd vdd pmos_rvt l=20n nfin=1
Ntrim4_leg9 leg4 legbias vdd vdd pmos_rvt l=20n nfin=1
Ntrim4_leg10 leg4 legbias vdd vdd pmos_rvt l=20n nfin=1
Ntrim4_leg11 leg4 legbias vdd vdd pmos_rvt l=20n nfin=1
Ntrim4_leg12 leg4 legbias vdd vdd pmos_rvt l=20n nfin=1
Ntrim4_leg13 leg4 legbias vdd vdd pmos_rvt l=20n nfin=1
Ntrim4_leg14 leg4 legbias vdd vdd pmos_rvt l=20n nfin=1
Ntrim4_leg15 leg4 legbias vdd vdd pmos_rvt l=20n nfin=1
Ntrim4_leg16 leg4 legbias vdd vdd pmos_rvt l=20n nfin=1
Ntrim4_sw vbn trim4b leg4 vdd pmos_rvt l=20n nfin=4

Ntrim0b_n trim0b trim0 vss vss nmos_rvt l=20n nfin=1
Ntrim0b_p trim0b trim0 vdd vdd pmos_rvt l=20n nfin=1
Ntrim1b_n trim1b trim1 vss vss nmos_rvt l=20n nfin=1
Ntrim1b_p trim1b trim1 vdd vdd pmos_rvt l=20n nfin=1
Ntrim2b_n trim2b trim2 vss vss nmos_rvt l=20n nfin=1
Ntrim2b_p trim2b trim2 vdd vdd pmos_rvt l=20n nfin=1
Ntrim3b_n trim3b trim3 vss vss nmos_rvt l=20n nfin=1
Ntrim3b_p trim3b trim3 vdd vdd pmos_rvt l=20n nfin=1
Ntrim4b_n trim4b trim4 vss vss nmos_rvt l=20n nfin=1
Ntrim4b_p trim4b trim4 vdd vdd pmos_rvt l=20n nfin=1

* SINK BIAS
* The diode carries Icp/2 through half the sink's width. Its bottom sits on vss, as the sink's does.
Nvbn1 vbn vbn vbn_x vss nmos_rvt l=20n nfin=8
Nvbn2 vbn_x vbn vss vss nmos_rvt l=20n nfin=8
Cvbn vbn vss {50f*cap_scale}

* SOURCE BIAS
* An open-loop Icp/4 into a quarter-size diode sets vbp, and the amplifiers trim it around that point.
Nvbpd1 vbp vbp vbpd_x vdd pmos_rvt l=20n nfin=6
Nvbpd2 vbpd_x vbp vdd vdd pmos_rvt l=20n nfin=6
Nvbps1 vbp vbn vbps_x vss nmos_rvt l=20n nfin=4
Nvbps2 vbps_x vbn vss vss nmos_rvt l=20n nfin=4
Cvbp vbp vdd {50f*cap_scale} ; to vdd, so Iup follows supply ripple less

* REPLICA
* A quarter of the pump with both steering devices on the vctrl side held on. The amplifiers
* hold its middle node at vctrl.
Nrep_p1 rep_px vbp vdd vdd pmos_rvt l=20n nfin=6
Nrep_p2 rep_ps vbp rep_px vdd pmos_rvt l=20n nfin=6
Nrep_psw replica vss rep_ps vdd pmos_slvt l=20n nfin=4
Nrep_nsw replica vdd rep_ns vss nmos_slvt l=20n nfin=2
Nrep_n2 rep_ns vbn rep_nx vss nmos_rvt l=20n nfin=4
Nrep_n1 rep_nx vbn vss vss nmos_rvt l=20n nfin=4
Creplica replica vss {100f*cap_scale} ; dominant pole of the matching loop

* MATCHING AMPLIFIER
* vctrl is sensed through a 5 ns low-pass. Without it a pump step moved vbp before the replica
* could follow and kicked the up current by 9 %. The capacitor is small because it shares the
* filter's charge: 200 fF took a quarter of each correction over the next few cycles.
Rsense vctrl sense {250k*res_scale}
Csense sense vss {20f*cap_scale}
* Two complementary pairs cover 0.22 to 0.45 V between them, and both push current into the vbp diode.
Nota_ntail ota_ns vbn vss vss nmos_rvt l=20n nfin=2 ; tail follows Icp
Nota_na ota_nm replica ota_ns vss nmos_slvt l=20n nfin=2 ; slvt leaves the tail headroom down to about 0.3 V in
Nota_nb vbp sense ota_ns vss nmos_slvt l=20n nfin=2
* Each mirror device is a stack of two. With single devices the mirror's output sat 0.1 V from
* its diode, and the offset that this left held the replica 8 to 20 mV below vctrl at ss.
Nota_pm1a ota_nm ota_nm ota_nmx vdd pmos_rvt l=20n nfin=2
Nota_pm1b ota_nmx ota_nm vdd vdd pmos_rvt l=20n nfin=2
Nota_pm2a vbp ota_nm ota_nmy vdd pmos_rvt l=20n nfin=2
Nota_pm2b ota_nmy ota_nm vdd vdd pmos_rvt l=20n nfin=2

Nota_ptail ota_ps legbias vdd vdd pmos_rvt l=20n nfin=8 ; eight leg units, about 5 uA
Nota_pa ota_pm replica ota_ps vdd pmos_slvt l=20n nfin=2 ; slvt leaves the tail headroom up to about 0.4 V in
Nota_pb vbp sense ota_ps vdd pmos_slvt l=20n nfin=2
Nota_nm1a ota_pm ota_pm ota_pmx vss nmos_rvt l=20n nfin=2 ; stacked like the mirror above
Nota_nm1b ota_pmx ota_pm vss vss nmos_rvt l=20n nfin=2
Nota_nm2a vbp ota_pm ota_pmy vss nmos_rvt l=20n nfin=2
Nota_nm2b ota_pmy ota_pm vss vss nmos_rvt l=20n nfin=2

* DUMMY BUFFER
* A follower holds the dummy node at vctrl, so a source sees the same voltage in either
* branch and its tail node does not move when it is steered. Idle, the source and sink
* currents meet there and the buffer carries only their difference. The steering devices
* run at a few tens of mV across, so each mV between the two branches costs charge.
Nbuf_ntail2 buf_ns vbn buf_nx vss nmos_rvt l=20n nfin=4 ; stacked as the sink, Icp/4
Nbuf_ntail1 buf_nx vbn vss vss nmos_rvt l=20n nfin=4
* Each input is a stack of two. A single device moved the pair by several mV with the
* 0.1 V between its two drains at the ends of the window.
Nbuf_na2 buf_nm vctrl buf_na vss nmos_slvt l=20n nfin=4 ; slvt for input down to about 0.3 V
Nbuf_na1 buf_na vctrl buf_ns vss nmos_slvt l=20n nfin=4
Nbuf_nb2 dummy dummy buf_nb vss nmos_slvt l=20n nfin=4
Nbuf_nb1 buf_nb dummy buf_ns vss nmos_slvt l=20n nfin=4
* slvt mirrors put their diodes near the middle of the window, where the pair's drains then match
Nbuf_pm1a buf_nm buf_nm buf_nmx vdd pmos_slvt l=20n nfin=4
Nbuf_pm1b buf_nmx buf_nm vdd vdd pmos_slvt l=20n nfin=4
Nbuf_pm2a dummy buf_nm buf_nmy vdd pmos_slvt l=20n nfin=4
Nbuf_pm2b buf_nmy buf_nm vdd vdd pmos_slvt l=20n nfin=4
Nbuf_ptail buf_ps legbias vdd vdd pmos_rvt l=20n nfin=8 ; eight leg units, about 5 uA
Nbuf_pa2 buf_pm vctrl buf_pa vdd pmos_slvt l=20n nfin=4 ; slvt for input up to about 0.4 V
Nbuf_pa1 buf_pa vctrl buf_ps vdd pmos_slvt l=20n nfin=4
Nbuf_pb2 dummy dummy buf_pb vdd pmos_slvt l=20n nfin=4
Nbuf_pb1 buf_pb dummy buf_ps vdd pmos_slvt l=20n nfin=4
Nbuf_nm1a buf_pm buf_pm buf_pmx vss nmos_slvt l=20n nfin=4
Nbuf_nm1b buf_pmx buf_pm vss vss nmos_slvt l=20n nfin=4
Nbuf_nm2a dummy buf_pm buf_pmy vss nmos_slvt l=20n nfin=4
Nbuf_nm2b buf_pmy buf_pm vss vss nmos_slvt l=20n nfin=4
Cdummy dummy vss {100f*cap_scale} ; about 10 mV for a one-sided 30 ps pulse at 35 uA

* PUMP
* Sources and sinks are two stacked devices, at about 1.7 uA a fin for the sources and
* 2.5 uA a fin for the sinks, for a low knee at 0.665 V. Each always runs and a pair of
* steering devices sends its current to vctrl or to the dummy node.
Nup_1 up_x vbp vdd vdd pmos_rvt l=20n nfin=24
Nup_2 up_s vbp up_x vdd pmos_rvt l=20n nfin=24
Nup_on vctrl upg_on up_s vdd pmos_slvt l=20n nfin=16 ; slvt and 16 fins, its gate drive is only vctrl; 12 fins lost 1.5 % at 0.45 V at ss
Nup_off dummy upg_off up_s vdd pmos_slvt l=20n nfin=16 ; matches the vctrl branch
Ndn_on vctrl dng_on dn_s vss nmos_slvt l=20n nfin=8 ; slvt, its gate sees only vdd less vctrl at the bottom
Ndn_off dummy dng_off dn_s vss nmos_slvt l=20n nfin=8
Ndn_2 dn_s vbn dn_x vss nmos_rvt l=20n nfin=16
Ndn_1 dn_x vbn vss vss nmos_rvt l=20n nfin=16

* INJECTION DUMMIES
* Half-size devices shorted across vctrl on the opposite phase take back the channel charge
* and gate feedthrough of the vctrl-side steering devices.
Nup_comp vctrl upg_off vctrl vdd pmos_slvt l=20n nfin=8 ; half of 16
Ndn_comp vctrl dng_off vctrl vss nmos_slvt l=20n nfin=4 ; half of 8

* CALIBRATION SINK
* One eighth of the sink. No switch sits in its path, as in the sink itself: the lower
* device's gate is switched between vbn and vss. The upper one stays on vbn, so the node
* between them does not float; with both gates switched the idle pump had no operating
* point at ff.
Ncal_2 vctrl vbn cal_x vss nmos_rvt l=20n nfin=2
Ncal_1 cal_x calbias vss vss nmos_rvt l=20n nfin=2
Ncalbias_n vbn calg calbias vss nmos_slvt l=20n nfin=4 ; slvt and 4 fins, so the gate reaches vbn within about 10 ps
Ncalbias_p vbn calb calbias vdd pmos_slvt l=20n nfin=4
Ncalbias_off calbias calb vss vss nmos_rvt l=20n nfin=1

* PRESET
* slvt, because rvt devices sit near threshold at Vmid. Off, both gates are driven beyond
* their terminals, so they leak no more than rvt.
Npreset_n vctrl preset vmid vss nmos_slvt l=20n nfin=8 ; settles 1 pF within 20 ns at ss
Npreset_p vctrl presetb vmid vdd pmos_slvt l=20n nfin=8

* LOOP FILTER
Cf vctrl vss {CF*cap_scale}

* WIRE LOADS
Cw_enb enb vss {wire_cap}
Cw_run run vss {wire_cap}
Cw_run_x run_x vss {wire_cap}
Cw_upb upb vss {wire_cap}
Cw_upb_x upb_x vss {wire_cap}
Cw_dnb dnb vss {wire_cap}
Cw_dnb_x dnb_x vss {wire_cap}
Cw_calb calb vss {wire_cap}
Cw_calb_x calb_x vss {wire_cap}
Cw_calb_y calb_y vss {wire_cap}
Cw_calg calg vss {wire_cap}
Cw_presetb presetb vss {wire_cap}
Cw_legbias legbias vss {wire_cap}
Cw_leg0 leg0 vss {wire_cap}
Cw_leg1 leg1 vss {wire_cap}
Cw_leg2 leg2 vss {wire_cap}
Cw_leg3 leg3 vss {wire_cap}
Cw_leg4 leg4 vss {wire_cap}
Cw_trim0b trim0b vss {wire_cap}
Cw_trim1b trim1b vss {wire_cap}
Cw_trim2b trim2b vss {wire_cap}
Cw_trim3b trim3b vss {wire_cap}
Cw_trim4b trim4b vss {wire_cap}
Cw_vbn vbn vss {wire_cap}
Cw_vbn_x vbn_x vss {wire_cap}
Cw_vbp vbp vss {wire_cap}
Cw_vbpd_x vbpd_x vss {wire_cap}
Cw_vbps_x vbps_x vss {wire_cap}
Cw_rep_ps rep_ps vss {wire_cap}
Cw_rep_px rep_px vss {wire_cap}
Cw_replica replica vss {wire_cap}
Cw_sense sense vss {wire_cap}
Cw_rep_nx rep_nx vss {wire_cap}
Cw_rep_ns rep_ns vss {wire_cap}
Cw_ota_ns ota_ns vss {wire_cap}
Cw_ota_nm ota_nm vss {wire_cap}
Cw_ota_ps ota_ps vss {wire_cap}
Cw_ota_pm ota_pm vss {wire_cap}
Cw_ota_nmx ota_nmx vss {wire_cap}
Cw_ota_nmy ota_nmy vss {wire_cap}
Cw_ota_pmx ota_pmx vss {wire_cap}
Cw_ota_pmy ota_pmy vss {wire_cap}
Cw_up_s up_s vss {wire_cap}
Cw_up_x up_x vss {wire_cap}
Cw_dn_x dn_x vss {wire_cap}
Cw_dn_s dn_s vss {wire_cap}
Cw_cal_x cal_x vss {wire_cap}
Cw_calbias calbias vss {wire_cap}
Cw_ua ua vss {wire_cap}
Cw_ub ub vss {wire_cap}
Cw_da da vss {wire_cap}
Cw_db db vss {wire_cap}
Cw_upg_on upg_on vss {wire_cap}
Cw_upg_off upg_off vss {wire_cap}
Cw_dng_on dng_on vss {wire_cap}
Cw_dng_off dng_off vss {wire_cap}
Cw_buf_ns buf_ns vss {wire_cap}
Cw_buf_nx buf_nx vss {wire_cap}
Cw_buf_na buf_na vss {wire_cap}
Cw_buf_nb buf_nb vss {wire_cap}
Cw_buf_pa buf_pa vss {wire_cap}
Cw_buf_pb buf_pb vss {wire_cap}
Cw_buf_nm buf_nm vss {wire_cap}
Cw_dummy dummy vss {wire_cap}
Cw_buf_ps buf_ps vss {wire_cap}
Cw_buf_pm buf_pm vss {wire_cap}
Cw_buf_nmx buf_nmx vss {wire_cap}
Cw_buf_nmy buf_nmy vss {wire_cap}
Cw_buf_pmx buf_pmx vss {wire_cap}
Cw_buf_pmy buf_pmy vss {wire_cap}
Cw_vctrl vctrl vss {wire_cap}

.ends charge_pump
