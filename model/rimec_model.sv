// Real-number model of the clock multiplier around the real control logic.
`timescale 1s/1fs
module rimec_model (
  input  logic       ref_clk,
  input  logic       rst_n,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       wr,
  input  logic       rd,
  output logic [7:0] rdata,
  output logic       clk_out,
  output logic       locked,
  output logic       cal_fail,
  output logic       trim_timeout,
  output logic [2:0] band,
  output logic [4:0] trim
);

  // REALS READ BY BENCHES
  real    vctrl;         // V
  real    delay;         // phi0 to phi8, s
  real    phase_error;   // phi8 against its paired reference edge, s, positive late
  real    period;        // reference period, s
  real    kd;            // |dD/dVctrl|, s/V
  integer cycle;         // reference cycles since rst_n rose
  integer range_errors;  // operating-range assertions that fired

  // BENCH STIMULI
  real extra_offset;
  real gain_scale;

  logic       phase_in;
  logic [8:0] tap;
  logic       clk_logic;
  logic       up, dn;
  logic       paired;
  logic [8:1] smp;
  logic       upl, dnl;
  logic       vctrl_lo, vctrl_hi;
  logic       ref_lost;
  logic       cp_en, preset, cal, pfd_arm;
  logic       win;
  logic       combined;
  real        vbias;
  real        line_delay;
  real        pfd_error;
  real        mismatch_offset;
  integer     clock_errors;

  // ANALOG BLOCKS
  refbuf u_refbuf (.ref_clk(ref_clk), .phase_in(phase_in), .period(period));

  div4 u_div4 (.ref_clk(phase_in), .rst_n(rst_n), .clk_logic(clk_logic));

  replica_bias u_bias (.vctrl(vctrl), .tick(^tap), .vbias(vbias));

  delay_line u_line (
    .phase_in (phase_in),
    .vbias    (vbias),
    .band     (band),
    .period   (period),
    .closed   (pfd_arm),
    .tap      (tap),
    .delay    (line_delay),
    .kd       (kd)
  );

  pfd u_pfd (
    .ref_in          (tap[0]),
    .fb              (tap[8]),
    .arm             (pfd_arm),
    .mismatch_offset (mismatch_offset),
    .up              (up),
    .dn              (dn),
    .phase_error     (pfd_error),
    .paired          (paired)
  );

  assign win = tap[0] & ~tap[1];

  charge_pump u_pump (
    .up              (up),
    .dn              (dn),
    .en              (cp_en),
    .cal             (cal),
    .win             (win),
    .preset          (preset),
    .trim            (trim),
    .tick            (tap[0] ^ tap[4]),
    .vctrl           (vctrl),
    .mismatch_offset (mismatch_offset)
  );

  vctrl_window u_window (.vctrl(vctrl), .lo(vctrl_lo), .hi(vctrl_hi));

  combiner u_combiner (.tap(tap[7:0]), .clk_out(combined));

  // The buffer's range is checked while the loop is locked inside the fine window,
  // where clk_out is the product of a line at T.
  out_buffer u_buffer (.in(combined), .check(locked && !upl && !dnl), .out(clk_out));

  phase_sampler u_sampler (
    .t0  (tap[0]),
    .tap (tap[8:1]),
    .up  (up),
    .dn  (dn),
    .smp (smp),
    .upl (upl),
    .dnl (dnl)
  );

  ref_monitor u_monitor (.t0(tap[0]), .rst_n(rst_n), .ref_lost(ref_lost));

  // CONTROL LOGIC
  rimec_ctrl u_ctrl (
    .clk_logic    (clk_logic),
    .clk_ref      (tap[0]),
    .rst_n        (rst_n),
    .smp          (smp),
    .upl          (upl),
    .dnl          (dnl),
    .vctrl_lo     (vctrl_lo),
    .vctrl_hi     (vctrl_hi),
    .ref_lost     (ref_lost),
    .band         (band),
    .trim         (trim),
    .cp_en        (cp_en),
    .preset       (preset),
    .cal          (cal),
    .pfd_arm      (pfd_arm),
    .locked       (locked),
    .cal_fail     (cal_fail),
    .trim_timeout (trim_timeout),
    .addr         (addr),
    .wdata        (wdata),
    .wr           (wr),
    .rd           (rd),
    .rdata        (rdata)
  );

  // STIMULI INTO THE BLOCKS
  initial begin
    extra_offset = 0.0;
    gain_scale   = 1.0;
    clock_errors = 0;
    cycle        = 0;
    delay        = 0.0;
    phase_error  = 0.0;
  end

  always @(extra_offset) u_pump.extra_offset = extra_offset;
  always @(gain_scale)   u_line.gain_scale   = gain_scale;

  // BENCH READINGS
  always @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) cycle <= 0;
    else        cycle <= cycle + 1;
  end

  always @(line_delay) delay = line_delay;

  // With the PFD armed the error is that of the pair it judged; otherwise it
  // is D - T of the edge just launched.
  always @(paired) if (pfd_arm) phase_error = pfd_error;
  always @(posedge tap[8]) if (!pfd_arm && period > 0.0) phase_error = delay - period;

  // CLOCKS PRESENT
  // The pump must never run once the reference monitor has tripped.
  always @(posedge ref_lost) begin
    #0;
    assert (!cp_en && preset && !locked) else begin
      clock_errors = clock_errors + 1;
      $error("%0.3f ns rimec_model: reference lost with the pump running", $realtime * 1e9);
    end
  end

  // clk_logic must rise within six reference edges while the reference runs
  integer since_logic;

  initial since_logic = 0;

  always @(posedge clk_logic) since_logic = 0;

  always @(posedge phase_in) begin
    if (rst_n === 1'b1 && !ref_lost) since_logic = since_logic + 1;
    else                             since_logic = 0;
    assert (since_logic <= 6) else begin
      clock_errors = clock_errors + 1;
      if (clock_errors <= 3) $error("%0.3f ns rimec_model: no clk_logic edge in six reference cycles", $realtime * 1e9);
    end
  end

  assign range_errors = u_line.range_errors + u_pump.range_errors + u_buffer.range_errors + clock_errors;

endmodule
