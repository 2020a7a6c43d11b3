div4 ratio and duty at 1.2 and 0.8 GHz
.param vdd=0.7 res_scale=1 cap_scale=1 wire_cap=0.15f
.options method=trap klu chgtol=1e-18

Vdd vdd 0 {vdd}

* RESET
* rst_n is released at 3 ns, through a kit inverter
Vrst rst_src 0 pwl(0 {vdd} 3n {vdd} 3.025n 0)
Rrst rst_src rst 1k
Xrst 0 vdd rst rst_n INVx1_ASAP7_75t_R

* REFERENCES
* The 1.2 GHz reference stops after 44 cycles, four past the edge of the last checked output
* rise, so the fast divider idles while the slow one finishes.
Vref_fast src_fast 0 pulse({vdd} 0 0.1n 25p 25p {416.7p-25p} 833.3p 44)
Rref_fast src_fast gate_fast 1k
Xgate_fast 0 vdd gate_fast ref_fast INVx2_ASAP7_75t_R
Vref_slow src_slow 0 pulse({vdd} 0 0.1n 25p 25p {625p-25p} 1.25n)
Rref_slow src_slow gate_slow 1k
Xgate_slow 0 vdd gate_slow ref_slow INVx2_ASAP7_75t_R

* DIVIDERS
Xdiv_fast ref_fast rst_n clk_fast vdd 0 div4
Xdiv_slow ref_slow rst_n clk_slow vdd 0 div4

* LOADS
* a toggling kit flip-flop and two inverters on each clk_logic
Xflop_fast 0 vdd clk_fast qn_fast qn_fast DFFHQNx1_ASAP7_75t_R
Xinv1_fast 0 vdd clk_fast inv1_fast INVx1_ASAP7_75t_R
Xinv2_fast 0 vdd clk_fast inv2_fast INVx1_ASAP7_75t_R
Xflop_slow 0 vdd clk_slow qn_slow qn_slow DFFHQNx1_ASAP7_75t_R
Xinv1_slow 0 vdd clk_slow inv1_slow INVx1_ASAP7_75t_R
Xinv2_slow 0 vdd clk_slow inv2_slow INVx1_ASAP7_75t_R

* WIRE LOAD
Cwreff ref_fast 0 {wire_cap}
Cwrefs ref_slow 0 {wire_cap}
Cwrst rst_n 0 {wire_cap}
Cwclkf clk_fast 0 {wire_cap}
Cwclks clk_slow 0 {wire_cap}

* The kit flip-flops have no DC operating point at 25 C and below, so the run starts from uic.
.ic v(rst_n)=0 v(ref_fast)=0 v(ref_slow)=0
.save v(vdd) v(ref_fast) v(ref_slow) v(clk_fast) v(clk_slow)

.control
* The default chgtol (10 fC) hides the divider's nodes from the step control, and a 2 ps cap
* without it stalled at tt. At 1e-18 C the periods and the duty agree with a 1 ps run to
* 0.05 ps. Against a 2 ps cap, 4 ps moved the worst period error by at most 3.3 ppm (the check
* allows 125) and the duty by 0.001 %.
tran 1p 48.2n 0 4p uic
let half = v(vdd)[0]/2
let ok = 1

* input periods over 32 cycles after reset
let in_fast_0 = -1
let in_fast_1 = -1
let in_slow_0 = -1
let in_slow_1 = -1
meas tran in_fast_0 when v(ref_fast)=$&half rise=1 td=4n
meas tran in_fast_1 when v(ref_fast)=$&half rise=33 td=4n
meas tran in_slow_0 when v(ref_slow)=$&half rise=1 td=4n
meas tran in_slow_1 when v(ref_slow)=$&half rise=33 td=4n
if in_fast_0 lt 0 or in_fast_1 lt 0 or in_slow_0 lt 0 or in_slow_1 lt 0
  let ok = 0
end
let period_fast = (in_fast_1 - in_fast_0)/32
let period_slow = (in_slow_1 - in_slow_0)/32

* reset holds clk_logic low
let reset_fast = -1
let reset_slow = -1
meas tran reset_fast max v(clk_fast) from=0.5n to=3n
meas tran reset_slow max v(clk_slow) from=0.5n to=3n
if reset_fast lt 0 or reset_slow lt 0
  let ok = 0
end

* eight output periods at each frequency, checked one by one
let worst_fast = 0
let worst_slow = 0
let k = 1
while k le 9
  let rise_fast = -1
  let rise_slow = -1
  meas tran rise_fast when v(clk_fast)=$&half rise=$&k td=5n
  meas tran rise_slow when v(clk_slow)=$&half rise=$&k td=5n
  if rise_fast lt 0 or rise_slow lt 0
    let ok = 0
  end
  if k eq 1
    let first_fast = rise_fast
    let first_slow = rise_slow
  else
    let error_fast = abs((rise_fast - last_fast)/period_fast - 4)
    let error_slow = abs((rise_slow - last_slow)/period_slow - 4)
    if error_fast gt worst_fast
      let worst_fast = error_fast
    end
    if error_slow gt worst_slow
      let worst_slow = error_slow
    end
  end
  let last_fast = rise_fast
  let last_slow = rise_slow
  let k = k + 1
end

* duty of the first checked output cycle
let fall_fast = -1
let fall_slow = -1
meas tran fall_fast when v(clk_fast)=$&half fall=1 td=$&first_fast
meas tran fall_slow when v(clk_slow)=$&half fall=1 td=$&first_slow
if fall_fast lt 0 or fall_slow lt 0
  let ok = 0
end
let duty_fast = 100*(fall_fast - first_fast)/(4*period_fast)
let duty_slow = 100*(fall_slow - first_slow)/(4*period_slow)

if ok gt 0
  let ratio_1200 = (last_fast - first_fast)/(8*period_fast)
  let ratio_800 = (last_slow - first_slow)/(8*period_slow)
  let duty = duty_fast
  if abs(duty_slow - 50) gt abs(duty_fast - 50)
    let duty = duty_slow
  end
  let div_ok = 0
  if worst_fast lt 0.0005 and worst_slow lt 0.0005
    let div_ok = 1
  end
  let reset_v = reset_fast
  if reset_slow gt reset_v
    let reset_v = reset_slow
  end
  echo div4_ratio_1200 = $&ratio_1200
  echo div4_ratio_800 = $&ratio_800
  echo div4_duty_pct = $&duty
  echo div4_duty_1200_pct = $&duty_fast
  echo div4_duty_800_pct = $&duty_slow
  let error_ppm = worst_fast*250000
  if worst_slow gt worst_fast
    let error_ppm = worst_slow*250000
  end
  echo div4_ok = $&div_ok
  echo div4_period_error_ppm = $&error_ppm
  echo div4_reset_v = $&reset_v
else
  echo div4_measure_failed = 1
end
rusage time
.endc

.end
