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
  real  slope_point [0:8*POINTS-1];  // d(1/D)/dV at each point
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
    // a band left out of the file stops the run when it is selected
    v_min = -1.0;
    v_max = -1.0;
    for (b = 0; b < 8; b++) begin
      if (count[b] == 0) continue;
      if (count[b] < 4) $fatal(1, "delay_line: band %0d has %0d points, 4 needed", b, count[b]);
      if (v_min < 0.0 || vctrl_point[b*POINTS] > v_min) v_min = vctrl_point[b*POINTS];
      if (v_max < 0.0 || vctrl_point[b*POINTS + count[b] - 1] < v_max) v_max = vctrl_point[b*POINTS + count[b] - 1];
      monotone_slopes(b);
    end
    if (v_min < 0.0) $fatal(1, "delay_line: no line records");
    delay = 0.0;
    kd    = 0.0;
  end

  // TUNING CURVE
  // The stage frequency 1/D is close to linear in Vctrl. The points are joined
  // by a monotone cubic in 1/D, whose slope has no step at a point, since the
  // trim reads Kd there; past the ends the curve goes on along its end slope.
  function automatic void monotone_slopes(input int b);
    int  i, n;
    real h [0:POINTS-1];
    real step [0:POINTS-1];
    real w1, w2;
    n = count[b];
    for (i = 0; i < n - 1; i++) begin
      h[i]    = vctrl_point[b*POINTS + i + 1] - vctrl_point[b*POINTS + i];
      step[i] = (1.0 / delay_point[b*POINTS + i + 1] - 1.0 / delay_point[b*POINTS + i]) / h[i];
    end
    for (i = 1; i < n - 1; i++) begin
      if (step[i-1] * step[i] <= 0.0) slope_point[b*POINTS + i] = 0.0;
      else begin
        w1 = 2.0 * h[i] + h[i-1];
        w2 = h[i] + 2.0 * h[i-1];
        slope_point[b*POINTS + i] = (w1 + w2) / (w1 / step[i-1] + w2 / step[i]);
      end
    end
    slope_point[b*POINTS]         = end_slope(h[0], h[1], step[0], step[1]);
    slope_point[b*POINTS + n - 1] = end_slope(h[n-2], h[n-3], step[n-2], step[n-3]);
  endfunction

  function automatic real end_slope(input real h0, input real h1, input real s0, input real s1);
    real m;
    m = ((2.0 * h0 + h1) * s0 - h0 * s1) / (h0 + h1);
    if (m * s0 <= 0.0) return 0.0;
    if (s0 * s1 <= 0.0 && (m < 0.0 ? -m : m) > 3.0 * (s0 < 0.0 ? -s0 : s0)) return 3.0 * s0;
    return m;
  endfunction

  function automatic int segment(input int b, input real v);
    int i;
    if (count[b] == 0) $fatal(1, "delay_line: band %0d was selected but has no line records", b);
    i = 0;
    while (i < count[b] - 2 && v > vctrl_point[b*POINTS + i + 1]) i++;
    return i;
  endfunction

  // 1/D and its slope in Vctrl, Hermite form on the segment of v
  function automatic real table_frequency(input int b, input real v, input bit slope);
    int  i, k;
    real x0, x1, f0, f1, m0, m1, h, t;
    i  = segment(b, v);
    k  = b*POINTS + i;
    x0 = vctrl_point[k];
    x1 = vctrl_point[k + 1];
    f0 = 1.0 / delay_point[k];
    f1 = 1.0 / delay_point[k + 1];
    m0 = slope_point[k];
    m1 = slope_point[k + 1];
    h  = x1 - x0;
    if (v < x0 && i == 0) return slope ? m0 : f0 + m0 * (v - x0);
    if (v > x1) return slope ? m1 : f1 + m1 * (v - x1);
    t = (v - x0) / h;
    if (slope)
      return ((6.0*t*t - 6.0*t) * f0 + (3.0*t*t - 4.0*t + 1.0) * h * m0
              + (6.0*t - 6.0*t*t) * f1 + (3.0*t*t - 2.0*t) * h * m1) / h;
    return (2.0*t*t*t - 3.0*t*t + 1.0) * f0 + (t*t*t - 2.0*t*t + t) * h * m0
           + (3.0*t*t - 2.0*t*t*t) * f1 + (t*t*t - t*t) * h * m1;
  endfunction

  function automatic real table_delay(input int b, input real v);
    real f;
    f = table_frequency(b, v, 1'b0);
    if (f <= 0.0) f = 0.01 / delay_point[b*POINTS];
    return 1.0 / f;
  endfunction

  // dD/dV = -D^2 d(1/D)/dV
  function automatic real table_slope(input int b, input real v);
    real d;
    d = table_delay(b, v);
    return -d * d * table_frequency(b, v, 1'b1);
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
    assert (!closed || period <= 0.0 || (delay >= 0.5 * period && delay <= 1.7 * period)) else begin
      range_errors = range_errors + 1;
      if (range_errors <= 3)
        $error("%0.3f ns delay_line: D = %0.1f ps outside 0.5T to 1.7T (T = %0.1f ps)",
               $realtime * 1e9, delay * 1e12, period * 1e12);
    end
    assert (!closed || (vbias >= v_min && vbias <= v_max)) else begin
      range_errors = range_errors + 1;
      if (range_errors <= 3)
        $error("%0.3f ns delay_line: Vctrl %0.4f V outside the characterised %0.3f to %0.3f V",
               $realtime * 1e9, vbias, v_min, v_max);
    end
  end

endmodule
