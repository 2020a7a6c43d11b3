// Loop bench's model run: the loop's blocks as models, from the transistor run's start.
`timescale 1s/1fs
module loop_model;

  // SETTINGS
  real    fref, half, arm_at, start_error, vstart, low, high;
  integer band_code, trim_code, cycles, k;

  logic       ref_clk, arm;
  logic       phase_in;
  logic [8:0] tap;
  logic       up, dn, paired;
  logic [2:0] band;
  logic [4:0] trim;
  real        period, vbias, vctrl, delay, kd, pfd_error, mismatch_offset;

  // BLOCKS
  refbuf u_refbuf (.ref_clk(ref_clk), .phase_in(phase_in), .period(period));

  replica_bias u_bias (.vctrl(vctrl), .tick(^tap), .vbias(vbias));

  delay_line u_line (
    .phase_in (phase_in),
    .vbias    (vbias),
    .band     (band),
    .period   (period),
    .closed   (arm),
    .tap      (tap),
    .delay    (delay),
    .kd       (kd)
  );

  pfd u_pfd (
    .ref_in          (tap[0]),
    .fb              (tap[8]),
    .arm             (arm),
    .mismatch_offset (mismatch_offset),
    .up              (up),
    .dn              (dn),
    .phase_error     (pfd_error),
    .paired          (paired)
  );

  // the calibration path stays off, as the transistor deck holds cal low
  charge_pump u_pump (
    .up              (up),
    .dn              (dn),
    .en              (1'b1),
    .cal             (1'b0),
    .win             (1'b0),
    .preset          (1'b0),
    .trim            (trim),
    .tick            (tap[0] ^ tap[4]),
    .vctrl           (vctrl),
    .mismatch_offset (mismatch_offset)
  );

  // PLUSARGS
  initial begin
    if (!$value$plusargs("fref=%f", fref) || !(fref > 0.0)) $fatal(1, "loop_model: no +fref=HZ given");
    if (!$value$plusargs("band=%d", band_code) || band_code < 0 || band_code > 7)
      $fatal(1, "loop_model: +band=0..7 needed");
    if (!$value$plusargs("trim=%d", trim_code) || trim_code < 0 || trim_code > 31)
      $fatal(1, "loop_model: +trim=0..31 needed");
    if (!$value$plusargs("start_error=%f", start_error)) $fatal(1, "loop_model: no +start_error=S given");
    if (!$value$plusargs("arm_at=%f", arm_at) || !(arm_at > 0.0)) $fatal(1, "loop_model: no +arm_at=S given");
    if (!$value$plusargs("cycles=%d", cycles) || cycles < 10) $fatal(1, "loop_model: +cycles=10 or more needed");
    half = 0.5 / fref;
    band = band_code[2:0];
    trim = trim_code[4:0];
  end

  // START STATE
  // The model starts from the transistor run's first error, D - T, found on its
  // own tuning curve, since the two curves may place it at different Vctrl.
  // The pump takes its switch states at its first update, so it runs one here,
  // before Vctrl is set, and never relaxes toward Vmid.
  initial begin
    #1e-15;
    low  = 0.0;
    high = 2.0 * u_bias.vbias;
    if (u_line.line_delay(band_code, high) - 1.0 / fref > start_error ||
        u_line.line_delay(band_code, low) - 1.0 / fref < start_error)
      $fatal(1, "loop_model: band %0d cannot start from D - T = %g s", band_code, start_error);
    repeat (60) begin
      vstart = 0.5 * (low + high);
      if (u_line.line_delay(band_code, vstart) - 1.0 / fref > start_error) low = vstart;
      else high = vstart;
    end
    $display("vctrl_start_v = %.6e", vstart);
    u_pump.advance();
    u_pump.vctrl      = vstart;
    u_bias.vbias      = vstart;
    u_bias.last_vctrl = vstart;
  end

  // REFERENCE
  // first rise at 200 ps, as the deck's pulse source
  initial begin
    ref_clk = 1'b0;
    #200e-12;
    forever begin
      ref_clk = 1'b1;
      #(half) ref_clk = 1'b0;
      #(half);
    end
  end

  // ARM AND ERRORS
  initial begin
    arm = 1'b0;
    #(arm_at) arm = 1'b1;
    for (k = 0; k < cycles; k++) begin
      @(paired);
      $display("error %0d %.9e", k, pfd_error);
    end
    $display("vctrl_end_v = %.6e", vctrl);
    $display("range_errors = %0d", u_line.range_errors + u_pump.range_errors);
    $display("loop_model: done");
    $finish;
  end

endmodule
