vctrl_window trip points and supply current
.param vdd=0.7 res_scale=1 cap_scale=1 wire_cap=0.15f
.options method=trap rshunt=1e12 chgtol=1e-17

Vdd vdd 0 {vdd}
* own supply so that the cell current is measured alone
Vdd_window vdd_window 0 {vdd}

* CONTROL VOLTAGE
* The ramp charges the loop capacitor through 200 kOhm. Vctrl moves at 0.1 mV/ns, slow next
* to the comparator delay, across each threshold's row range and half a hysteresis beyond it
* (0.21 to 0.29 V, 0.38 to 0.46 V) and through Vmid, where the current is read, and at
* 2 mV/ns elsewhere. The source leads vctrl by its slope times RC (tau), so vctrl turns each
* corner without a lag. The ramp starts at 0.15 V, where the operating point converges at
* -40 C. Above 1 MHz vctrl sees only the capacitor, as in the core, so the comparators'
* kickback stays on it.
.param tau={200k*500f*cap_scale} slow=0.1meg fast=2meg
Vramp ramp 0 pwl(0 0.15 100n 0.15
+ 100.1n {0.15+fast*tau} 130n {0.21+fast*tau}
+ 130.1n {0.21+slow*tau} 930n {0.29+slow*tau}
+ 930.1n {0.29+fast*tau} 950n {0.33+fast*tau}
+ 950.1n {0.33+slow*tau} 1050n {0.34+slow*tau}
+ 1050.1n {0.34+fast*tau} 1070n {0.38+fast*tau}
+ 1070.1n {0.38+slow*tau} 1870n {0.46+slow*tau}
+ 1870.1n {0.46+fast*tau} 1915n {0.55+fast*tau}
+ 1915.1n 0.55 1965n 0.55
+ 1965.1n {0.55-fast*tau} 2010n {0.46-fast*tau}
+ 2010.1n {0.46-slow*tau} 2810n {0.38-slow*tau}
+ 2810.1n {0.38-fast*tau} 2855n {0.29-fast*tau}
+ 2855.1n {0.29-slow*tau} 3655n {0.21-slow*tau}
+ 3655.1n 0.21 3705n 0.21)
Rramp ramp vctrl 200k
Cf vctrl 0 {500f*cap_scale} ; the core's C_f

Xwindow vctrl lo hi vdd_window 0 vctrl_window
Xload_lo 0 vdd lo load_lo INVx1_ASAP7_75t_R
Xload_hi 0 vdd hi load_hi INVx1_ASAP7_75t_R

* WIRE LOAD
Cwlo lo 0 {wire_cap}
Cwhi hi 0 {wire_cap}

.control
* The step is capped because Newton stalls at the comparator edges with longer steps. With
* chgtol at 1e-17 C the step control sees the comparators' nodes, and 100 ps runs (200 ps
* stalled at tt, and 50 ps is the longest that ran without it). The 1 Tohm shunt (rshunt)
* gives the operating point with kit gate loads at -40 C.
tran 0.5n 3.705u 0 100p
let half = v(vdd)[0]/2
let ok = 1

let lo_rise_v = -1
let hi_rise_v = -1
let hi_fall_v = -1
let lo_fall_v = -1
meas tran lo_rise_v find v(vctrl) when v(lo)=$&half fall=1 td=100n
meas tran hi_rise_v find v(vctrl) when v(hi)=$&half rise=1 td=100n
meas tran hi_fall_v find v(vctrl) when v(hi)=$&half fall=1 td=1.94u
meas tran lo_fall_v find v(vctrl) when v(lo)=$&half rise=1 td=1.94u
if lo_rise_v lt 0 or hi_rise_v lt 0 or hi_fall_v lt 0 or lo_fall_v lt 0
  let ok = 0
end

* KICKBACK
* Step of vctrl across each flag edge, 5 ns either side, less the ramp's own
* change taken from the 20 ns before.
let lo_rise_t = -1
let hi_rise_t = -1
let hi_fall_t = -1
let lo_fall_t = -1
meas tran lo_rise_t when v(lo)=$&half fall=1 td=100n
meas tran hi_rise_t when v(hi)=$&half rise=1 td=100n
meas tran hi_fall_t when v(hi)=$&half fall=1 td=1.94u
meas tran lo_fall_t when v(lo)=$&half rise=1 td=1.94u
if lo_rise_t lt 0 or hi_rise_t lt 0 or hi_fall_t lt 0 or lo_fall_t lt 0
  let ok = 0
