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

* pair of 24 one-fin slices a side, about 2 mV of the threshold's sigma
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

* SLICED FORM
* The same comparators with the pair, tails, mirrors and current sources as one-fin slices,
* each drawing its own threshold offset. A sign-off netlist carries only vctrl_window, and
* the offset deck moves each merged device of it by vt_sigma over the root of its slice count.
.subckt vctrl_window_sliced vctrl lo hi vdd vss

* THRESHOLD DIVIDER
Rtop vdd ref_hi {567k*res_scale}
Rmid ref_hi ref_lo {366k*res_scale}
Rbot ref_lo foot_lo {445k*res_scale}
Rhyst_lo foot_lo foot_hi {31.6k*res_scale}
Rhyst_hi foot_hi vss {49.5k*res_scale}
Cref_hi ref_hi vss {20f*cap_scale}
Cref_lo ref_lo vss {20f*cap_scale}
Nhyst_lo foot_lo lo_b foot_hi vss nmos_rvt l=20n nfin=2
Nhyst_hi foot_hi hi vss vss nmos_rvt l=20n nfin=2

* BIAS
Nbias_p pbias pbias vdd vdd pmos_rvt l=20n nfin=1
Rbias pbias nbias {750k*res_scale}
Nbias_n nbias nbias vss vss nmos_rvt l=20n nfin=1

* HIGH COMPARATOR
Ntail_hi_1 tail_hi nbias vss vss nmos_rvt l=20n nfin=1
Ntail_hi_2 tail_hi nbias vss vss nmos_rvt l=20n nfin=1

Ninp_hi_1 sense_hi vctrl tail_hi vss nmos_rvt l=20n nfin=1
Ninp_hi_2 sense_hi vctrl tail_hi vss nmos_rvt l=20n nfin=1
Ninp_hi_3 sense_hi vctrl tail_hi vss nmos_rvt l=20n nfin=1
Ninp_hi_4 sense_hi vctrl tail_hi vss nmos_rvt l=20n nfin=1
Ninp_hi_5 sense_hi vctrl tail_hi vss nmos_rvt l=20n nfin=1
Ninp_hi_6 sense_hi vctrl tail_hi vss nmos_rvt l=20n nfin=1
Ninp_hi_7 sense_hi vctrl tail_hi vss nmos_rvt l=20n nfin=1
Ninp_hi_8 sense_hi vctrl tail_hi vss nmos_rvt l=20n nfin=1
Ninp_hi_9 sense_hi vctrl tail_hi vss nmos_rvt l=20n nfin=1
Ninp_hi_10 sense_hi vctrl tail_hi vss nmos_rvt l=20n nfin=1
Ninp_hi_11 sense_hi vctrl tail_hi vss nmos_rvt l=20n nfin=1
Ninp_hi_12 sense_hi vctrl tail_hi vss nmos_rvt l=20n nfin=1
Ninp_hi_13 sense_hi vctrl tail_hi vss nmos_rvt l=20n nfin=1
Ninp_hi_14 sense_hi vctrl tail_hi vss nmos_rvt l=20n nfin=1
Ninp_hi_15 sense_hi vctrl tail_hi vss nmos_rvt l=20n nfin=1
Ninp_hi_16 sense_hi vctrl tail_hi vss nmos_rvt l=20n nfin=1
Ninp_hi_17 sense_hi vctrl tail_hi vss nmos_rvt l=20n nfin=1
Ninp_hi_18 sense_hi vctrl tail_hi vss nmos_rvt l=20n nfin=1
Ninp_hi_19 sense_hi vctrl tail_hi vss nmos_rvt l=20n nfin=1
Ninp_hi_20 sense_hi vctrl tail_hi vss nmos_rvt l=20n nfin=1
Ninp_hi_21 sense_hi vctrl tail_hi vss nmos_rvt l=20n nfin=1
Ninp_hi_22 sense_hi vctrl tail_hi vss nmos_rvt l=20n nfin=1
Ninp_hi_23 sense_hi vctrl tail_hi vss nmos_rvt l=20n nfin=1
Ninp_hi_24 sense_hi vctrl tail_hi vss nmos_rvt l=20n nfin=1
Ninn_hi_1 amp_hi ref_hi tail_hi vss nmos_rvt l=20n nfin=1
Ninn_hi_2 amp_hi ref_hi tail_hi vss nmos_rvt l=20n nfin=1
Ninn_hi_3 amp_hi ref_hi tail_hi vss nmos_rvt l=20n nfin=1
Ninn_hi_4 amp_hi ref_hi tail_hi vss nmos_rvt l=20n nfin=1
Ninn_hi_5 amp_hi ref_hi tail_hi vss nmos_rvt l=20n nfin=1
Ninn_hi_6 amp_hi ref_hi tail_hi vss nmos_rvt l=20n nfin=1
Ninn_hi_7 amp_hi ref_hi tail_hi vss nmos_rvt l=20n nfin=1
Ninn_hi_8 amp_hi ref_hi tail_hi vss nmos_rvt l=20n nfin=1
Ninn_hi_9 amp_hi ref_hi tail_hi vss nmos_rvt l=20n nfin=1
Ninn_hi_10 amp_hi ref_hi tail_hi vss nmos_rvt l=20n nfin=1
Ninn_hi_11 amp_hi ref_hi tail_hi vss nmos_rvt l=20n nfin=1
Ninn_hi_12 amp_hi ref_hi tail_hi vss nmos_rvt l=20n nfin=1
Ninn_hi_13 amp_hi ref_hi tail_hi vss nmos_rvt l=20n nfin=1
Ninn_hi_14 amp_hi ref_hi tail_hi vss nmos_rvt l=20n nfin=1
Ninn_hi_15 amp_hi ref_hi tail_hi vss nmos_rvt l=20n nfin=1
Ninn_hi_16 amp_hi ref_hi tail_hi vss nmos_rvt l=20n nfin=1
Ninn_hi_17 amp_hi ref_hi tail_hi vss nmos_rvt l=20n nfin=1
Ninn_hi_18 amp_hi ref_hi tail_hi vss nmos_rvt l=20n nfin=1
Ninn_hi_19 amp_hi ref_hi tail_hi vss nmos_rvt l=20n nfin=1
Ninn_hi_20 amp_hi ref_hi tail_hi vss nmos_rvt l=20n nfin=1
Ninn_hi_21 amp_hi ref_hi tail_hi vss nmos_rvt l=20n nfin=1
Ninn_hi_22 amp_hi ref_hi tail_hi vss nmos_rvt l=20n nfin=1
Ninn_hi_23 amp_hi ref_hi tail_hi vss nmos_rvt l=20n nfin=1
Ninn_hi_24 amp_hi ref_hi tail_hi vss nmos_rvt l=20n nfin=1

