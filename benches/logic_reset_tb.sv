// Reset test of the control logic: no output may be unknown once reset is applied.
`timescale 1s/1fs
module logic_reset_tb;

  logic       clk_logic;
  logic       clk_ref;
  logic       rst_n;
  logic [8:1] smp;
  logic       upl, dnl, vctrl_lo, vctrl_hi, ref_lost;
  logic [3:0] addr;
  logic [7:0] wdata;
  logic       wr, rd;
  logic [2:0] band;
  logic [4:0] trim;
  logic       cp_en, preset, cal, pfd_arm, locked, cal_fail, trim_timeout, trim_clamp;
  logic [7:0] rdata;

  rimec_ctrl dut (
    .clk_logic    (clk_logic),
    .clk_ref      (clk_ref),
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
    .trim_clamp   (trim_clamp),
    .addr         (addr),
    .wdata        (wdata),
    .wr           (wr),
    .rd           (rd),
    .rdata        (rdata)
  );

  localparam real NS = 1e-9;

  // CLOCKS
  // clk_ref at 1 GHz and clk_logic at a quarter of it, with an unrelated
  // phase, as the divider and the tap give them.
  initial begin
    clk_ref = 1'b0;
    forever #(0.5 * NS) clk_ref = ~clk_ref;
  end

  initial begin
    clk_logic = 1'b0;
    #(0.37 * NS);
    forever #(2.0 * NS) clk_logic = ~clk_logic;
  end

  // UNKNOWN OUTPUT BITS
  logic [33:0] outputs;
  logic [33:0] seen_unknown;
  integer      samples;

  assign outputs = {band, trim, cp_en, preset, cal, pfd_arm, locked, cal_fail, trim_timeout, trim_clamp, rdata, 9'd0};

  task automatic sample();
    integer i;
    samples = samples + 1;
    for (i = 9; i < 34; i++) if (outputs[i] === 1'bx || outputs[i] === 1'bz) seen_unknown[i] = 1'b1;
  endtask

  initial begin : test
    integer i, count;
    seen_unknown = '0;
    samples      = 0;
    smp      = 8'b0110_0000;
    upl      = 1'b0;
    dnl      = 1'b0;
    vctrl_lo = 1'b0;
    vctrl_hi = 1'b0;
    ref_lost = 1'b0;
    addr     = 4'h4;
    wdata    = 8'd0;
    wr       = 1'b0;
    rd       = 1'b0;
    rst_n    = 1'bx;

    // reset applied with the clocks running, outputs looked at from 1 ns on
    #(3.0 * NS);
    rst_n = 1'b0;
    #(1.0 * NS);
    repeat (40) begin
      sample();
      #(0.5 * NS);
    end

    // released, with register reads, for 100 logic cycles
    rst_n = 1'b1;
    rd    = 1'b1;
    for (i = 0; i < 400; i++) begin
      addr = i[3:0];
      #(1.0 * NS);
      sample();
    end

    count = 0;
    for (i = 9; i < 34; i++) count = count + seen_unknown[i];
    $display("reset samples %0d", samples);
    $display("unknown_outputs = %0d", count);
    $finish;
  end

endmodule
