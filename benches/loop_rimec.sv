// Loop bench's runs of the whole model: the logic's choice of band and code, then the loop held there.
`timescale 1s/1fs
module loop_rimec;

  // SETTINGS
  localparam integer RESET_CYCLES = 8;
  localparam integer ARM_LIMIT    = 400;  // reference cycles from the override write to the arm
  localparam integer LOCK_LIMIT   = 3000; // reference cycles from reset release to lock
  localparam integer SETTLE       = 64;   // cycles held in lock before band and code are read

  real    fref, half, start_error, vstart, low, high;
  integer band_code, trim_code, cycles, k;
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

  // PLUSARGS
  initial begin
    if (!$value$plusargs("fref=%f", fref) || !(fref > 0.0)) $fatal(1, "loop_rimec: no +fref=HZ given");
    half = 0.5 / fref;
    if (!$test$plusargs("choose")) begin
      if (!$value$plusargs("band=%d", band_code) || band_code < 0 || band_code > 7)
        $fatal(1, "loop_rimec: +band=0..7 needed");
      if (!$value$plusargs("trim=%d", trim_code) || trim_code < 0 || trim_code > 31)
        $fatal(1, "loop_rimec: +trim=0..31 needed");
      if (!$value$plusargs("start_error=%f", start_error)) $fatal(1, "loop_rimec: no +start_error=S given");
      if (!$value$plusargs("cycles=%d", cycles) || cycles < 10) $fatal(1, "loop_rimec: +cycles=10 or more needed");
    end
  end

  // REFERENCE
  initial begin
    ref_clk = 1'b0;
    #1e-15;
    forever #(half) ref_clk = ~ref_clk;
  end

  // OVERRIDES
  // Band and code go in through the registers, so the logic's own sequence presets
  // Vctrl and arms the loop with them, with no band search and no trim.
  task automatic write_register(input logic [3:0] where, input logic [7:0] value);
    @(negedge dut.clk_logic) {addr, wdata, wr} = {where, value, 1'b1};
    @(negedge dut.clk_logic) wr = 1'b0;
  endtask

  initial begin
    {addr, wdata, wr, rd} = '0;
    #1e-12 rst_n = 1'b0;
    repeat (RESET_CYCLES) @(posedge ref_clk);
    #(half / 2) rst_n = 1'b1;

    // CHOICE
    // From reset release, band search and trim as the logic runs them.
    if ($test$plusargs("choose")) begin
      fork
        @(posedge locked);
        repeat (LOCK_LIMIT) @(posedge ref_clk);
      join_any
      disable fork;
      if (!locked) begin
        $display("loop_rimec: no lock within %0d reference cycles (band %0d, trim %0d, cal_fail %0b)",
                 LOCK_LIMIT, band, trim, cal_fail);
        $display("lock_cycles = none");
        $finish;
      end
      $display("lock_cycles = %0d", dut.cycle);
      repeat (SETTLE) @(posedge ref_clk);
      $display("band = %0d", band);
      $display("trim = %0d", trim);
      $display("trim_clamp = %0d", dut.u_ctrl.trim_clamp);
      $display("trim_timeout = %0d", trim_timeout);
      $display("locked_after = %0d", locked);
      $display("range_errors = %0d", dut.range_errors);
      $display("loop_rimec: done");
      $finish;
    end

    // HELD
    // the register file leaves reset through its synchroniser a few clk_logic edges later
    repeat (4) @(negedge dut.clk_logic);
    write_register(4'h1, {5'd0, band_code[2:0]});
    write_register(4'h2, {3'd0, trim_code[4:0]});
    write_register(4'h0, 8'h03);

    // START STATE
    // From the override write to the arm, Vctrl is held where the model's line has the
    // transistor run's first error, as the transistor deck starts there with the line
    // already running, so the edges in flight at the arm carry that error too.
    low  = 0.0;
    high = 2.0 * dut.vbias;
    if (dut.u_line.line_delay(band_code, high) - 1.0 / fref > start_error ||
        dut.u_line.line_delay(band_code, low) - 1.0 / fref < start_error)
      $fatal(1, "loop_rimec: band %0d cannot start from D - T = %g s", band_code, start_error);
    repeat (60) begin
      vstart = 0.5 * (low + high);
      if (dut.u_line.line_delay(band_code, vstart) - 1.0 / fref > start_error) low = vstart;
      else high = vstart;
    end
    $display("vctrl_start_v = %.6e", vstart);
    force dut.u_pump.vctrl = vstart;
    fork
      @(posedge dut.pfd_arm);
      begin
        repeat (ARM_LIMIT) @(posedge ref_clk);
        $fatal(1, "loop_rimec: the logic did not arm the loop within %0d cycles of the override", ARM_LIMIT);
      end
    join_any
    disable fork;
    #0;
    if (band !== band_code[2:0] || trim !== trim_code[4:0] || dut.preset)
      $fatal(1, "loop_rimec: armed with band %0d, trim %0d, preset %b", band, trim, dut.preset);
    dut.u_pump.advance();
    release dut.u_pump.vctrl;

    // ERRORS
    for (k = 0; k < cycles; k++) begin
      @(dut.paired);
      $display("error %0d %.9e", k, dut.pfd_error);
    end
    if (band !== band_code[2:0] || trim !== trim_code[4:0])
      $error("loop_rimec: the logic moved to band %0d, trim %0d during the run", band, trim);
    $display("vctrl_end_v = %.6e", dut.vctrl);
    $display("range_errors = %0d", dut.range_errors);
    $display("loop_rimec: done");
    $finish;
  end

endmodule