* DEGENERATED MIRROR
Rdeg_hi1 vdd deg_sense_hi {300k*res_scale}
Rdeg_hi2 vdd deg_amp_hi {300k*res_scale}
Nload_hi1_1 sense_hi sense_hi deg_sense_hi vdd pmos_lvt l=20n nfin=1
Nload_hi1_2 sense_hi sense_hi deg_sense_hi vdd pmos_lvt l=20n nfin=1
Nload_hi1_3 sense_hi sense_hi deg_sense_hi vdd pmos_lvt l=20n nfin=1
Nload_hi1_4 sense_hi sense_hi deg_sense_hi vdd pmos_lvt l=20n nfin=1
Nload_hi1_5 sense_hi sense_hi deg_sense_hi vdd pmos_lvt l=20n nfin=1
Nload_hi1_6 sense_hi sense_hi deg_sense_hi vdd pmos_lvt l=20n nfin=1
Nload_hi1_7 sense_hi sense_hi deg_sense_hi vdd pmos_lvt l=20n nfin=1
Nload_hi1_8 sense_hi sense_hi deg_sense_hi vdd pmos_lvt l=20n nfin=1
Nload_hi2_1 amp_hi sense_hi deg_amp_hi vdd pmos_lvt l=20n nfin=1
Nload_hi2_2 amp_hi sense_hi deg_amp_hi vdd pmos_lvt l=20n nfin=1
Nload_hi2_3 amp_hi sense_hi deg_amp_hi vdd pmos_lvt l=20n nfin=1
Nload_hi2_4 amp_hi sense_hi deg_amp_hi vdd pmos_lvt l=20n nfin=1
Nload_hi2_5 amp_hi sense_hi deg_amp_hi vdd pmos_lvt l=20n nfin=1
Nload_hi2_6 amp_hi sense_hi deg_amp_hi vdd pmos_lvt l=20n nfin=1
Nload_hi2_7 amp_hi sense_hi deg_amp_hi vdd pmos_lvt l=20n nfin=1
Nload_hi2_8 amp_hi sense_hi deg_amp_hi vdd pmos_lvt l=20n nfin=1

