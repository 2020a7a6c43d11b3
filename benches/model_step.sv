// Model bench: lock from reset release, then the phase-step response of the locked loop.
`timescale 1s/1fs
module model_step;

  // SETTINGS
  localparam integer RESET_CYCLES = 8;
  localparam integer LOCK_LIMIT   = 3000;    // reference cycles allowed to reach lock
  localparam integer SETTLE       = 64;      // cycles held in lock before the step
  localparam integer BEFORE       = 8;       // errors recorded before the step
  localparam integer AFTER        = 160;     // and after it
  localparam real    STEP         = 3e-12;   // offset at the PFD input, inside the fine window

  real    fref, half;
  integer lock_cycle, k, drops, pin, trims;
  string  step_at;
  logic   ref_clk, rst_n, wr, rd;
  logic [3:0] addr;
  logic [7:0] wdata;
  wire  [7:0] rdata;
  wire        clk_out, locked, cal_fail, trim_timeout;
  wire  [2:0] band;
  wire  [4:0] trim;

  rimec_model dut (
    .ref_clk(ref_clk), .rst_n(rst_n), .addr(addr), .wdata(wdata), .wr(wr), .rd(rd), .rdata(rdata),
    .clk_out(clk_out), .locked(locked), .cal_fail(cal_fail), .trim_timeout(trim_timeout),
    .band(band), .trim(trim)
  );

  // REFERENCE
  initial begin
    if (!$value$plusargs("fref=%f", fref) || !(fref > 0.0)) $fatal(1, "model_step: no +fref=HZ given");
    half = 0.5 / fref;
    ref_clk = 1'b0;
    forever #(half) ref_clk = ~ref_clk;
  end

  // LOCKED DROPS AFTER LOCK
  initial drops = 0;
  always @(negedge locked) if (lock_cycle >= 0) drops = drops + 1;

  // TRIMS RUN
  initial trims = 0;
  always @(posedge dut.u_ctrl.u_seq.trim_start) trims = trims + 1;

  // REFERENCE STEPS
  // A start state that takes the logic through a band step in acquisition, a
  // restart with a second trim, or both: when the sequence first enters the
  // named state the reference moves 2 % past what the band reaches at the high
  // comparator, so the loop runs Vctrl into it.
  localparam logic [2:0] ACQUIRE = 3'd2;
  localparam logic [2:0] TRACK   = 3'd6;

  task automatic step_reference(input logic [2:0] state, input string name);
    real new_period;
    wait (dut.u_ctrl.u_seq.state == state);
    new_period = 0.98 * dut.u_line.table_delay(band, dut.u_window.threshold_hi);
    @(posedge ref_clk);
    half = 0.5 * new_period;
    $display("reference_step %s cycle %0d band %0d to %.6e Hz", name, dut.cycle, band, 1.0 / new_period);
  endtask

  initial begin
    if (!$value$plusargs("ref_step=%s", step_at)) step_at = "none";
    if (step_at != "none" && step_at != "acquire" && step_at != "track" && step_at != "both")
      $fatal(1, "model_step: +ref_step=%s is not none, acquire, track or both", step_at);
    wait (rst_n === 1'b1);
    if (step_at == "acquire" || step_at == "both") step_reference(ACQUIRE, "acquire");
    if (step_at == "track" || step_at == "both") step_reference(TRACK, "track");
  end

  // SEQUENCE
  initial begin
    lock_cycle = -1;
    {addr, wdata, wr, rd} = '0;
    // rst_n starts unknown and falls after 1 ps, so the asynchronous resets see an edge
    #1e-12 rst_n = 1'b0;
    repeat (RESET_CYCLES) @(posedge ref_clk);
    #(half / 2) rst_n = 1'b1;

    fork
      begin
        @(posedge locked);
        lock_cycle = dut.cycle;
      end
      begin
        repeat (LOCK_LIMIT) @(posedge ref_clk);
      end
    join_any
    disable fork;
    if (lock_cycle < 0) begin
      $display("model_step: no lock within %0d reference cycles (band %0d, trim %0d, cal_fail %0b, trim_timeout %0b)",
               LOCK_LIMIT, band, trim, cal_fail, trim_timeout);
      $display("lock_cycles = none");
      $finish;
    end
    $display("lock_cycles = %0d", lock_cycle);

    repeat (SETTLE) @(posedge ref_clk);

    // TRIM OUTCOME
    $display("trim_timeout = %0d", trim_timeout);
    $display("trim_clamp = %0d", dut.u_ctrl.trim_clamp);
    $display("trims = %0d", trims);
    $display("tries = %0d", dut.u_ctrl.u_regs.history);

    // LOCK ONLY
    if ($test$plusargs("lock_only")) begin
      $display("band = %0d", band);
      $display("trim = %0d", trim);
      $display("kd_s_per_v = %.6e", dut.kd);
      $display("locked_drops = %0d", drops);
      $display("range_errors = %0d", dut.range_errors);
      $display("model_step: done");
      $finish;
    end

    // TRIM PINNED BY REGISTER
    // The write restarts the sequence from the bias step, which then runs
    // with the code pinned and no trim.
    if ($value$plusargs("trim_pin=%d", pin)) begin
      @(negedge dut.clk_logic) {addr, wdata, wr} = {4'h2, pin[7:0], 1'b1};
      @(negedge dut.clk_logic) {addr, wdata, wr} = {4'h0, 8'h02, 1'b1};
      @(negedge dut.clk_logic) wr = 1'b0;
      fork
        @(posedge locked);
        repeat (LOCK_LIMIT) @(posedge ref_clk);
      join_any
      disable fork;
      if (!locked) begin
        $display("model_step: no lock within %0d reference cycles with the trim pinned at %0d", LOCK_LIMIT, pin);
        $display("lock_cycles = none");
        $finish;
      end
      drops = 0;
      repeat (SETTLE) @(posedge ref_clk);
    end
    $display("band = %0d", band);
    $display("trim = %0d", trim);
    $display("vctrl_v = %.6e", dut.vctrl);
    $display("kd_s_per_v = %.6e", dut.kd);
    $display("delay_s = %.6e", dut.delay);

    // PHASE STEP
    for (k = 0; k < BEFORE + AFTER; k = k + 1) begin
      @(posedge ref_clk);
      if (k == BEFORE) dut.extra_offset = STEP;
      #(half);
      $display("error %0d %.9e", k - BEFORE, dut.phase_error);
    end
    $display("locked_drops = %0d", drops);
    $display("range_errors = %0d", dut.range_errors);
    $display("model_step: done");
    $finish;
  end

endmodule
