vctrl_window threshold offset sigma by sensitivity
.param vdd=0.7 res_scale=1 cap_scale=1 wire_cap=0.15f vt_sigma=0.01
.options method=trap rshunt=1e12 chgtol=1e-17

Vdd vdd 0 {vdd}
Vdd_window vdd_window 0 {vdd}

* CONTROL VOLTAGE
* The loop capacitor is charged through 200 kOhm as in the window bench. The control block
* rewrites the ramp for each run, leading vctrl by its slope times RC (tau).
.param tau={200k*500f*cap_scale}
Vramp ramp 0 pwl(0 0.15 1n 0.15)
Rramp ramp vctrl 200k
Cf vctrl 0 {500f*cap_scale}

Xwindow vctrl lo hi vdd_window 0 vctrl_window
Xload_lo 0 vdd lo load_lo INVx1_ASAP7_75t_R
Xload_hi 0 vdd hi load_hi INVx1_ASAP7_75t_R
Cwlo lo 0 {wire_cap}
Cwhi hi 0 {wire_cap}

* corner values read by the control block
Vprobe_sigma probe_sigma 0 {vt_sigma}
Vprobe_tau probe_tau 0 {tau}

.control
* DEVICES
* Each run moves one device of each comparator, since neither reaches the other's rising
* threshold. The shared bias and divider switches close both lists and move alone.
* A device that stands for n one-fin slices moves by vt_sigma over the root of n, one sigma
* of the slices' mean threshold, as a mismatch run of the sliced cell would draw it. The gain
* devices are one draw each, whatever their fins.
set hi_devices = ( ntail_hi ninp_hi ninn_hi nload_hi1 nload_hi2 ngain_hi_p ngain_hi_n nout_hi_n nout_hi_p nbias_p nbias_n nhyst_lo nhyst_hi )
set lo_devices = ( ntail_lo ninp_lo ninn_lo nload_lo1 nload_lo2 ngain_lo_n ngain_lo_p nout_lo_n nout_lo_p nbias_p nbias_n nhyst_lo nhyst_hi )
compose hi_slices values 2 24 24 8 8 1 2 1 1 1 1 1 1
compose lo_slices values 2 24 24 8 8 1 2 1 1 1 1 1 1
compose hi_moves values 1 1 1 1 1 1 1 1 1 0 0 0 0
let runs = 13

* The vectors live in the const plot, since each tran opens a plot of its own.
op
let probe = v(probe_sigma)
set sigma_text = "$&probe"
let probe = v(probe_tau)
set tau_text = "$&probe"
let probe = v(vdd)
set vdd_text = "$&probe"
setplot const
let sigma = $sigma_text
let tau = $tau_text
let supply = $vdd_text
let half = supply/2
let ok = 1

* RUNS
* The first run finds both thresholds over 24 mV windows, the second repeats it over the
* 16 mV windows of the device runs, and each device run after it moves one device or pair.
* vctrl crosses the windows at the window bench's 0.1 mV/ns and moves at 5 mV/ns between.
let slow = 0.1e6
let fast = 5e6
let lo_center = 0.253*supply/0.7
let hi_center = 0.423*supply/0.7
let span = 0.012
let pass = -1
while pass le runs
  let lo_start = lo_center - span
  let lo_stop = lo_center + span
  let hi_start = hi_center - span
  let hi_stop = hi_center + span
  let t1 = 5e-9
  let t2 = t1 + (lo_start - 0.15)/fast
  let t3 = t2 + (lo_stop - lo_start)/slow
  let t4 = t3 + (hi_start - lo_stop)/fast
  let t5 = t4 + (hi_stop - hi_start)/slow
  let t1b = t1 + 0.1e-9
  let t2b = t2 + 0.1e-9
  let t3b = t3 + 0.1e-9
  let t4b = t4 + 0.1e-9
  let v1 = 0.15 + fast*tau
  let v2 = lo_start + fast*tau
  let v2b = lo_start + slow*tau
  let v3 = lo_stop + slow*tau
  let v3b = lo_stop + fast*tau
  let v4 = hi_start + fast*tau
  let v4b = hi_start + slow*tau
  let v5 = hi_stop + slow*tau
  alter @vramp[pwl] = [ 0 0.15 $&t1 0.15 $&t1b $&v1 $&t2 $&v2 $&t2b $&v2b $&t3 $&v3 $&t3b $&v3b $&t4 $&v4 $&t4b $&v4b $&t5 $&v5 ]

  if pass gt 0
    set hi_device = $hi_devices[$&pass]
    set lo_device = $lo_devices[$&pass]
    let hi_step = sigma/sqrt(hi_slices[pass-1])
    let lo_step = sigma/sqrt(lo_slices[pass-1])
    if hi_moves[pass-1] gt 0
      alter n.xwindow.$hi_device delvtrand = $&hi_step
    end
    alter n.xwindow.$lo_device delvtrand = $&lo_step
  end

  tran 0.5n $&t5 0 100p
  let lo_trip = -1
  let hi_trip = -1
  meas tran lo_trip find v(vctrl) when v(lo)=$&const.half fall=1
  meas tran hi_trip find v(vctrl) when v(hi)=$&const.half rise=1
  set lo_text = "$&lo_trip"
  set hi_text = "$&hi_trip"
  setplot const
  let lo_trip = $lo_text
  let hi_trip = $hi_text
  if lo_trip lt 0 or hi_trip lt 0
    let ok = 0
  end

  if pass lt 0
    let lo_center = lo_trip
    let hi_center = hi_trip
    let span = 0.008
  end
  if pass eq 0
    let lo_nominal = lo_trip
    let hi_nominal = hi_trip
    let lo_sum = 0
    let hi_sum = 0
  end
  if pass gt 0
    let lo_shift_mv = (lo_trip - lo_nominal)*1000
    let hi_shift_mv = (hi_trip - hi_nominal)*1000
    if hi_moves[pass-1] gt 0
      echo offset_run $&pass $lo_device $hi_device lo_shift_mv = $&lo_shift_mv hi_shift_mv = $&hi_shift_mv
    else
      echo offset_run $&pass $lo_device lo_shift_mv = $&lo_shift_mv hi_shift_mv = $&hi_shift_mv
    end
    let lo_sum = lo_sum + lo_shift_mv^2
    let hi_sum = hi_sum + hi_shift_mv^2
    if hi_moves[pass-1] gt 0
      alter n.xwindow.$hi_device delvtrand = 0
    end
    alter n.xwindow.$lo_device delvtrand = 0
  end
  let pass = pass + 1
end

if ok gt 0
  let lo_sigma_mv = sqrt(lo_sum)
  let hi_sigma_mv = sqrt(hi_sum)
  echo window_lo_rise_v = $&lo_nominal
  echo window_hi_rise_v = $&hi_nominal
  echo window_lo_sigma_mv = $&lo_sigma_mv
  echo window_hi_sigma_mv = $&hi_sigma_mv
else
  echo window_offset_failed = 1
end

rusage time
.endc

.end