* GAIN AND OUTPUT
Rgain_hi vdd deg_gain_hi {150k*res_scale}
Ngain_hi_p stage_hi amp_hi deg_gain_hi vdd pmos_lvt l=20n nfin=16
Ngain_hi_n_1 stage_hi nbias vss vss nmos_rvt l=20n nfin=1
Ngain_hi_n_2 stage_hi nbias vss vss nmos_rvt l=20n nfin=1
Nout_hi_n hi stage_hi vss vss nmos_rvt l=20n nfin=1
Nout_hi_p hi stage_hi vdd vdd pmos_rvt l=20n nfin=1

* LOW COMPARATOR
Ntail_lo_1 tail_lo pbias vdd vdd pmos_rvt l=20n nfin=1
Ntail_lo_2 tail_lo pbias vdd vdd pmos_rvt l=20n nfin=1
Ninp_lo_1 amp_lo vctrl tail_lo vdd pmos_rvt l=20n nfin=1
Ninp_lo_2 amp_lo vctrl tail_lo vdd pmos_rvt l=20n nfin=1
Ninp_lo_3 amp_lo vctrl tail_lo vdd pmos_rvt l=20n nfin=1
Ninp_lo_4 amp_lo vctrl tail_lo vdd pmos_rvt l=20n nfin=1
Ninp_lo_5 amp_lo vctrl tail_lo vdd pmos_rvt l=20n nfin=1
Ninp_lo_6 amp_lo vctrl tail_lo vdd pmos_rvt l=20n nfin=1
Ninp_lo_7 amp_lo vctrl tail_lo vdd pmos_rvt l=20n nfin=1
Ninp_lo_8 amp_lo vctrl tail_lo vdd pmos_rvt l=20n nfin=1
Ninp_lo_9 amp_lo vctrl tail_lo vdd pmos_rvt l=20n nfin=1
Ninp_lo_10 amp_lo vctrl tail_lo vdd pmos_rvt l=20n nfin=1
Ninp_lo_11 amp_lo vctrl tail_lo vdd pmos_rvt l=20n nfin=1
Ninp_lo_12 amp_lo vctrl tail_lo vdd pmos_rvt l=20n nfin=1
Ninp_lo_13 amp_lo vctrl tail_lo vdd pmos_rvt l=20n nfin=1
Ninp_lo_14 amp_lo vctrl tail_lo vdd pmos_rvt l=20n nfin=1
Ninp_lo_15 amp_lo vctrl tail_lo vdd pmos_rvt l=20n nfin=1
Ninp_lo_16 amp_lo vctrl tail_lo vdd pmos_rvt l=20n nfin=1
Ninp_lo_17 amp_lo vctrl tail_lo vdd pmos_rvt l=20n nfin=1
Ninp_lo_18 amp_lo vctrl tail_lo vdd pmos_rvt l=20n nfin=1
Ninp_lo_19 amp_lo vctrl tail_lo vdd pmos_rvt l=20n nfin=1
Ninp_lo_20 amp_lo vctrl tail_lo vdd pmos_rvt l=20n nfin=1
Ninp_lo_21 amp_lo vctrl tail_lo vdd pmos_rvt l=20n nfin=1
Ninp_lo_22 amp_lo vctrl tail_lo vdd pmos_rvt l=20n nfin=1
Ninp_lo_23 amp_lo vctrl tail_lo vdd pmos_rvt l=20n nfin=1
Ninp_lo_24 amp_lo vctrl tail_lo vdd pmos_rvt l=20n nfin=1
Ninn_lo_1 sense_lo ref_lo tail_lo vdd pmos_rvt l=20n nfin=1
Ninn_lo_2 sense_lo ref_lo tail_lo vdd pmos_rvt l=20n nfin=1
Ninn_lo_3 sense_lo ref_lo tail_lo vdd pmos_rvt l=20n nfin=1
Ninn_lo_4 sense_lo ref_lo tail_lo vdd pmos_rvt l=20n nfin=1
Ninn_lo_5 sense_lo ref_lo tail_lo vdd pmos_rvt l=20n nfin=1
Ninn_lo_6 sense_lo ref_lo tail_lo vdd pmos_rvt l=20n nfin=1
Ninn_lo_7 sense_lo ref_lo tail_lo vdd pmos_rvt l=20n nfin=1
Ninn_lo_8 sense_lo ref_lo tail_lo vdd pmos_rvt l=20n nfin=1
Ninn_lo_9 sense_lo ref_lo tail_lo vdd pmos_rvt l=20n nfin=1
Ninn_lo_10 sense_lo ref_lo tail_lo vdd pmos_rvt l=20n nfin=1
Ninn_lo_11 sense_lo ref_lo tail_lo vdd pmos_rvt l=20n nfin=1
Ninn_lo_12 sense_lo ref_lo tail_lo vdd pmos_rvt l=20n nfin=1
Ninn_lo_13 sense_lo ref_lo tail_lo vdd pmos_rvt l=20n nfin=1
Ninn_lo_14 sense_lo ref_lo tail_lo vdd pmos_rvt l=20n nfin=1
Ninn_lo_15 sense_lo ref_lo tail_lo vdd pmos_rvt l=20n nfin=1
Ninn_lo_16 sense_lo ref_lo tail_lo vdd pmos_rvt l=20n nfin=1
Ninn_lo_17 sense_lo ref_lo tail_lo vdd pmos_rvt l=20n nfin=1
Ninn_lo_18 sense_lo ref_lo tail_lo vdd pmos_rvt l=20n nfin=1
Ninn_lo_19 sense_lo ref_lo tail_lo vdd pmos_rvt l=20n nfin=1
Ninn_lo_20 sense_lo ref_lo tail_lo vdd pmos_rvt l=20n nfin=1
Ninn_lo_21 sense_lo ref_lo tail_lo vdd pmos_rvt l=20n nfin=1
Ninn_lo_22 sense_lo ref_lo tail_lo vdd pmos_rvt l=20n nfin=1
Ninn_lo_23 sense_lo ref_lo tail_lo vdd pmos_rvt l=20n nfin=1
Ninn_lo_24 sense_lo ref_lo tail_lo vdd pmos_rvt l=20n nfin=1