end
let lo_rise_early = lo_rise_t - 25e-9
let lo_rise_before = lo_rise_t - 5e-9
let lo_rise_after = lo_rise_t + 5e-9
let lo_rise_v_early = -1
let lo_rise_v_before = -1
let lo_rise_v_after = -1
meas tran lo_rise_v_early find v(vctrl) at=$&lo_rise_early
meas tran lo_rise_v_before find v(vctrl) at=$&lo_rise_before
meas tran lo_rise_v_after find v(vctrl) at=$&lo_rise_after
if lo_rise_v_early lt 0 or lo_rise_v_before lt 0 or lo_rise_v_after lt 0
  let ok = 0
end
let lo_rise_kick_mv = (lo_rise_v_after - lo_rise_v_before - (lo_rise_v_before - lo_rise_v_early)/2)*1000

let hi_rise_early = hi_rise_t - 25e-9
let hi_rise_before = hi_rise_t - 5e-9
let hi_rise_after = hi_rise_t + 5e-9
let hi_rise_v_early = -1
let hi_rise_v_before = -1
let hi_rise_v_after = -1
meas tran hi_rise_v_early find v(vctrl) at=$&hi_rise_early
meas tran hi_rise_v_before find v(vctrl) at=$&hi_rise_before
meas tran hi_rise_v_after find v(vctrl) at=$&hi_rise_after
if hi_rise_v_early lt 0 or hi_rise_v_before lt 0 or hi_rise_v_after lt 0
  let ok = 0
end
let hi_rise_kick_mv = (hi_rise_v_after - hi_rise_v_before - (hi_rise_v_before - hi_rise_v_early)/2)*1000

let hi_fall_early = hi_fall_t - 25e-9
let hi_fall_before = hi_fall_t - 5e-9
let hi_fall_after = hi_fall_t + 5e-9
let hi_fall_v_early = -1
let hi_fall_v_before = -1
let hi_fall_v_after = -1
meas tran hi_fall_v_early find v(vctrl) at=$&hi_fall_early
meas tran hi_fall_v_before find v(vctrl) at=$&hi_fall_before
meas tran hi_fall_v_after find v(vctrl) at=$&hi_fall_after
if hi_fall_v_early lt 0 or hi_fall_v_before lt 0 or hi_fall_v_after lt 0
  let ok = 0
end
let hi_fall_kick_mv = (hi_fall_v_after - hi_fall_v_before - (hi_fall_v_before - hi_fall_v_early)/2)*1000

let lo_fall_early = lo_fall_t - 25e-9
let lo_fall_before = lo_fall_t - 5e-9
let lo_fall_after = lo_fall_t + 5e-9
let lo_fall_v_early = -1
let lo_fall_v_before = -1
let lo_fall_v_after = -1
meas tran lo_fall_v_early find v(vctrl) at=$&lo_fall_early
meas tran lo_fall_v_before find v(vctrl) at=$&lo_fall_before
meas tran lo_fall_v_after find v(vctrl) at=$&lo_fall_after
if lo_fall_v_early lt 0 or lo_fall_v_before lt 0 or lo_fall_v_after lt 0
  let ok = 0
end
let lo_fall_kick_mv = (lo_fall_v_after - lo_fall_v_before - (lo_fall_v_before - lo_fall_v_early)/2)*1000

* static current with vctrl near Vmid, both flags clear
let mid_t = -1
meas tran mid_t when v(vctrl)=0.335 rise=1
let supply = 1
if mid_t gt 0
  let mid_end = mid_t + 20e-9
  meas tran supply avg i(Vdd_window) from=$&mid_t to=$&mid_end
else
  let ok = 0
end
let current_ua = -supply*1e6
let peak = -1
meas tran peak min i(Vdd_window) from=200n to=3.63u
let peak_ua = -peak*1e6

if ok gt 0
  let lo_v = (lo_rise_v + lo_fall_v)/2
  let hi_v = (hi_rise_v + hi_fall_v)/2
  let lo_hyst_mv = (lo_rise_v - lo_fall_v)*1000
  let hi_hyst_mv = (hi_rise_v - hi_fall_v)*1000
  echo window_lo_v = $&lo_v
  echo window_hi_v = $&hi_v
  echo window_lo_rise_v = $&lo_rise_v
  echo window_lo_fall_v = $&lo_fall_v
  echo window_hi_rise_v = $&hi_rise_v
  echo window_hi_fall_v = $&hi_fall_v
  echo window_lo_hyst_mv = $&lo_hyst_mv
  echo window_hi_hyst_mv = $&hi_hyst_mv
  echo window_lo_rise_kick_mv = $&lo_rise_kick_mv
  echo window_hi_rise_kick_mv = $&hi_rise_kick_mv
  echo window_hi_fall_kick_mv = $&hi_fall_kick_mv
  echo window_lo_fall_kick_mv = $&lo_fall_kick_mv
  echo window_current_ua = $&current_ua
  echo window_peak_current_ua = $&peak_ua
else
  echo window_measure_failed = 1
end

* run time, for the bench's wall time
rusage time
.endc

.end
