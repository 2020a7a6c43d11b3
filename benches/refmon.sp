ref_monitor trip, false trip and clear
.param vdd=0.7 res_scale=1 cap_scale=1 wire_cap=0.15f
.options method=trap klu chgtol=1e-17

Vdd vdd 0 {vdd}

* REFERENCE AT 0.8 GHZ
Vclk clk_src 0 pulse(0 {vdd} 0.2n 25p 25p 600p 1.25n)
Rclk clk_src clk 1k

* Each stop lasts 12.5 ns, longer than the 10 ns that the trip row allows, and the reference
* runs 7 ns before it and 6 ns after it, longer than the slowest trip, so a false trip shows.
* Monitor a sees t0 stopped high from 9.9 to 22.4 ns (gate changes while clk is low).
Venable enable_src 0 pwl(0 {vdd} 9.9n {vdd} 9.925n 0 22.4n 0 22.425n {vdd})
Renable enable_src enable 1k
Xgate_a 0 vdd clk enable t0_a NAND2xp5_ASAP7_75t_R

* Monitor b sees t0 stopped low from 9.0 to 21.5 ns (gate changes while clk is high).
Vstop stop_src 0 pwl(0 0 9.0n 0 9.025n {vdd} 21.5n {vdd} 21.525n 0)
Rstop stop_src stop 1k
Xgate_b 0 vdd clk stop t0_b NOR2xp33_ASAP7_75t_R

* RESET
Vrst rst_src 0 pwl(0 {vdd} 2n {vdd} 2.025n 0)
Rrst rst_src rst 1k
Xrst 0 vdd rst rst_n INVx1_ASAP7_75t_R

* Monitor c has no reference and sees rst_n pulled low again from 12 to 16 ns.
Vrst_c rst_c_src 0 pwl(0 {vdd} 2n {vdd} 2.025n 0 12n 0 12.025n {vdd} 16n {vdd} 16.025n 0)
Rrst_c rst_c_src rst_c 1k
Xrst_c 0 vdd rst_c rst_n_c INVx1_ASAP7_75t_R

* MONITORS AND LOADS
Xmon_a t0_a rst_n lost_a vdd 0 ref_monitor
Xmon_b t0_b rst_n lost_b vdd 0 ref_monitor
Xmon_c 0 rst_n_c lost_c vdd 0 ref_monitor
Xload_a 0 vdd lost_a load_a INVx1_ASAP7_75t_R
Xload_b 0 vdd lost_b load_b INVx1_ASAP7_75t_R
Xload_c 0 vdd lost_c load_c INVx1_ASAP7_75t_R

* WIRE LOAD
Cwt0a t0_a 0 {wire_cap}
Cwt0b t0_b 0 {wire_cap}
Cwrst rst_n 0 {wire_cap}
Cwrstc rst_n_c 0 {wire_cap}
Cwlosta lost_a 0 {wire_cap}
Cwlostb lost_b 0 {wire_cap}
Cwlostc lost_c 0 {wire_cap}

* The kit gates have no DC operating point at -40 C, so the run starts from uic.
.ic v(rst_n)=0 v(rst_n_c)=0 v(lost_a)=0 v(lost_b)=0 v(lost_c)=0
.save v(vdd) v(t0_a) v(t0_b) v(lost_a) v(lost_b) v(lost_c)

.control
* The default chgtol (10 fC) hides the gates' nodes from the step control, and a 5 ps cap
* without it stalled at ff. With it the trip moves by less than 3 ps against a 1 ps step.
tran 1p 28.5n 0 5p uic
let half = v(vdd)[0]/2
let ok = 1

* last edge before each stop, trip after it
let last_a = -1
let last_b = -1
let trip_a = -1
let trip_b = -1
meas tran last_a when v(t0_a)=$&half rise=last from=5n to=9.9n
meas tran last_b when v(t0_b)=$&half rise=last from=5n to=9.0n
meas tran trip_a when v(lost_a)=$&half rise=1 td=9.9n
meas tran trip_b when v(lost_b)=$&half rise=1 td=9.0n
if last_a lt 0 or trip_a lt 0 or last_b lt 0 or trip_b lt 0
  let ok = 0
end
let trip_high_ns = (trip_a - last_a)*1e9
let trip_low_ns = (trip_b - last_b)*1e9

* first edge after each restart, clear after it
let back_a = -1
let back_b = -1
let clear_a = -1
let clear_b = -1
meas tran back_a when v(t0_a)=$&half rise=1 td=22.4n
meas tran back_b when v(t0_b)=$&half rise=1 td=21.5n
meas tran clear_a when v(lost_a)=$&half fall=1 td=22.4n
meas tran clear_b when v(lost_b)=$&half fall=1 td=21.5n
if back_a lt 0 or clear_a lt 0 or back_b lt 0 or clear_b lt 0
  let ok = 0
end
let clear_high_ns = (clear_a - back_a)*1e9
let clear_low_ns = (clear_b - back_b)*1e9

* false trips while the reference runs (one true trip each is expected)
let above_a = v(lost_a) gt half
let above_b = v(lost_b) gt half
let n = length(above_a)
let false_trips = -2
let k = 1
while k lt n
  if above_a[k] gt above_a[k-1]
    let false_trips = false_trips + 1
  end
  if above_b[k] gt above_b[k-1]
    let false_trips = false_trips + 1
  end
  let k = k + 1
end
let start_high = -1
let start_low = -1
meas tran start_high max v(lost_a) from=3n to=9.9n
meas tran start_low max v(lost_b) from=3n to=9.0n
if start_high lt 0 or start_low lt 0
  let ok = 0
end
if start_high gt half or start_low gt half
  let false_trips = false_trips + 1
end

* rst_n holds ref_lost low after a trip
let reset_max = -1
let reset_trip = -1
meas tran reset_max max v(lost_c) from=12.5n to=16n
meas tran reset_trip when v(lost_c)=$&half rise=1 td=2.1n
if reset_max lt 0 or reset_trip lt 0
  let ok = 0
end

if ok gt 0
  let trip_ns = trip_high_ns
  if trip_low_ns gt trip_ns
    let trip_ns = trip_low_ns
  end
  let clear_ns = clear_high_ns
  if clear_low_ns gt clear_ns
    let clear_ns = clear_low_ns
  end
  echo refmon_trip_ns = $&trip_ns
  echo refmon_trip_high_ns = $&trip_high_ns
  echo refmon_trip_low_ns = $&trip_low_ns
  echo refmon_false_trips = $&false_trips
  echo refmon_clear_ns = $&clear_ns
  echo refmon_reset_v = $&reset_max
  let reset_trip_ns = (reset_trip - 2.025e-9)*1e9
  echo refmon_from_reset_ns = $&reset_trip_ns
else
  echo refmon_measure_failed = 1
end
rusage time
.endc

.end
