* window comparators in both forms side by side, held between their thresholds
.param vdd=0.7 res_scale=1 cap_scale=1 wire_cap=0.15f

Vdd_merged vdd_merged 0 {vdd}
Vdd_sliced vdd_sliced 0 {vdd}
Vhold hold 0 0.33
Xmerged hold lo_merged hi_merged vdd_merged 0 vctrl_window
Xsliced hold lo_sliced hi_sliced vdd_sliced 0 vctrl_window_sliced
Cwlo_merged lo_merged 0 {wire_cap}
Cwhi_merged hi_merged 0 {wire_cap}
Cwlo_sliced lo_sliced 0 {wire_cap}
Cwhi_sliced hi_sliced 0 {wire_cap}

.control
op
let merged_amp_hi_mv = v(xmerged.amp_hi)*1000
let merged_stage_hi_mv = v(xmerged.stage_hi)*1000
let merged_amp_lo_mv = v(xmerged.amp_lo)*1000
let merged_lo_b_mv = v(xmerged.lo_b)*1000
let sliced_amp_hi_mv = v(xsliced.amp_hi)*1000
let sliced_stage_hi_mv = v(xsliced.stage_hi)*1000
let sliced_amp_lo_mv = v(xsliced.amp_lo)*1000
let sliced_lo_b_mv = v(xsliced.lo_b)*1000
echo merged_amp_hi_mv = $&merged_amp_hi_mv
echo merged_stage_hi_mv = $&merged_stage_hi_mv
echo merged_amp_lo_mv = $&merged_amp_lo_mv
echo merged_lo_b_mv = $&merged_lo_b_mv
echo sliced_amp_hi_mv = $&sliced_amp_hi_mv
echo sliced_stage_hi_mv = $&sliced_stage_hi_mv
echo sliced_amp_lo_mv = $&sliced_amp_lo_mv
echo sliced_lo_b_mv = $&sliced_lo_b_mv
rusage time
.endc
.end
