// Calibration window counter on the reference clock.
module rimec_window_counter #(
  parameter int LIMIT = 114  // twice the count at the mid code for g = 0.15
) (
  input  logic       clk_ref,
  input  logic       rst_n,    // already released on clk_ref
  input  logic       start,    // from clk_logic, held until done is seen
  input  logic       t7_early, // smp[7]: t7 rose before t0
  output logic       cal,
  output logic [6:0] count,
  output logic       timeout,
  output logic       done
);

  logic start_ref;
  logic running;

  rimec_sync #(.WIDTH(1)) u_start_sync (
    .clk   (clk_ref),
    .rst_n (rst_n),
    .d     (start),
    .q     (start_ref)
  );

  // COUNT AND FREEZE
  // A window starts on every rising edge of t0 while cal is high. The count
  // freezes on the first edge that shows t7 past t0, or at the limit. cal
  // follows running half a cycle late and so equals it at every rising
  // edge; the count reads running, which keeps the falling-edge flop out of
  // its paths.
  always_ff @(posedge clk_ref or negedge rst_n) begin
    if (!rst_n) begin
      running <= 1'b0;
      count   <= '0;
      timeout <= 1'b0;
      done    <= 1'b0;
    end else if (!start_ref) begin
      running <= 1'b0;
      count   <= '0;
      timeout <= 1'b0;
      done    <= 1'b0;
    end else if (!running && !done) begin
      running <= 1'b1;
    end else if (running) begin
      if (!t7_early) begin
        running <= 1'b0;
        done    <= 1'b1;
      end else if (count == 7'(LIMIT)) begin
        running <= 1'b0;
        timeout <= 1'b1;
        done    <= 1'b1;
      end else begin
        count <= count + 7'd1;
      end
    end
  end

  // WINDOW GATE
  // cal changes on the falling edge of t0, after the t0 to t1 window has
  // closed, so that no window is cut short.
  always_ff @(negedge clk_ref or negedge rst_n) begin
    if (!rst_n) cal <= 1'b0;
    else        cal <= running;
  end

endmodule
