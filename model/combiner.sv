// Edge combiner: four one-stage pulses a reference cycle.
`timescale 1s/1fs
module combiner (
  input  logic [7:0] tap,
  output logic       clk_out
);

  `include "params.svh"

  real skew;     // set delay less reset delay
  real set_delay;
  real reset_delay;
  logic product;

  initial begin
    skew        = params_scalar("combiner_skew");
    set_delay   = skew > 0.0 ? skew : 0.0;
    reset_delay = skew < 0.0 ? -skew : 0.0;
    clk_out     = 1'b0;
  end

  // out = t0 /t1 + t2 /t3 + t4 /t5 + t6 /t7
  assign product = (tap[0] & ~tap[1]) | (tap[2] & ~tap[3]) | (tap[4] & ~tap[5]) | (tap[6] & ~tap[7]);

  always @(product) clk_out <= #(product ? set_delay : reset_delay) product;

endmodule
