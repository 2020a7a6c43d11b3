.subckt vctrl_window vctrl lo hi vdd vss

* THRESHOLD DIVIDER
* Each comparator switches a small segment at the foot of the divider, which gives about
* 10 mV of hysteresis. The other threshold moves too, which does not matter because the
* two flags are never close to each other.
Rtop vdd ref_hi {567k*res_scale}
Rmid ref_hi ref_lo {366k*res_scale}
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
* Two tail fins carry twice the bias current, so each side of the pair carries the bias current.
Ntail_hi tail_hi nbias vss vss nmos_rvt l=20n nfin=2

* pair of 24 fins a side, 2 mV of the threshold's sigma at vt_sigma a fin
Ninp_hi sense_hi vctrl tail_hi vss nmos_rvt l=20n nfin=24
Ninn_hi amp_hi ref_hi tail_hi vss nmos_rvt l=20n nfin=24

* DEGENERATED MIRROR
* The source resistors drop about 60 mV, which cuts the load's share of the offset about
* threefold in weak inversion. Low-threshold loads keep the pair in saturation at 0.665 V.
Rdeg_hi1 vdd deg_sense_hi {300k*res_scale}
Rdeg_hi2 vdd deg_amp_hi {300k*res_scale}
Nload_hi1 sense_hi sense_hi deg_sense_hi vdd pmos_lvt l=20n nfin=8
Nload_hi2 amp_hi sense_hi deg_amp_hi vdd pmos_lvt l=20n nfin=8

* GAIN AND OUTPUT
* The gain device is a double copy of one load half, so it carries twice the branch current at
* balance and meets the two-fin current source without a systematic offset.
Rgain_hi vdd deg_gain_hi {150k*res_scale}
Ngain_hi_p stage_hi amp_hi deg_gain_hi vdd pmos_lvt l=20n nfin=16
Ngain_hi_n stage_hi nbias vss vss nmos_rvt l=20n nfin=2
Nout_hi_n hi stage_hi vss vss nmos_rvt l=20n nfin=1
Nout_hi_p hi stage_hi vdd vdd pmos_rvt l=20n nfin=1

* LOW COMPARATOR
* PMOS pair because an NMOS pair has almost no overdrive at 0.25 V
Ntail_lo tail_lo pbias vdd vdd pmos_rvt l=20n nfin=2
Ninp_lo amp_lo vctrl tail_lo vdd pmos_rvt l=20n nfin=24
Ninn_lo sense_lo ref_lo tail_lo vdd pmos_rvt l=20n nfin=24

* DEGENERATED MIRROR
Rdeg_lo1 deg_sense_lo vss {300k*res_scale}
Rdeg_lo2 deg_amp_lo vss {300k*res_scale}
Nload_lo1 sense_lo sense_lo deg_sense_lo vss nmos_lvt l=20n nfin=8
Nload_lo2 amp_lo sense_lo deg_amp_lo vss nmos_lvt l=20n nfin=8

* GAIN AND OUTPUT
Rgain_lo deg_gain_lo vss {150k*res_scale}
Ngain_lo_n lo_b amp_lo deg_gain_lo vss nmos_lvt l=20n nfin=16
Ngain_lo_p lo_b pbias vdd vdd pmos_rvt l=20n nfin=2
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
Cw_deg_sense_hi deg_sense_hi vss {wire_cap}
Cw_deg_amp_hi deg_amp_hi vss {wire_cap}
Cw_deg_gain_hi deg_gain_hi vss {wire_cap}
Cw_deg_sense_lo deg_sense_lo vss {wire_cap}
Cw_deg_amp_lo deg_amp_lo vss {wire_cap}
Cw_deg_gain_lo deg_gain_lo vss {wire_cap}
.ends vctrl_window
