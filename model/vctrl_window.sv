// Window comparators on Vctrl.
`timescale 1s/1fs
module vctrl_window (
  input  real  vctrl,
  output logic lo,
  output logic hi
);

  `include "params.svh"

  real threshold_lo;
  real threshold_hi;

  initial begin
    threshold_lo = params_scalar("window_lo");
    threshold_hi = params_scalar("window_hi");
    if (threshold_lo >= threshold_hi) $fatal(1, "vctrl_window: window_lo %g not below window_hi %g", threshold_lo, threshold_hi);
    lo = 1'b0;
    hi = 1'b0;
  end

  always @(vctrl) begin
    lo = vctrl < threshold_lo;
    hi = vctrl > threshold_hi;
  end

endmodule
