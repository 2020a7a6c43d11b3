// Pump trim code from the calibration window count.
module rimec_trim_calc #(
  parameter int LATENCY = 2  // windows that pass before the counter sees t7 past t0
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [7:0] count,
  input  logic [4:0] code_measured,
  input  logic [7:0] target,      // 256 = 1.0
  input  logic [7:0] curvature,   // 128 = 1.0
  output logic [4:0] code,
  output logic       invalid,
  output logic       low_gain,    // the target needs more current than code 31
  output logic       done
);

  // The pump current is taken as proportional to 15 + code, which holds to
  // 2 % over the trim (19.1, 39.6, 57.7 uA at 0, 16, 31). With n windows to
  // reach D = 8T/7, the loop gain is 64/(7n), less 15/14 for the window's
  // growth on the way and less the curvature, and the new code scales the
  // current by target over that gain:
  //   15 + code = (15 + measured) * target * curvature * (2n - 1) * 15 / 2^23
  // where n is taken at the middle of the window it stopped in.

  logic [2:0]  step;
  logic [7:0]  windows;
  logic [8:0]  odd_count;
  logic [5:0]  code_units;
  logic [15:0] gain_product;
  logic [24:0] count_product;
  logic [30:0] code_product;
  logic [34:0] scaled;
  logic [11:0] units;

  assign windows    = count - 8'(LATENCY);
  assign odd_count  = {windows, 1'b0} - 9'd1;
  assign code_units = 6'd15 + {1'b0, code_measured};
  assign units     = 12'((scaled + 35'd4194304) >> 23);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      step          <= 3'd0;
      gain_product  <= '0;
      count_product <= '0;
      code_product  <= '0;
      scaled        <= '0;
      code          <= 5'd16;
      invalid       <= 1'b0;
      low_gain      <= 1'b0;
      done          <= 1'b0;
    end else begin
      done <= 1'b0;
      case (step)
        3'd0: if (start) begin
          gain_product <= target * curvature;
          invalid      <= (count <= 8'(LATENCY));
          step         <= 3'd1;
        end
        3'd1: begin
          count_product <= gain_product * odd_count;
          step          <= 3'd2;
        end
        3'd2: begin
          code_product <= count_product * 31'(code_units);
          step         <= 3'd3;
        end
        3'd3: begin
          scaled <= code_product * 35'd15;
          step   <= 3'd4;
        end
        default: begin
          if (units < 12'd15)      code <= 5'd0;
          else if (units > 12'd46) code <= 5'd31;
          else                     code <= 5'(units - 12'd15);
          low_gain <= (units > 12'd46);
          done <= 1'b1;
          step <= 3'd0;
        end
      endcase
    end
  end

endmodule
