// Start-up sequencer, band search, trim control and false-lock guard.
module rimec_seq (
  input  logic       clk,
  input  logic       rst_n,          // released on clk; also held by ref_lost
  input  logic       hard_rst_n,     // released on clk; rst_n only

  // synchronized analog status
  input  logic [8:1] smp,
  input  logic       vctrl_lo,
  input  logic       vctrl_hi,

  // lock detector
  input  logic       in_lock,
  input  logic       settled,
  input  logic       lost,
  input  logic       wrong,
  input  logic       window_held,
  input  logic       window_low,
  input  logic       need_longer,
  output logic       detect_clear,
  output logic       fine_valid,

  // registers
  input  logic       band_override,
  input  logic [2:0] band_value,
  input  logic       trim_override,

  // window counter and trim arithmetic
  output logic       trim_start,
  input  logic       trim_done,      // synchronized
  input  logic       trim_counter_timeout,
  input  logic [7:0] trim_count,     // frozen once trim_done is seen
  output logic [7:0] count_held,
  output logic       calc_start,
  input  logic       calc_done,
  input  logic       calc_invalid,
  input  logic       calc_low_gain,
  input  logic [4:0] calc_code,

  // loop controls
  output logic [2:0] band,
  output logic [4:0] trim,
  output logic       cp_en,
  output logic       preset,
  output logic       pfd_arm,
  output logic       locked,
  output logic       cal_fail,
  output logic       trim_timeout,
  output logic [1:0] restarts
);

  localparam logic [4:0] TRIM_MID      = 5'd16;
  localparam logic [4:0] TRIM_MEASURE  = 5'd0;   // lowest current, longest count
  localparam logic [7:0] BIAS_CYCLES   = 8'd16;
  localparam logic [7:0] ACQUIRE_LIMIT = 8'd64;
  localparam logic [2:0] ARM_SETTLE    = 3'd6;  // re-timing of upl and dnl plus the synchronizer
  localparam logic [3:0] STEP_LOCKOUT  = 4'd8;

  typedef enum logic [2:0] {
    BIAS, SEARCH, ACQUIRE, TRIM, CALC, RELEASE, TRACK, FAIL
  } state_t;

  state_t     state;
  logic [7:0] timer;
  logic [1:0] search_bit;
  logic [2:0] votes;
  logic [2:0] arm_age;
  logic [3:0] lockout;
  logic       trimmed;
  logic [4:0] stored_code;
  logic       retry;
  logic       retry_longer;
  logic [2:0] retry_band;
  logic       early;
  logic       keep_bit;
  logic       any_kept;   // a trial band of this search read fast
  logic       at_slow_edge;
  logic       at_fast_edge;
  logic       lo_last;
  logic       hi_last;
  logic       lo_twice;
  logic       hi_twice;
  logic       at_rail;
  logic       held_at_rail;
  logic [2:0] band_found;
  logic       clear_request;
  logic       watching;

  // BAND SEARCH DECISION
  // D < T leaves the taps high from some k up to 8 and low below, a single
  // run. A longer line wraps, so t8 is low, or it shows a second run lower
  // down (D between 1.5T and 2T). smp[8] alone would read early there. A line
  // shorter than the low phase of the reference leaves every tap low, which
  // no line of T or more can do.
  assign early        = (smp == 8'd0) || (smp[8] && ((smp[7:1] & ~smp[8:2]) == 7'd0));
  assign keep_bit     = (votes + {2'd0, early}) >= 3'd2;
  assign at_slow_edge = band_override || (band == 3'd7);
  assign at_fast_edge = band_override || (band == 3'd0);

  // A comparator toward the rail of an edge band, or any comparator with the
  // band overridden, leaves no band to step to. That is a failed try.
  // During acquisition a comparator must be caught in two cycles running.
  // A single cycle over a threshold is the transient of the first large
  // corrections, not where the loop settles.
  assign lo_twice     = vctrl_lo && lo_last;
  assign hi_twice     = vctrl_hi && hi_last;
  assign at_rail      = (lo_twice && at_slow_edge) || (hi_twice && at_fast_edge);
  assign held_at_rail = window_low ? at_slow_edge : at_fast_edge;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lo_last <= 1'b0;
      hi_last <= 1'b0;
    end else begin
      lo_last <= vctrl_lo;
      hi_last <= vctrl_hi;
    end
  end

  // The search finds the slowest band that reads fast at Vmid and takes the
  // next one, the fastest band whose D at Vmid is T or more. The loop then
  // locks at or above Vmid, which leaves the trim its excursion toward 8T/7
  // below. If no trial reads fast, band 0 is taken.
  always_comb begin
    band_found = band;
    if (!keep_bit) band_found[search_bit] = 1'b0;
    if ((any_kept || keep_bit) && band_found != 3'd7) band_found = band_found + 3'd1;
    if (retry && band_found == retry_band) begin
      if (retry_longer && band_found != 3'd7)      band_found = band_found + 3'd1;
      else if (!retry_longer && band_found != 3'd0) band_found = band_found - 3'd1;
    end
  end

  // DETECTOR CLEAR
  // The counters run only while the loop is closed, and restart after every
  // change of band, so that a count from the trim or the last band is never
  // acted on.
  assign watching     = (state == ACQUIRE) || (state == TRACK);
  assign detect_clear = clear_request || !watching;

  // PFD ARM AGE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)                   arm_age <= '0;
    else if (!pfd_arm)            arm_age <= '0;
    else if (arm_age != ARM_SETTLE) arm_age <= arm_age + 3'd1;
  end

  assign fine_valid = pfd_arm && (arm_age == ARM_SETTLE);

  // LAST WINDOW COUNT
  always_ff @(posedge clk or negedge hard_rst_n) begin
    if (!hard_rst_n)                    count_held <= '0;
    else if (state == TRIM && trim_done) count_held <= trim_count;
  end

  // STORED TRIM CODE
  // Kept through a lost reference, so that a failed trim falls back on the
  // last good code.
  always_ff @(posedge clk or negedge hard_rst_n) begin
    if (!hard_rst_n)                                   stored_code <= TRIM_MID;
    else if (state == CALC && calc_done && !calc_invalid && !calc_low_gain) stored_code <= calc_code;
  end

  // SEQUENCE
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= BIAS;
      timer        <= '0;
      search_bit   <= 2'd2;
      votes        <= '0;
      any_kept     <= 1'b0;
      lockout      <= '0;
      trimmed      <= 1'b0;
      retry        <= 1'b0;
      retry_longer <= 1'b0;
      retry_band   <= '0;
      restarts     <= '0;
      band         <= 3'd4;
      trim         <= TRIM_MID;
      cp_en        <= 1'b0;
      preset       <= 1'b1;
      pfd_arm      <= 1'b0;
      locked       <= 1'b0;
      cal_fail     <= 1'b0;
      trim_timeout <= 1'b0;
      trim_start   <= 1'b0;
      calc_start   <= 1'b0;
      clear_request <= 1'b0;
    end else begin
      clear_request <= 1'b0;
      calc_start   <= 1'b0;
      if (timer != 8'hff) timer <= timer + 8'd1;
      if (lockout != 4'd0) lockout <= lockout - 4'd1;

      case (state)
        // Vctrl preset to Vmid, pump off, PFD in reset
        BIAS: begin
          cp_en   <= 1'b0;
          preset  <= 1'b1;
          pfd_arm <= 1'b0;
          locked  <= 1'b0;
          trimmed <= 1'b0;
          trim    <= TRIM_MID;
          if (timer == BIAS_CYCLES - 8'd1) begin
            timer <= '0;
            if (band_override) begin
              band  <= band_value;
              state <= ACQUIRE;
              clear_request <= 1'b1;
            end else begin
              band       <= 3'd4;
              search_bit <= 2'd2;
              votes      <= '0;
              any_kept   <= 1'b0;
              state      <= SEARCH;
            end
          end
        end

        // three steps of four settling and four voting cycles
        SEARCH: begin
          if (timer[2]) votes <= votes + {2'd0, early};
          if (timer[2:0] == 3'd7) begin
            votes <= '0;
            if (keep_bit)  any_kept <= 1'b1;
            if (!keep_bit) band[search_bit] <= 1'b0;
            if (search_bit != 2'd0) begin
              band[search_bit - 2'd1] <= 1'b1;
              search_bit <= search_bit - 2'd1;
            end else begin
              band         <= band_found;
              retry        <= 1'b0;
              timer        <= '0;
              state        <= ACQUIRE;
              clear_request <= 1'b1;
            end
          end
        end

        // loop closed at the mid code, or at the trimmed code after the trim
        ACQUIRE: begin
          preset  <= 1'b0;
          pfd_arm <= 1'b1;
          cp_en   <= 1'b1;
          trim    <= trimmed ? stored_code : TRIM_MID;
          if (clear_request) begin
            timer <= timer;
          end else if ((lo_twice || hi_twice) && lockout == 4'd0 && !at_rail) begin
            band         <= lo_twice ? band + 3'd1 : band - 3'd1;
            lockout      <= STEP_LOCKOUT;
            timer        <= '0;
            clear_request <= 1'b1;
          end else if ((at_rail && lockout == 4'd0) || wrong || timer == ACQUIRE_LIMIT) begin
            if (restarts == 2'd3) begin
              state <= FAIL;
            end else begin
              restarts     <= restarts + 2'd1;
              retry        <= 1'b1;
              retry_longer <= at_rail ? lo_twice : need_longer;
              retry_band   <= band;
              timer        <= '0;
              state        <= BIAS;
            end
          end else if (settled) begin
            timer        <= '0;
            clear_request <= 1'b1;
            if (trimmed || trim_override) begin
              state <= TRACK;
            end else if (!trim_done) begin
              cp_en      <= 1'b0;
              trim       <= TRIM_MEASURE;
              trim_start <= 1'b1;
              state      <= TRIM;
            end
          end
        end

        // pump gated, PFD armed, calibration windows counted on clk_ref
        TRIM: begin
          cp_en <= 1'b0;
          if (trim_done) begin
            if (trim_counter_timeout) begin
              trim_timeout <= 1'b1;
              trim_start   <= 1'b0;
              state        <= RELEASE;
            end else begin
              calc_start <= 1'b1;
              state      <= CALC;
            end
          end else if (vctrl_lo) begin
            // no headroom left in this band for the trim
            trim_timeout <= 1'b1;
            trim_start   <= 1'b0;
            state        <= RELEASE;
          end
        end

        // The line's gain falls toward the top of each band's Vctrl range. A
        // count that asks for more current than code 31 gives means the loop
        // sits too high in this band: the next faster band locks lower, and
        // in band 0 it is a failed try.
        CALC: begin
          if (calc_done) begin
            trim_start <= 1'b0;
            if (calc_low_gain && !calc_invalid) begin
              timer <= '0;
              if (!at_fast_edge) begin
                band          <= band - 3'd1;
                lockout       <= STEP_LOCKOUT;
                clear_request <= 1'b1;
                state         <= ACQUIRE;
              end else if (restarts == 2'd3) begin
                state <= FAIL;
              end else begin
                restarts     <= restarts + 2'd1;
                retry        <= 1'b1;
                retry_longer <= 1'b0;
                retry_band   <= band;
                state        <= BIAS;
              end
            end else begin
              trim_timeout <= calc_invalid;
              state        <= RELEASE;
            end
          end
        end

        // Pump back on at the stored code. The lock detector's own count
        // covers the settling from 8T/7, so the loop goes straight to
        // tracking.
        RELEASE: begin
          trimmed       <= 1'b1;
          trim          <= stored_code;
          cp_en         <= 1'b1;
          timer         <= '0;
          clear_request <= 1'b1;
          state         <= TRACK;
        end

        TRACK: begin
          if (!clear_request) begin
            if (!locked && in_lock) locked <= 1'b1;
            if (locked && lost)     locked <= 1'b0;
            // The search reads the band at Vmid and would find this one again,
            // so it is told to move one band toward the comparator's side.
            if (window_held && !held_at_rail) begin
              locked       <= 1'b0;
              timer        <= '0;
              retry        <= 1'b1;
              retry_longer <= window_low;
              retry_band   <= band;
              state        <= BIAS;
            end else if (window_held || wrong) begin
              locked <= 1'b0;
              timer  <= '0;
              if (restarts == 2'd3) begin
                state <= FAIL;
              end else begin
                restarts     <= restarts + 2'd1;
                retry        <= 1'b1;
                retry_longer <= window_held ? window_low : need_longer;
                retry_band   <= band;
                state        <= BIAS;
              end
            end
          end
        end

        // loop held at Vmid until reset
        default: begin
          cp_en      <= 1'b0;
          preset     <= 1'b1;
          pfd_arm    <= 1'b0;
          locked     <= 1'b0;
          cal_fail   <= 1'b1;
          trim_start <= 1'b0;
        end
      endcase
    end
  end

endmodule
