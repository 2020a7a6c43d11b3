// Output buffer: the combiner's output to clk_out through its rising and falling delays.
`timescale 1s/1fs
module out_buffer (
  input  logic in,
  input  logic check,   // the output is the locked product of a line at T
  output logic out
);

  `include "params.svh"

  real rise_delay;
  real fall_delay;
  real last_edge;
  int  range_errors;

  initial begin
    rise_delay = params_scalar("buffer_rise");
    fall_delay = params_scalar("buffer_fall");
    if (rise_delay <= 0.0 || fall_delay <= 0.0)
      $fatal(1, "out_buffer: delays %g and %g s must be positive", rise_delay, fall_delay);
    last_edge    = -1.0;
    range_errors = 0;
    out          = 1'b0;
  end

  always @(in) out <= #(in ? rise_delay : fall_delay) in;

  // OPERATING RANGE
  // A pulse shorter than the larger delay would be lost in the cell, where this
  // model would still pass it, so every high and low time must outlast it. Away
  // from lock the products of a line far from T overlap and glitch, as in the cell.
  always @(in) begin
    assert (!check || last_edge < 0.0 || $realtime - last_edge >= (rise_delay > fall_delay ? rise_delay : fall_delay)) else begin
      range_errors = range_errors + 1;
      if (range_errors <= 3)
        $error("%0.3f ns out_buffer: a pulse of %0.1f ps is shorter than the buffer's delay",
               $realtime * 1e9, ($realtime - last_edge) * 1e12);
    end
    last_edge = $realtime;
  end

endmodule
