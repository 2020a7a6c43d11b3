.subckt vctrl_window vctrl lo hi vdd vss

* THRESHOLD DIVIDER
* Each comparator switches a small segment at the foot of the divider, which gives about
* 10 mV of hysteresis. The other threshold moves too, which does not matter because the
* two flags are never close to each other.
Rtop vdd ref_hi {546k*res_scale}
Rmid ref_hi ref_lo {359k*res_scale}
Rbot ref_lo foot_lo {445k*res_scale}
Rhyst_lo foot_lo foot_hi {31.6k*res_scale}
Rhyst_hi foot_hi vss {49.5k*res_scale}
* tap decoupling keeps supply and gate kickback off the thresholds
Cref_hi ref_hi vss {20f*cap_scale}
Cref_lo ref_lo vss {20f*cap_scale}
* NMOS switches only, so both sit near vss with full gate drive
Nhyst_lo foot_lo lo_b foot_hi vss nmos_rvt l=20n nfin=2
Nhyst_hi foot_hi hi vss vss nmos_rvt l=20n nfin=2

* BIAS
Nbias_p pbias pbias vdd vdd pmos_rvt l=20n nfin=1
Rbias pbias nbias {750k*res_scale}
Nbias_n nbias nbias vss vss nmos_rvt l=20n nfin=1

* HIGH COMPARATOR
* NMOS pair because the input sits near 0.42 V
* Pair and load are four instances each, which halves the offset from vt_sigma.
Ntail_hi tail_hi nbias vss vss nmos_rvt l=20n nfin=1
Ninp_hi_1 sense_hi vctrl tail_hi vss nmos_rvt l=20n nfin=1
Ninp_hi_2 sense_hi vctrl tail_hi vss nmos_rvt l=20n nfin=1
Ninp_hi_3 sense_hi vctrl tail_hi vss nmos_rvt l=20n nfin=1
Ninp_hi_4 sense_hi vctrl tail_hi vss nmos_rvt l=20n nfin=1
Ninn_hi_1 amp_hi ref_hi tail_hi vss nmos_rvt l=20n nfin=1
Ninn_hi_2 amp_hi ref_hi tail_hi vss nmos_rvt l=20n nfin=1
Ninn_hi_3 amp_hi ref_hi tail_hi vss nmos_rvt l=20n nfin=1
Ninn_hi_4 amp_hi ref_hi tail_hi vss nmos_rvt l=20n nfin=1
Nload_hi1_1 sense_hi sense_hi vdd vdd pmos_rvt l=20n nfin=1
Nload_hi1_2 sense_hi sense_hi vdd vdd pmos_rvt l=20n nfin=1
Nload_hi1_3 sense_hi sense_hi vdd vdd pmos_rvt l=20n nfin=1
Nload_hi1_4 sense_hi sense_hi vdd vdd pmos_rvt l=20n nfin=1
Nload_hi2_1 amp_hi sense_hi vdd vdd pmos_rvt l=20n nfin=1
Nload_hi2_2 amp_hi sense_hi vdd vdd pmos_rvt l=20n nfin=1
Nload_hi2_3 amp_hi sense_hi vdd vdd pmos_rvt l=20n nfin=1
Nload_hi2_4 amp_hi sense_hi vdd vdd pmos_rvt l=20n nfin=1
Ngain_hi_p stage_hi amp_hi vdd vdd pmos_rvt l=20n nfin=1
Ngain_hi_n stage_hi nbias vss vss nmos_rvt l=20n nfin=1
Nout_hi_n hi stage_hi vss vss nmos_rvt l=20n nfin=1
Nout_hi_p hi stage_hi vdd vdd pmos_rvt l=20n nfin=1

* LOW COMPARATOR
* PMOS pair because an NMOS pair has almost no overdrive at 0.25 V
Ntail_lo tail_lo pbias vdd vdd pmos_rvt l=20n nfin=1
Ninp_lo_1 amp_lo vctrl tail_lo vdd pmos_rvt l=20n nfin=1
Ninp_lo_2 amp_lo vctrl tail_lo vdd pmos_rvt l=20n nfin=1
Ninp_lo_3 amp_lo vctrl tail_lo vdd pmos_rvt l=20n nfin=1
Ninp_lo_4 amp_lo vctrl tail_lo vdd pmos_rvt l=20n nfin=1
Ninn_lo_1 sense_lo ref_lo tail_lo vdd pmos_rvt l=20n nfin=1
Ninn_lo_2 sense_lo ref_lo tail_lo vdd pmos_rvt l=20n nfin=1
Ninn_lo_3 sense_lo ref_lo tail_lo vdd pmos_rvt l=20n nfin=1
Ninn_lo_4 sense_lo ref_lo tail_lo vdd pmos_rvt l=20n nfin=1
Nload_lo1_1 sense_lo sense_lo vss vss nmos_rvt l=20n nfin=1
Nload_lo1_2 sense_lo sense_lo vss vss nmos_rvt l=20n nfin=1
Nload_lo1_3 sense_lo sense_lo vss vss nmos_rvt l=20n nfin=1
Nload_lo1_4 sense_lo sense_lo vss vss nmos_rvt l=20n nfin=1
Nload_lo2_1 amp_lo sense_lo vss vss nmos_rvt l=20n nfin=1
Nload_lo2_2 amp_lo sense_lo vss vss nmos_rvt l=20n nfin=1
Nload_lo2_3 amp_lo sense_lo vss vss nmos_rvt l=20n nfin=1
Nload_lo2_4 amp_lo sense_lo vss vss nmos_rvt l=20n nfin=1
Ngain_lo_n lo_b amp_lo vss vss nmos_rvt l=20n nfin=1
Ngain_lo_p lo_b pbias vdd vdd pmos_rvt l=20n nfin=1
Nout_lo_n lo lo_b vss vss nmos_rvt l=20n nfin=1
Nout_lo_p lo lo_b vdd vdd pmos_rvt l=20n nfin=1

* WIRE LOADS
Cw_ref_hi ref_hi vss {wire_cap}
Cw_ref_lo ref_lo vss {wire_cap}
Cw_foot_lo foot_lo vss {wire_cap}
Cw_foot_hi foot_hi vss {wire_cap}
Cw_pbias pbias vss {wire_cap}
Cw_nbias nbias vss {wire_cap}
Cw_tail_hi tail_hi vss {wire_cap}
Cw_sense_hi sense_hi vss {wire_cap}
Cw_amp_hi amp_hi vss {wire_cap}
Cw_stage_hi stage_hi vss {wire_cap}
Cw_hi hi vss {wire_cap}
Cw_tail_lo tail_lo vss {wire_cap}
Cw_sense_lo sense_lo vss {wire_cap}
Cw_amp_lo amp_lo vss {wire_cap}
Cw_lo_b lo_b vss {wire_cap}
Cw_lo lo vss {wire_cap}
.ends vctrl_window
