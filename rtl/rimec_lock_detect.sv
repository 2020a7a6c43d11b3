// Lock, loss-of-lock, wrong-pattern and window-held counters.
module rimec_lock_detect (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       clear,
  input  logic [7:1] smp,
  input  logic       upl,
  input  logic       dnl,
  input  logic       fine_valid,  // PFD armed long enough for upl and dnl to be fresh
  input  logic       vctrl_lo,
  input  logic       vctrl_hi,
  output logic       in_lock,     // condition held 16 cycles
  output logic       settled,     // condition held 4 cycles
  output logic       lost,        // condition missing 4 cycles
  output logic       wrong,       // wrong pattern 8 cycles
  output logic       window_held, // a comparator set in 16 cycles without a lock between
  output logic       window_low,  // the low comparator was the last one set
  output logic       need_longer  // the wrong pattern shows a short line
);

  logic pattern_ok;
  logic fine_ok;
  logic condition;
  logic [4:0] hold_count;
  logic [2:0] miss_count;
  logic [3:0] wrong_count;
  logic [4:0] window_count;

  // CONDITION
  assign pattern_ok = (smp[2:1] == 2'b00) && (smp[7:6] == 2'b11);
  assign fine_ok    = fine_valid && !upl && !dnl;
  assign condition  = pattern_ok && fine_ok && !vctrl_lo && !vctrl_hi;

  // A short line leaves t1 to t5 low at the t0 edge. A long one wraps and
  // shows a later reference pulse on one of them.
  assign need_longer = (smp[5:1] == 5'b00000);

  // COUNTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      hold_count   <= '0;
      miss_count   <= '0;
      wrong_count  <= '0;
      window_count <= '0;
      window_low   <= 1'b0;
    end else if (clear) begin
      hold_count   <= '0;
      miss_count   <= '0;
      wrong_count  <= '0;
      window_count <= '0;
    end else begin
      if (!condition)               hold_count <= '0;
      else if (hold_count != 5'd16) hold_count <= hold_count + 5'd1;

      if (condition)               miss_count <= '0;
      else if (miss_count != 3'd4) miss_count <= miss_count + 3'd1;

      if (pattern_ok)               wrong_count <= '0;
      else if (wrong_count != 4'd8) wrong_count <= wrong_count + 4'd1;

      // A comparator that flickers on the ripple counts as held. Only a full
      // lock hold clears the count.
      if (vctrl_lo || vctrl_hi) begin
        if (window_count != 5'd16) window_count <= window_count + 5'd1;
        window_low <= vctrl_lo;
      end else if (hold_count == 5'd16) begin
        window_count <= '0;
      end
    end
  end

  assign in_lock     = (hold_count == 5'd16);
  assign settled     = (hold_count >= 5'd4);
  assign lost        = (miss_count == 3'd4);
  assign wrong       = (wrong_count == 4'd8);
  assign window_held = (window_count == 5'd16);

endmodule
