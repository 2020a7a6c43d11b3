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
  input  logic       trim_clamp,
  input  logic       held,          // the sequence is held in reset by a lost reference
  input  logic       retried,
  input  logic [2:0] band,
  input  logic [4:0] trim,
  input  logic [6:0] count,

  // settings out
  output logic       restart,       // an override register written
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
  // curvature of 127 (0.99) is the trim's over-reading for a line whose
  // frequency is linear in Vctrl, so that Kd grows as D squared over the
  // trim's excursion (1.17), less the ratio of the pump's charge in the
  // loop's pulses to that of the calibration windows at the mid code (1.18
  // and 0.98 of their DC charge at tt). It was fitted on the model with the
  // tt block figures. Both are meant to be rewritten from the corner's fit.
  localparam logic [63:0] TARGET_RESET = {8'd83, 8'd83, 8'd83, 8'd83,
                                          8'd76, 8'd64, 8'd59, 8'd59};
  localparam logic [7:0] CURVATURE_RESET = 8'd127;

  logic       status_clear;
  logic       seen_cal_fail;
  logic       seen_timeout;
  logic       seen_clamp;
  logic       seen_lost;
  logic [2:0] history;

  // WRITES
  // A write of the control, band or trim register restarts the sequence, so
  // an override never acts on a closed loop.
  assign restart      = wr && (addr == ADDR_CONTROL || addr == ADDR_BAND || addr == ADDR_TRIM);
  assign status_clear = wr && (addr == ADDR_STATUS);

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

  // STICKY STATUS
  // Held through a lost reference and cleared by a write of the status
  // register; an event in the same cycle as the write is kept. The history
  // counts every band step and restart and stops at 7.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      seen_cal_fail <= 1'b0;
      seen_timeout  <= 1'b0;
      seen_clamp    <= 1'b0;
      seen_lost     <= 1'b0;
      history       <= '0;
    end else begin
      seen_cal_fail <= cal_fail     || (seen_cal_fail && !status_clear);
      seen_timeout  <= trim_timeout || (seen_timeout && !status_clear);
      seen_clamp    <= trim_clamp   || (seen_clamp && !status_clear);
      seen_lost     <= held         || (seen_lost && !status_clear);
      if (status_clear)          history <= {2'd0, retried};
      else if (retried && history != 3'd7) history <= history + 3'd1;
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
        ADDR_STATUS:    rdata <= {history, seen_clamp || trim_clamp, seen_lost || held,
                                  seen_timeout || trim_timeout, seen_cal_fail || cal_fail, locked};
        ADDR_BAND_NOW:  rdata <= {5'd0, band};
        ADDR_TRIM_NOW:  rdata <= {3'd0, trim};
        ADDR_COUNT:     rdata <= {1'b0, count};
        default:        rdata <= addr[3] ? target[{addr[2:0], 3'd0} +: 8] : 8'd0;
      endcase
    end
  end

endmodule
