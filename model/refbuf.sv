// Reference buffer: passes the reference on and measures its period.
`timescale 1s/1fs
module refbuf (
  input  logic ref_clk,
  output logic phase_in,
  output real  period
);

  real last_rise;

  initial begin
    period    = 0.0;
    last_rise = -1.0;
  end

  // The buffer's delay is common to every phase and to the divider, so it is
  // left out; its skew is a figure of the output path, not of the loop.
  assign phase_in = ref_clk;

  always @(posedge ref_clk) begin
    if (last_rise >= 0.0) period = $realtime - last_rise;
    last_rise = $realtime;
  end

endmodule
