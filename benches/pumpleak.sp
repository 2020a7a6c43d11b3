charge pump leakage into a held Vctrl at Vmid, enabled and idle
.options method=gear

Vdd vdd 0 {vdd}

* VMID FROM THE REPLICA BIAS
* as in the core, the bias reads the pump's control node and feeds its preset
Xbias hold vbn vbp vmid vdd vdd 0 replica_bias

* PUMP AT THE MID TRIM CODE
* enabled, up, dn, cal and preset low
Vhold hold 0 0.335
Xpump 0 0 0 vdd 0 0 0 0 vdd 0 0 vmid hold vdd 0 charge_pump CF=500f

* WIRE LOAD
Cwvmid vmid 0 {wire_cap}

.control
* The figure comes from the operating point, not a transient. The first point gives Vmid and
* the second holds the control node there. A gated pump (en low) finds no operating point at -40 C.
op
let vmid_first = v(vmid)
set vmid_v = "$&vmid_first"
alter vhold dc = $vmid_v
op
let held_error = abs(v(hold) - v(vmid))
if held_error gt 1e-4
  echo pump_leak_not_held = 1
  quit 1
end
let pump_leak_idle_pa = i(vhold)*1e12
let vmid_held = v(vmid)
echo pump_leak_idle_pa = $&pump_leak_idle_pa
echo pump_leak_vmid_v = $&vmid_held
* the run's time, for the bench's wall time
rusage time
.endc

.end
