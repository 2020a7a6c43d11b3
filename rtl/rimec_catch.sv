// Comparator catcher that holds any excursion until the next clock edge.
module rimec_catch (
  input  logic clk,
  input  logic level,   // comparator output, asynchronous
  output logic caught
);

  // A comparator that crosses only on the peaks of the Vctrl ripple gives
  // pulses far shorter than a logic cycle, which a synchronizer would miss.
  // Each pulse sets the flop at once, and the next clock edge loads the
  // comparator again. The synchronizer behind samples on that same edge, so
  // an excursion between two edges is always seen once. There is no reset:
  // the synchronizer behind leaves its reset only after two clock edges,
  // which have loaded the flop.
  always_ff @(posedge clk or posedge level) begin
    if (level) caught <= 1'b1;
    else       caught <= 1'b0;
  end

endmodule
