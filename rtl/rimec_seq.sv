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
  input  logic [4:0] trim_value,
  input  logic       restart,        // an override written: start again from the bias step

  // window counter and trim arithmetic
  output logic       trim_start,
  input  logic       trim_done,      // synchronized
  input  logic       trim_counter_timeout,
  input  logic [6:0] trim_count,     // frozen once trim_done is seen
  output logic [6:0] count_held,
  output logic       calc_start,
  input  logic       calc_done,
  input  logic       calc_invalid,
  input  logic       calc_clamp,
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
  output logic       trim_clamp,
  output logic       retried         // one cycle for each band step or restart
);

  localparam logic [4:0] TRIM_MID      = 5'd16;  // the count is taken here
  localparam logic [7:0] BIAS_CYCLES   = 8'd16;
  localparam logic [7:0] ACQUIRE_LIMIT = 8'd64;
  localparam logic [7:0] TRACK_LIMIT   = 8'd64;
  localparam logic [2:0] ARM_SETTLE    = 3'd6;  // re-timing of upl and dnl plus the synchronizer
  localparam logic [3:0] STEP_LOCKOUT  = 4'd8;
  localparam logic [1:0] TRY_LIMIT     = 2'd3;

  typedef enum logic [2:0] {
    BIAS, SEARCH, ACQUIRE, TRIM, CALC, RELEASE, TRACK, FAIL
  } state_t;

  state_t     state;
  logic [7:0] timer;
  logic [1:0] search_bit;
  logic [2:0] search_mask;
  logic [2:0] passed;
  logic [2:0] votes;
  logic [2:0] arm_age;
  logic [3:0] lockout;
  logic [1:0] tries;
  logic [4:0] stored_code;
  logic [2:0] stored_band;
  logic       stored_valid;
  logic [4:0] fallback_code;
  logic       retry;
  logic       retry_longer;
  logic [2:0] retry_band;
  logic       early;
  logic       keep_bit;
  logic       at_slow_edge;
  logic       at_fast_edge;
  logic       lo_last;
  logic       hi_last;
  logic       lo_twice;
  logic       hi_twice;
  logic       at_rail;
  logic       out_of_tries;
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
  assign out_of_tries = (tries == TRY_LIMIT);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      lo_last <= 1'b0;
      hi_last <= 1'b0;
    end else begin
      lo_last <= vctrl_lo;
      hi_last <= vctrl_hi;
    end
  end

  // The search looks for the number of bands whose D at Vmid is under T,
  // which is the fastest band whose D is T or more. Each step tries the band
  // below the candidate: 3, then 1 or 5, then 0, 2, 4 or 6. A trial that
  // reads fast keeps the candidate's bit. Band 0 is a trial like the others,
  // so a T between D(0) and D(1) ends in band 1.
  assign search_mask = 3'd1 << search_bit;
  assign passed      = keep_bit ? band + 3'd1 : (band + 3'd1) & ~search_mask;

  always_comb begin
    band_found = passed;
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
  // Kept through a lost reference with the band it was trimmed in. A trim
  // that gives no usable count applies it in that band, and the mid code in
  // any other.
  always_ff @(posedge clk or negedge hard_rst_n) begin
    if (!hard_rst_n) begin
      stored_code  <= TRIM_MID;
      stored_band  <= '0;
      stored_valid <= 1'b0;
    end else if (state == CALC && calc_done && !calc_invalid) begin
      stored_code  <= calc_code;
      stored_band  <= band;
      stored_valid <= 1'b1;
    end
  end

  assign fallback_code = (stored_valid && stored_band == band) ? stored_code : TRIM_MID;

  // SEQUENCE
  // Every band step and restart is a try. The fourth after a start from the
  // bias step, or after a lock, holds the loop with cal_fail.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state        <= BIAS;
      timer        <= '0;
      search_bit   <= 2'd2;
      votes        <= '0;
      lockout      <= '0;
      tries        <= '0;
      retry        <= 1'b0;
      retry_longer <= 1'b0;
      retry_band   <= '0;
      retried      <= 1'b0;
      band         <= 3'd3;
      trim         <= TRIM_MID;
      cp_en        <= 1'b0;
      preset       <= 1'b1;
      pfd_arm      <= 1'b0;
      locked       <= 1'b0;
      cal_fail     <= 1'b0;
      trim_timeout <= 1'b0;
      trim_clamp   <= 1'b0;
      trim_start   <= 1'b0;
      calc_start   <= 1'b0;
      clear_request <= 1'b0;
    end else if (restart) begin
      state        <= BIAS;
      timer        <= '0;
      lockout      <= '0;
      tries        <= '0;
      retry        <= 1'b0;
      retried      <= 1'b0;
      cp_en        <= 1'b0;
      preset       <= 1'b1;
      pfd_arm      <= 1'b0;
      locked       <= 1'b0;
      cal_fail     <= 1'b0;
      trim_start   <= 1'b0;
      calc_start   <= 1'b0;
      clear_request <= 1'b0;
    end else begin
      clear_request <= 1'b0;
      calc_start   <= 1'b0;
      retried      <= 1'b0;
      if (timer != 8'hff) timer <= timer + 8'd1;
      if (lockout != 4'd0) lockout <= lockout - 4'd1;

      case (state)
        // Vctrl preset to Vmid, pump off, PFD in reset; the overrides apply
        // from here on
        BIAS: begin
          cp_en   <= 1'b0;
          preset  <= 1'b1;
          pfd_arm <= 1'b0;
          locked  <= 1'b0;
          trim    <= trim_override ? trim_value : TRIM_MID;
          if (band_override) band <= band_value;
          if (timer == BIAS_CYCLES - 8'd1) begin
            timer <= '0;
            if (band_override) begin
              state <= ACQUIRE;
              clear_request <= 1'b1;
            end else begin
              band       <= 3'd3;
              search_bit <= 2'd2;
              votes      <= '0;
              state      <= SEARCH;
            end
          end
        end

        // three steps of four settling and four voting cycles
        SEARCH: begin
          if (timer[2]) votes <= votes + {2'd0, early};
          if (timer[2:0] == 3'd7) begin
            votes <= '0;
            if (search_bit != 2'd0) begin
              band       <= (passed | (search_mask >> 1)) - 3'd1;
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

        // loop closed at the mid code, or at the override
        ACQUIRE: begin
          preset  <= 1'b0;
          pfd_arm <= 1'b1;
          cp_en   <= 1'b1;
          trim    <= trim_override ? trim_value : TRIM_MID;
          if (clear_request) begin
            timer <= timer;
          end else if ((lo_twice || hi_twice) && lockout == 4'd0 && !at_rail) begin
            if (out_of_tries) begin
              state <= FAIL;
            end else begin
              tries        <= tries + 2'd1;
              retried      <= 1'b1;
              band         <= lo_twice ? band + 3'd1 : band - 3'd1;
              lockout      <= STEP_LOCKOUT;
              timer        <= '0;
              clear_request <= 1'b1;
            end
          end else if ((at_rail && lockout == 4'd0) || wrong || timer == ACQUIRE_LIMIT) begin
            if (out_of_tries) begin
              state <= FAIL;
            end else begin
              tries        <= tries + 2'd1;
              retried      <= 1'b1;
              retry        <= 1'b1;
              retry_longer <= at_rail ? lo_twice : need_longer;
              retry_band   <= band;
              timer        <= '0;
              state        <= BIAS;
            end
          end else if (settled) begin
            timer        <= '0;
            clear_request <= 1'b1;
            if (trim_override) begin
              state <= TRACK;
            end else if (!trim_done) begin
              cp_en        <= 1'b0;
              trim         <= TRIM_MID;
              trim_start   <= 1'b1;
              trim_timeout <= 1'b0;
              trim_clamp   <= 1'b0;
              state        <= TRIM;
            end
          end
        end

        // pump gated, PFD armed, calibration windows counted on clk_ref at
        // the mid code
        TRIM: begin
          cp_en <= 1'b0;
          trim  <= TRIM_MID;
          if (trim_done && !trim_counter_timeout) begin
            calc_start <= 1'b1;
            state      <= CALC;
          end else if (trim_done || vctrl_lo) begin
            // no count, or no headroom left in this band for the trim
            trim_timeout <= 1'b1;
            trim_start   <= 1'b0;
            trim         <= fallback_code;
            state        <= RELEASE;
          end
        end

        // A code past either end of the trim keeps the band and the end code,
        // which still locks with g off its target, and says so. A step to the
        // next band would land where that band cannot reach T, or where the
        // trim cannot reach 8T/7.
        CALC: begin
          if (calc_done) begin
            trim_start   <= 1'b0;
            trim_timeout <= calc_invalid;
            trim_clamp   <= calc_clamp && !calc_invalid;
            trim         <= calc_invalid ? fallback_code : calc_code;
            state        <= RELEASE;
          end
        end

        // Pump back on at the new code. The lock detector's own count covers
        // the settling from 8T/7, so the loop goes straight to tracking.
        RELEASE: begin
          cp_en         <= 1'b1;
          timer         <= '0;
          clear_request <= 1'b1;
          state         <= TRACK;
        end

        TRACK: begin
          if (locked) timer <= '0;
          if (!clear_request) begin
            if (!locked && in_lock) begin
              locked <= 1'b1;
              tries  <= '0;
            end
            if (locked && lost) locked <= 1'b0;
            // The search reads the band at Vmid and would find this one again,
            // so it is told to move one band toward the comparator's side.
            if (window_held || wrong || (!locked && timer == TRACK_LIMIT)) begin
              locked <= 1'b0;
              timer  <= '0;
              if (out_of_tries) begin
                state <= FAIL;
              end else begin
                tries        <= tries + 2'd1;
                retried      <= 1'b1;
                retry        <= 1'b1;
                retry_longer <= window_held ? window_low : need_longer;
                retry_band   <= band;
                state        <= BIAS;
              end
            end
          end
        end

        // loop held at Vmid until reset or an override is written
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
