// Tap pattern sampled on t0 and the fine lock window on the PFD outputs.
`timescale 1s/1fs
module phase_sampler (
  input  logic       t0,
  input  logic [8:1] tap,
  input  logic       up,
  input  logic       dn,
  output logic [8:1] smp,
  output logic       upl,
  output logic       dnl
);

  `include "params.svh"

  real  window_dnl;   // negative: t8 early by more than this asserts dnl
  real  window_upl;   // positive: t8 late by more than this asserts upl
  real  up_time;
  real  dn_time;
  logic up_late;
  logic dn_late;

  initial begin
    window_dnl = params_scalar("sampler_dnl");
    window_upl = params_scalar("sampler_upl");
    if (window_dnl >= 0.0 || window_upl <= 0.0)
      $fatal(1, "phase_sampler: sampler_dnl %g must be negative and sampler_upl %g positive", window_dnl, window_upl);
    smp     = '0;
    upl     = 1'b0;
    dnl     = 1'b0;
    up_late = 1'b0;
    dn_late = 1'b0;
    up_time = 0.0;
    dn_time = 0.0;
  end

  // PATTERN
  always @(posedge t0) smp <= tap;

  // FINE WINDOW
  // Each output is sampled on the other's delayed rising edge, so a flag is
  // decided once both have risen, and it holds while the PFD is in reset.
  always @(posedge up) begin
    up_time = $realtime;
    if (dn) decide();
  end

  always @(posedge dn) begin
    dn_time = $realtime;
    if (up) decide();
  end

  task automatic decide();
    up_late = (dn_time - up_time) > window_upl;
    dn_late = (dn_time - up_time) < window_dnl;
  endtask

  // RE-TIMING TO T0
  always @(posedge t0) begin
    upl <= up_late;
    dnl <= dn_late;
  end

endmodule