* DEGENERATED MIRROR
Rdeg_lo1 deg_sense_lo vss {300k*res_scale}
Rdeg_lo2 deg_amp_lo vss {300k*res_scale}
Nload_lo1_1 sense_lo sense_lo deg_sense_lo vss nmos_lvt l=20n nfin=1
Nload_lo1_2 sense_lo sense_lo deg_sense_lo vss nmos_lvt l=20n nfin=1
Nload_lo1_3 sense_lo sense_lo deg_sense_lo vss nmos_lvt l=20n nfin=1
Nload_lo1_4 sense_lo sense_lo deg_sense_lo vss nmos_lvt l=20n nfin=1
Nload_lo1_5 sense_lo sense_lo deg_sense_lo vss nmos_lvt l=20n nfin=1
Nload_lo1_6 sense_lo sense_lo deg_sense_lo vss nmos_lvt l=20n nfin=1
Nload_lo1_7 sense_lo sense_lo deg_sense_lo vss nmos_lvt l=20n nfin=1
Nload_lo1_8 sense_lo sense_lo deg_sense_lo vss nmos_lvt l=20n nfin=1
Nload_lo2_1 amp_lo sense_lo deg_amp_lo vss nmos_lvt l=20n nfin=1
Nload_lo2_2 amp_lo sense_lo deg_amp_lo vss nmos_lvt l=20n nfin=1
Nload_lo2_3 amp_lo sense_lo deg_amp_lo vss nmos_lvt l=20n nfin=1
Nload_lo2_4 amp_lo sense_lo deg_amp_lo vss nmos_lvt l=20n nfin=1
Nload_lo2_5 amp_lo sense_lo deg_amp_lo vss nmos_lvt l=20n nfin=1
Nload_lo2_6 amp_lo sense_lo deg_amp_lo vss nmos_lvt l=20n nfin=1
Nload_lo2_7 amp_lo sense_lo deg_amp_lo vss nmos_lvt l=20n nfin=1
Nload_lo2_8 amp_lo sense_lo deg_amp_lo vss nmos_lvt l=20n nfin=1

* GAIN AND OUTPUT
Rgain_lo deg_gain_lo vss {150k*res_scale}
Ngain_lo_n lo_b amp_lo deg_gain_lo vss nmos_lvt l=20n nfin=16
Ngain_lo_p_1 lo_b pbias vdd vdd pmos_rvt l=20n nfin=1
Ngain_lo_p_2 lo_b pbias vdd vdd pmos_rvt l=20n nfin=1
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
.ends vctrl_window_sliced
