// Register block of the clock multiplier's control logic.
module rimec_regs (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       wr,
  input  logic       rd,
  output logic [7:0] rdata,

  // status in
  input  logic       locked,
  input  logic       cal_fail,
  input  logic       trim_timeout,
  input  logic       ref_lost,
  input  logic [1:0] restarts,
  input  logic [2:0] band,
  input  logic [4:0] trim,
  input  logic [7:0] count,

  // settings out
  output logic       band_override,
  output logic [2:0] band_value,
  output logic       trim_override,
  output logic [4:0] trim_value,
  output logic [7:0] curvature,   // trim correction, 128 = 1.0
  output logic [63:0] target      // loop gain target, a byte a band, 256 = 1.0
);

  // ADDRESS MAP
  localparam logic [3:0] ADDR_CONTROL   = 4'h0;
  localparam logic [3:0] ADDR_BAND      = 4'h1;
  localparam logic [3:0] ADDR_TRIM      = 4'h2;
  localparam logic [3:0] ADDR_CURVATURE = 4'h3;
  localparam logic [3:0] ADDR_STATUS    = 4'h4;
  localparam logic [3:0] ADDR_BAND_NOW  = 4'h5;
  localparam logic [3:0] ADDR_TRIM_NOW  = 4'h6;
  localparam logic [3:0] ADDR_COUNT     = 4'h7;

  // RESET VALUES
  // Targets are 1 - exp(-2 pi 50 MHz / fref) at the reference each band
  // serves at tt: 0.230 for bands 0 and 1, 0.249 for band 2 (1.0 to 1.2 GHz),
  // 0.295 for band 3 (0.8 to 1.0 GHz), and 0.325 for the slow bands. The
  // curvature of 134 (1.05) is the trim's over-reading for a line whose
  // frequency is linear in Vctrl, so that Kd grows as D squared over the
  // trim's excursion (1.17), less the ratio of the pump's charge in the
  // loop's pulses to that of the calibration windows (1.18 and 1.05 of their
  // DC charge at tt). It was fitted on the model with the tt block runs. Both
  // are meant to be rewritten from the corner's fit.
  localparam logic [63:0] TARGET_RESET = {8'd83, 8'd83, 8'd83, 8'd83,
                                          8'd76, 8'd64, 8'd59, 8'd59};
  localparam logic [7:0] CURVATURE_RESET = 8'd134;

  // WRITES
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      band_override <= 1'b0;
      trim_override <= 1'b0;
      band_value    <= 3'd0;
      trim_value    <= 5'd16;
      curvature     <= CURVATURE_RESET;
      target        <= TARGET_RESET;
    end else if (wr) begin
      case (addr)
        ADDR_CONTROL:   {trim_override, band_override} <= wdata[1:0];
        ADDR_BAND:      band_value <= wdata[2:0];
        ADDR_TRIM:      trim_value <= wdata[4:0];
        ADDR_CURVATURE: curvature  <= wdata;
        default:        if (addr[3]) target[{addr[2:0], 3'd0} +: 8] <= wdata;
      endcase
    end
  end

  // READS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      rdata <= 8'd0;
    end else if (rd) begin
      case (addr)
        ADDR_CONTROL:   rdata <= {6'd0, trim_override, band_override};
        ADDR_BAND:      rdata <= {5'd0, band_value};
        ADDR_TRIM:      rdata <= {3'd0, trim_value};
        ADDR_CURVATURE: rdata <= curvature;
        ADDR_STATUS:    rdata <= {2'd0, restarts, ref_lost, trim_timeout, cal_fail, locked};
        ADDR_BAND_NOW:  rdata <= {5'd0, band};
        ADDR_TRIM_NOW:  rdata <= {3'd0, trim};
        ADDR_COUNT:     rdata <= count;
        default:        rdata <= addr[3] ? target[{addr[2:0], 3'd0} +: 8] : 8'd0;
      endcase
    end
  end

endmodule
