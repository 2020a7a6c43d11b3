// Reference-loss monitor: a timer reset by every edge of t0.
`timescale 1s/1fs
module ref_monitor (
  input  logic t0,
  input  logic rst_n,
  output logic ref_lost
);

  `include "params.svh"

  real  trip;
  real  last_edge;
  real  due;     // time of the edge whose trip time has come

  initial begin
    trip      = params_scalar("refmon_trip");
    if (trip <= 0.0) $fatal(1, "ref_monitor: refmon_trip %g", trip);
    ref_lost  = 1'b0;
    last_edge = 0.0;
    due       = -1.0;
  end

  // Every edge clears the flag and looks again one trip time later; the
  // look trips only if no edge came in between.
  always @(t0 or posedge rst_n) begin
    last_edge = $realtime;
    ref_lost  = 1'b0;
    due      <= #(trip) $realtime;
  end

  always @(due) begin
    if (due == last_edge) ref_lost = 1'b1;
  end

endmodule
