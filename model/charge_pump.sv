// Trimmed charge pump on C_f with the Vmid preset and the calibration sink.
`timescale 1s/1fs
module charge_pump (
  input  logic       up,
  input  logic       dn,
  input  logic       en,
  input  logic       cal,
  input  logic       win,      // t0 /t1, one stage wide
  input  logic       preset,
  input  logic [4:0] trim,
  input  logic       tick,     // line edges, so Vctrl is current when read
  output real        vctrl,
  output real        mismatch_offset
);

  `include "params.svh"

  real up_point [0:31];
  real dn_point [0:31];
  bit  given    [0:31];
  real cf;
  real cal_fraction;
  real preset_tau;
  real vmid;
  real overlap;
  real pulse_gain;     // charge per second of error in a pulse over the DC current
  real cal_gain;       // charge per calibration window over the DC sink current times its width
  real v_min, v_max;   // the line's characterised range, where the pump stays in saturation
  real extra_offset;   // bench stimulus: shifts the zero-charge point, s
  int  range_errors;

  // state over the last interval
  real last_time;
  logic was_up, was_dn, was_en, was_cal, was_win, was_preset;
  logic [4:0] was_trim;

  // TABLES
  initial begin : read_table
    int fd, code, i, below, above;
    bit found;
    real current_up, current_dn, v, d;
    for (i = 0; i < 32; i++) given[i] = 1'b0;
    cf           = params_scalar("cf");
    cal_fraction = params_scalar("cal_fraction");
    preset_tau   = params_scalar("preset_tau");
    vmid         = params_scalar("vmid");
    overlap      = params_scalar("pfd_overlap");
    pulse_gain   = params_scalar("pump_pulse_gain");
    cal_gain     = params_scalar("cal_window_gain");
    if (cf <= 0.0 || preset_tau <= 0.0 || cal_fraction <= 0.0)
      $fatal(1, "charge_pump: cf %g, preset_tau %g, cal_fraction %g", cf, preset_tau, cal_fraction);
    if (pulse_gain < 0.5 || pulse_gain > 2.0) $fatal(1, "charge_pump: pump_pulse_gain %g", pulse_gain);
    if (cal_gain < 0.5 || cal_gain > 2.0) $fatal(1, "charge_pump: cal_window_gain %g", cal_gain);
    fd = params_open();
    params_record(fd, "icp", found, code, current_up, current_dn);
    while (found) begin
      if (code < 0 || code > 31) $fatal(1, "charge_pump: code %0d out of range", code);
      if (current_up <= 0.0 || current_dn <= 0.0) $fatal(1, "charge_pump: code %0d currents %g %g", code, current_up, current_dn);
      up_point[code] = current_up;
      dn_point[code] = current_dn;
      given[code]    = 1'b1;
      params_record(fd, "icp", found, code, current_up, current_dn);
    end
    $fclose(fd);
    if (!given[0] || !given[8] || !given[16] || !given[24] || !given[31])
      $fatal(1, "charge_pump: icp needs codes 0, 8, 16, 24 and 31");

    // codes between the given ones, linear
    for (i = 0; i < 32; i++) if (!given[i]) begin
      below = i;
      while (!given[below]) below--;
      above = i;
      while (!given[above]) above++;
      up_point[i] = up_point[below] + (up_point[above] - up_point[below]) * (i - below) / (above - below);
      dn_point[i] = dn_point[below] + (dn_point[above] - dn_point[below]) * (i - below) / (above - below);
    end

    // saturation range from the line records
    v_min = -1.0;
    v_max = -1.0;
    fd = params_open();
    params_record(fd, "line", found, code, v, d);
    while (found) begin
      if (v_min < 0.0 || v < v_min) v_min = v;
      if (v_max < 0.0 || v > v_max) v_max = v;
      params_record(fd, "line", found, code, v, d);
    end
    $fclose(fd);

    extra_offset    = 0.0;
    range_errors    = 0;
    vctrl           = vmid;
    last_time       = 0.0;
    {was_up, was_dn, was_en, was_cal, was_win, was_preset} = 6'b000001;
    was_trim        = 5'd16;
    mismatch_offset = overlap * (dn_point[16] - up_point[16]) / (pulse_gain * up_point[16]);
  end

  function automatic real current_mean(input int code);
    return 0.5 * (up_point[code] + dn_point[code]);
  endfunction

  // GATES
  // As in the transistor pump: cal holds up and dn off as en does, and the
  // calibration sink opens with cal and win whatever en is, since the logic
  // holds en low while it counts windows.
  function automatic logic pumping(input logic enable, input logic calibrate);
    return enable && !calibrate;
  endfunction

  function automatic logic sinking(input logic calibrate, input logic window);
    return calibrate && window;
  endfunction

  // INTEGRATION
  // C_f dV/dt = run (up Iup - dn Idn) - sink f_cal Idn - preset C_f (V - Vmid)/tau
  // is solved exactly over each interval in which the switches held still.
  // While only one switch is on, its current is scaled by pump_pulse_gain: the
  // transistor pump moves that much more charge per second of phase error in
  // pulses of the loop's width than its DC current does. The overlap, with both
  // on, keeps the DC difference, so the zero-charge point stays where it was.
  // The calibration sink's windows likewise carry cal_window_gain times the
  // charge of its DC current over the window's width.
  function automatic void advance();
    real dt, current, settled;
    dt = $realtime - last_time;
    if (dt > 0.0) begin
      current = 0.0;
      if (pumping(was_en, was_cal) && was_up) current = current + up_point[was_trim] * (was_dn ? 1.0 : pulse_gain);
      if (pumping(was_en, was_cal) && was_dn) current = current - dn_point[was_trim] * (was_up ? 1.0 : pulse_gain);
      if (sinking(was_cal, was_win)) current = current - cal_gain * cal_fraction * dn_point[was_trim];
      if (was_preset) begin
        settled = vmid + current * preset_tau / cf;
        vctrl   = settled + (vctrl - settled) * $exp(-dt / preset_tau);
      end else begin
        vctrl = vctrl + current * dt / cf;
      end
    end
    last_time  = $realtime;
    was_up     = up;
    was_dn     = dn;
    was_en     = en;
    was_cal    = cal;
    was_win    = win;
    was_preset = preset;
    was_trim   = trim;
  endfunction

  always @(up or dn or en or cal or win or preset or trim or tick) advance();

  // STATIC OFFSET STIMULUS
  // A charge of -pump_pulse_gain Iavg times the offset at the end of each pulse pair moves the
  // zero-charge point, so the loop settles with t8 late by extra_offset and the
  // fine window sees it, as with a pump mismatch.
  always @(negedge up) begin
    if (pumping(en, cal) && extra_offset != 0.0) begin
      advance();
      vctrl = vctrl - pulse_gain * current_mean(trim) * extra_offset / cf;
    end
  end

  // OPERATING RANGE
  always @(posedge up or posedge dn) begin
    assert (!pumping(en, cal) || (vctrl >= v_min && vctrl <= v_max)) else begin
      range_errors = range_errors + 1;
      if (range_errors <= 3)
        $error("%0.3f ns charge_pump: Vctrl %0.4f V outside saturation %0.3f to %0.3f V",
               $realtime * 1e9, vctrl, v_min, v_max);
    end
  end

endmodule
