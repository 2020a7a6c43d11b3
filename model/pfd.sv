// Tri-state phase-frequency detector with its arm re-timing.
`timescale 1s/1fs
module pfd (
  input  logic ref_in,       // t0
  input  logic fb,           // t8
  input  logic arm,
  input  real  mismatch_offset, // pump's share of the zero-charge offset, s
  output logic up,
  output logic dn,
  output real  phase_error,  // t8 against the t0 edge it was paired with, s
  output logic paired        // toggles at each completed pair
);

  `include "params.svh"

  real  overlap;
  real  offset;
  logic armed;
  logic ref_seen;
  logic fb_seen;
  real  ref_time;
  real  fb_time;
  real  ref_shift;
  real  fb_shift;

  initial begin
    overlap     = params_scalar("pfd_overlap");
    offset      = params_scalar("pfd_offset");
    if (overlap <= 0.0) $fatal(1, "pfd: pfd_overlap %g", overlap);
    armed       = 1'b0;
    up          = 1'b0;
    dn          = 1'b0;
    ref_seen    = 1'b0;
    fb_seen     = 1'b0;
    phase_error = 0.0;
    paired      = 1'b0;
  end

  // INPUT OFFSET
  // pfd_offset is t8 - t0 at zero net charge, positive late, measured with the
  // pump, so it holds the pump's mismatch times the overlap. The pump model
  // adds that share by itself, and fb reaches the flip-flop late by the rest.
  function automatic real own_offset();
    return mismatch_offset - offset;
  endfunction

  // ARM
  // Release is re-timed to the falling edge of t0; arm low clears at once.
  always @(negedge ref_in or negedge arm) begin
    if (!arm) armed <= 1'b0;
    else      armed <= 1'b1;
  end

  always @(negedge arm) begin
    up       <= 1'b0;
    dn       <= 1'b0;
    ref_seen  = 1'b0;
    fb_seen   = 1'b0;
  end

  // A set scheduled by an edge in the same instant as the arm's fall can land
  // after the clear; an output that rises while disarmed falls again at once.
  always @(posedge up or posedge dn) begin
    if (!arm) begin
      up <= 1'b0;
      dn <= 1'b0;
    end
  end

  // EDGES
  always @(posedge ref_in) begin
    ref_shift = own_offset() < 0.0 ? -own_offset() : 0.0;
    if (armed && !ref_seen) begin
      ref_seen = 1'b1;
      ref_time = $realtime;
      up <= #(ref_shift) 1'b1;
      if (fb_seen) complete();
    end
  end

  always @(posedge fb) begin
    fb_shift = own_offset() > 0.0 ? own_offset() : 0.0;
    if (armed && !fb_seen) begin
      fb_seen = 1'b1;
      fb_time = $realtime;
      dn <= #(fb_shift) 1'b1;
      if (ref_seen) complete();
    end
  end

  // RESET
  // Both outputs fall together, overlap after the later one rose.
  task automatic complete();
    real later;
    later = ref_time + ref_shift > fb_time + fb_shift ? ref_time + ref_shift : fb_time + fb_shift;
    phase_error = fb_time - ref_time;
    paired      = ~paired;
    ref_seen    = 1'b0;
    fb_seen     = 1'b0;
    up <= #(later + overlap - $realtime) 1'b0;
    dn <= #(later + overlap - $realtime) 1'b0;
  endtask

endmodule
