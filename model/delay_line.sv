// Eight-stage delay line with its capacitor bands and taps.
`timescale 1s/1fs
module delay_line (
  input  logic       phase_in,
  input  real        vbias,      // Vctrl as the starved stages see it
  input  logic [2:0] band,
  input  real        period,
  input  logic       closed,     // PFD armed: the loop acts on D
  output logic [8:0] tap,
  output real        delay,
  output real        kd          // |dD/dVctrl| at vbias
);

  `include "params.svh"

  localparam int POINTS = 16;

  real  vctrl_point [0:8*POINTS-1];
  real  delay_point [0:8*POINTS-1];
  int   count       [0:7];
  real  vmid;
  real  v_min, v_max;
  real  gain_scale;   // bench stimulus: multiplies Kd
  real  delay_scale;  // bench stimulus: multiplies D, a line drifted or stuck
  int   range_errors;

  // TABLE
  initial begin : read_table
    int fd, b, i;
    bit found;
    real v, d;
    for (b = 0; b < 8; b++) count[b] = 0;
    gain_scale   = 1.0;
    delay_scale  = 1.0;
    range_errors = 0;
    vmid = params_scalar("vmid");
    fd = params_open();
    params_record(fd, "line", found, b, v, d);
    while (found) begin
      if (b < 0 || b > 7) $fatal(1, "delay_line: band %0d out of range", b);
      if (count[b] == POINTS) $fatal(1, "delay_line: more than %0d points in band %0d", POINTS, b);
      if (count[b] > 0 && v <= vctrl_point[b*POINTS + count[b] - 1])
        $fatal(1, "delay_line: band %0d points not in rising vctrl", b);
      if (d <= 0.0) $fatal(1, "delay_line: delay %g in band %0d", d, b);
      vctrl_point[b*POINTS + count[b]] = v;
      delay_point[b*POINTS + count[b]] = d;
      count[b] = count[b] + 1;
      params_record(fd, "line", found, b, v, d);
    end
    $fclose(fd);
    for (b = 0; b < 8; b++) if (count[b] < 5) $fatal(1, "delay_line: band %0d has %0d points, 5 needed", b, count[b]);
    v_min = vctrl_point[0];
    v_max = vctrl_point[count[0] - 1];
    for (b = 1; b < 8; b++) begin
      if (vctrl_point[b*POINTS] > v_min) v_min = vctrl_point[b*POINTS];
      if (vctrl_point[b*POINTS + count[b] - 1] < v_max) v_max = vctrl_point[b*POINTS + count[b] - 1];
    end
    delay = 0.0;
    kd    = 0.0;
  end

  // TUNING CURVE
  // The stage frequency 1/D is close to linear in Vctrl, so the points are
  // joined linearly in 1/D; past the ends the last segment is extended.
  function automatic int segment(input int b, input real v);
    int i;
    i = 0;
    while (i < count[b] - 2 && v > vctrl_point[b*POINTS + i + 1]) i++;
    return i;
  endfunction

  function automatic real table_delay(input int b, input real v);
    int i;
    real f0, f1, f;
    i  = segment(b, v);
    f0 = 1.0 / delay_point[b*POINTS + i];
    f1 = 1.0 / delay_point[b*POINTS + i + 1];
    f  = f0 + (v - vctrl_point[b*POINTS + i]) * (f1 - f0)
              / (vctrl_point[b*POINTS + i + 1] - vctrl_point[b*POINTS + i]);
    if (f <= 0.0) f = 0.01 * f0;
    return 1.0 / f;
  endfunction

  // dD/dV = -D^2 d(1/D)/dV
  function automatic real table_slope(input int b, input real v);
    int i;
    real f0, f1, d;
    i  = segment(b, v);
    f0 = 1.0 / delay_point[b*POINTS + i];
    f1 = 1.0 / delay_point[b*POINTS + i + 1];
    d  = table_delay(b, v);
    return -d * d * (f1 - f0) / (vctrl_point[b*POINTS + i + 1] - vctrl_point[b*POINTS + i]);
  endfunction

  // 1/D = 1/D(Vmid) + gain (1/D(V) - 1/D(Vmid)), times the delay scale, so
  // that the gain stimulus multiplies Kd at every D and keeps its curvature.
  function automatic real line_delay(input int b, input real v);
    real f_mid, f;
    f_mid = 1.0 / table_delay(b, vmid);
    f     = f_mid + gain_scale * (1.0 / table_delay(b, v) - f_mid);
    if (f <= 0.01 * f_mid) f = 0.01 * f_mid;
    return delay_scale / f;
  endfunction

  function automatic real line_gain(input int b, input real v);
    real d, d_table, slope;
    d       = line_delay(b, v) / delay_scale;
    d_table = table_delay(b, v);
    slope   = delay_scale * gain_scale * table_slope(b, v) * (d * d) / (d_table * d_table);
    return slope < 0.0 ? -slope : slope;
  endfunction

  // PHASES
  // Each stage passes an edge on after D/8 at the bias it sees when the edge
  // enters it, so a correction reaches the edges already in the line.
  always @(phase_in) tap[0] <= phase_in;

  for (genvar k = 1; k <= 8; k++) begin : stage
    always @(tap[k-1]) begin
      #0;
      tap[k] <= #(line_delay(band, vbias) / 8.0) tap[k-1];
    end
  end

  always @(posedge phase_in) begin
    #0;
    delay = line_delay(band, vbias);
    kd    = line_gain(band, vbias);
  end

  // OPERATING RANGE
  // The band search reads the pattern with the loop open, at trial bands that
  // may lie outside this range; the check holds while the loop is closed.
  always @(posedge phase_in) begin
    #0;
    if (closed && period > 0.0 && (delay < 0.5 * period || delay > 1.7 * period)) begin
      range_errors = range_errors + 1;
      if (range_errors <= 3)
        $display("%0.3f ns delay_line: D = %0.1f ps outside 0.5T to 1.7T (T = %0.1f ps)",
                 $realtime * 1e9, delay * 1e12, period * 1e12);
    end
  end

endmodule
