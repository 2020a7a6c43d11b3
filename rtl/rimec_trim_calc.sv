// Pump trim code from the calibration window count.
module rimec_trim_calc #(
  parameter int LATENCY = 2  // windows that pass before the counter sees t7 past t0
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [6:0] count,       // taken at the mid code, 16
  input  logic [7:0] target,      // 256 = 1.0
  input  logic [7:0] curvature,   // 128 = 1.0
  output logic [4:0] code,
  output logic       invalid,
  output logic       clamp,       // the target lies past code 0 or code 31
  output logic       done
);

  // The pump current is taken as proportional to 15 + code up to the mid
  // code (19.1 and 39.6 uA at 0 and 16). Above it the current grows 6 %
  // slower a code (57.7 uA at 31), so the units past 31 are stretched by
  // 17/16. With n windows to reach D = 8T/7, the loop gain is 64/(7n), less
  // 15/14 for the window's growth on the way and less the curvature, and the
  // new code scales the current of the mid code by target over that gain:
  //   units = 31 * 15 * target * curvature * (2n - 1) / 2^23
  // where n is taken at the middle of the window it stopped in. The units
  // keep four fraction bits, and the code is rounded once at the end.

  logic [3:0]  step;
  logic [6:0]  windows;
  logic [7:0]  odd_count;
  logic [15:0] gain;
  logic [16:0] partial;
  logic [23:0] product;
  logic [13:0] units;
  logic [13:0] excess;
  logic [13:0] rounded;

  assign windows   = count - 7'(LATENCY);
  assign odd_count = {windows, 1'b0} - 8'd1;
  assign gain      = target * curvature;

  // PRODUCT
  // Shift and add over the eight bits of the odd count, which sits in the
  // low half of the product and leaves it one bit a cycle.
  assign partial = {1'b0, product[23:8]} + (product[0] ? {1'b0, gain} : 17'd0);

  // times 465 = 31 * 15, in sixteenths
  // Truncated, not rounded, so that the code's own rounding is the only one.
  assign units = 14'(({9'd0, product} * 33'd465) >> 19);

  // code in sixteenths plus one half, 17/16 a unit past the mid code
  assign excess  = units - 14'd496;
  assign rounded = (units <= 14'd496) ? units - 14'd232 : 14'd264 + excess + (excess >> 4);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step    <= 4'd0;
      product <= '0;
      code    <= 5'd16;
      invalid <= 1'b0;
      clamp   <= 1'b0;
      done    <= 1'b0;
    end else begin
      done <= 1'b0;
      if (step == 4'd0) begin
        if (start) begin
          product <= {16'd0, odd_count};
          invalid <= (count <= 7'(LATENCY));
          step    <= 4'd1;
        end
      end else if (step != 4'd9) begin
        product <= {partial, product[7:1]};
        step    <= step + 4'd1;
      end else begin
        if (units < 14'd232)         code <= 5'd0;
        else if (rounded >= 14'd512) code <= 5'd31;
        else                         code <= 5'(rounded >> 4);
        clamp <= (units < 14'd232) || (rounded >= 14'd512);
        done  <= 1'b1;
        step  <= 4'd0;
      end
    end
  end

endmodule
