// Divide-by-4 of the reference for the logic clock.
`timescale 1s/1fs
module div4 (
  input  logic ref_clk,
  input  logic rst_n,
  output logic clk_logic
);

  logic [1:0] phase;

  initial begin
    phase     = 2'd0;
    clk_logic = 1'b0;
  end

  always @(posedge ref_clk or negedge rst_n) begin
    if (!rst_n) begin
      phase     <= 2'd0;
      clk_logic <= 1'b0;
    end else begin
      phase     <= phase + 2'd1;
      clk_logic <= phase[0] ? ~clk_logic : clk_logic;
    end
  end

endmodule
