// Self-checking bench of the control logic closed around the real-number model.
`timescale 1s/1fs
module logic_tb;

  logic       ref_clk;
  logic       rst_n;
  logic [3:0] addr;
  logic [7:0] wdata;
  logic       wr;
  logic       rd;
  logic [7:0] rdata;
  logic       clk_out;
  logic       locked;
  logic       cal_fail;
  logic       trim_timeout;
  logic [2:0] band;
  logic [4:0] trim;

  rimec_model dut (
    .ref_clk      (ref_clk),
    .rst_n        (rst_n),
    .addr         (addr),
    .wdata        (wdata),
    .wr           (wr),
    .rd           (rd),
    .rdata        (rdata),
    .clk_out      (clk_out),
    .locked       (locked),
    .cal_fail     (cal_fail),
    .trim_timeout (trim_timeout),
    .band         (band),
    .trim         (trim)
  );

  localparam real PS = 1e-12;
  localparam real NS = 1e-9;

  // REFERENCE
  // The generator runs freely; a stop holds the reference at the level it
  // had just after one of its edges, and the release waits for the same edge.
  real  period;
  real  duty;
  logic ref_gen;
  logic hold;
  logic hold_level;

  initial begin
    period     = 1.0 * NS;
    duty       = 0.5;
    ref_gen    = 1'b0;
    hold       = 1'b0;
    hold_level = 1'b0;
    #(0.3 * NS);
    forever begin
      ref_gen = 1'b1;
      #(duty * period);
      ref_gen = 1'b0;
      #((1.0 - duty) * period);
    end
  end

  assign ref_clk = hold ? hold_level : ref_gen;

  // CHECKS
  integer checks;
  integer failures;
  string  case_name;

  initial begin
    checks   = 0;
    failures = 0;
  end

  task automatic check(input bit ok, input string what);
    checks = checks + 1;
    if (!ok) failures = failures + 1;
    $display("%s  %s: %s", ok ? "pass" : "FAIL", case_name, what);
  endtask

  function automatic real magnitude(input real x);
    return x < 0.0 ? -x : x;
  endfunction

  // REGISTER BUS
  task automatic reg_write(input logic [3:0] where, input logic [7:0] value);
    @(negedge dut.clk_logic);
    addr  = where;
    wdata = value;
    wr    = 1'b1;
    @(negedge dut.clk_logic);
    wr    = 1'b0;
  endtask

  task automatic reg_read(input logic [3:0] where, output logic [7:0] value);
    @(negedge dut.clk_logic);
    addr = where;
    rd   = 1'b1;
    @(negedge dut.clk_logic);
    rd   = 1'b0;
    value = rdata;
  endtask

  // SEQUENCE HELPERS
  task automatic start(input real new_period, input real new_duty);
    period = new_period;
    duty   = new_duty;
    rst_n  = 1'b0;
    #(20.0 * NS);
    @(negedge ref_clk);
    rst_n  = 1'b1;
    run_cycles(12);  // reset synchronizers
  endtask

  task automatic run_cycles(input integer n);
    repeat (n) #(period);
  endtask

  // Waits up to limit reference cycles since reset release; returns the cycle
  // at which locked rose, or -1.
  task automatic wait_lock(input integer limit, output integer at);
    at = -1;
    while (at < 0 && dut.cycle < limit) begin
      #(period);
      if (locked) at = dut.cycle;
    end
  endtask

  // The fastest band whose D at Vmid is T or more; band 7 if none is, band 0
  // if every band is.
  function automatic int expected_band(input real t);
    int b, found;
    found = 0;
    for (b = 0; b < 8; b++)
      if (dut.u_line.table_delay(b, dut.u_line.vmid) < t) found = b < 7 ? b + 1 : 7;
    return found;
  endfunction

  // The loop's pulses carry pulse_gain times the pump's DC charge per second
  // of error, so the loop gain is that much above Icp Kd / C_f.
  function automatic real gain_at(input int code);
    return dut.u_pump.pulse_gain * dut.u_pump.current_mean(code) * dut.kd / dut.u_pump.cf;
  endfunction

  function automatic real target_of(input int b);
    return dut.u_ctrl.u_regs.target[b*8 +: 8] / 256.0;
  endfunction

  // BAND AT THE END OF THE SEARCH
  // The band the sequencer holds when it first enters acquisition after
  // the start, before any step of acquisition can move it.
  task automatic search_band(output int found);
    while (dut.u_ctrl.u_seq.state != 3'd2 && dut.cycle < 400) #(0.25 * period);
    found = dut.u_ctrl.u_seq.state == 3'd2 ? dut.u_ctrl.u_seq.band : -1;
  endtask

  // REFERENCE STOP
  // Holds the reference low for 20 ns after a falling edge, then lets the
  // generator through again on its next falling edge.
  task automatic stop_reference();
    @(negedge ref_gen);
    hold_level = 1'b0;
    hold       = 1'b1;
    #(20.0 * NS);
    @(negedge ref_gen);
    hold = 1'b0;
  endtask

  // REFERENCE STOPPED, THEN LOCK AGAIN
  task automatic stop_and_relock();
    int cycles;
    stop_reference();
    cycles = 0;
    while (!locked && cycles < 600) begin
      #(period);
      cycles = cycles + 1;
    end
    check(locked, $sformatf("locked again %0d cycles after the reference returned", cycles));
  endtask

  // LOOP GAIN AT THE LOCK POINT
  // Scales the line's gain so that g at the mid code, where the loop will
  // lock in band b, is g_want.
  task automatic set_gain(input int b, input real g_want, output real g_true);
    real s, lo, hi, v_lock;
    s = 1.0;
    repeat (6) begin
      dut.u_line.gain_scale = s;
      lo = 0.0;
      hi = 1.0;
      repeat (40) begin
        v_lock = 0.5 * (lo + hi);
        if (dut.u_line.line_delay(b, v_lock) > period) lo = v_lock;
        else                                              hi = v_lock;
      end
      g_true = dut.u_pump.pulse_gain * dut.u_pump.current_mean(16) * dut.u_line.line_gain(b, v_lock)
               / dut.u_pump.cf;
      s = s * g_want / g_true;
    end
    dut.u_line.gain_scale = s;
    dut.gain_scale        = s;
  endtask

  // OVERRIDES WRITTEN DURING LOCK
  // From the write on, locked must be low at every logic clock edge until
  // the loop locks again, the band and trim may change only while the pump
  // is off, and while locked is high D - T must stay within 5 ps.
  integer override_faults;
  integer locked_off;
  bit     watch_override;
  logic [2:0] band_seen;
  logic [4:0] trim_seen;

  initial begin
    watch_override  = 1'b0;
    override_faults = 0;
    locked_off      = 0;
  end

  always @(posedge dut.clk_logic) if (watch_override) begin
    #(1.0 * PS);
    if ((band !== band_seen || trim !== trim_seen) && dut.cp_en) override_faults = override_faults + 1;
    if (locked && magnitude(dut.delay - period) > 5.0 * PS) override_faults = override_faults + 1;
    band_seen = band;
    trim_seen = trim;
  end

  task automatic override_case(input real fref, input logic [3:0] where, input logic [7:0] value,
                               input logic [7:0] control);
    integer at, high_after;
    logic [7:0] status;
    lock_case(fref, 0.5, 0);
    band_seen       = band;
    trim_seen       = trim;
    override_faults = 0;
    watch_override  = 1'b1;
    reg_write(where, value);
    reg_write(4'h0, control);
    high_after = 0;
    repeat (8) begin
      @(posedge dut.clk_logic);
      #(1.0 * PS);
      if (locked) high_after = high_after + 1;
    end
    check(high_after == 0 && dut.u_ctrl.u_seq.state == 3'd0 || dut.u_ctrl.u_seq.state == 3'd2,
          $sformatf("locked low at once and the sequence restarted (%0d logic cycles high, state %0d)",
                    high_after, dut.u_ctrl.u_seq.state));
    at = dut.cycle;
    wait_lock(at + 800, at);
    check(at > 0, $sformatf("locked again at cycle %0d with the override", at));
    watch_override = 1'b0;
    check(override_faults == 0,
          $sformatf("band and trim changed only with the pump off, D - T within 5 ps while locked (%0d faults)",
                    override_faults));
    check(magnitude(dut.delay - period) < 5.0 * PS, $sformatf("D - T %0.2f ps", (dut.delay - period) / PS));
    reg_read(4'h4, status);
    check(!status[1], $sformatf("no cal_fail (status 0x%02h)", status));
  endtask

  // OLD WINDOW COUNT
  // The window counter as it was, with the count reading the falling-edge
  // cal flop, run beside the real one on the same clock and inputs.
  logic [6:0] old_count;
  logic       old_running;
  logic       old_done;

  always @(posedge dut.tap[0] or negedge dut.u_ctrl.u_window_counter.rst_n) begin
    if (!dut.u_ctrl.u_window_counter.rst_n || !dut.u_ctrl.u_window_counter.start_ref) begin
      old_running <= 1'b0;
      old_count   <= '0;
      old_done    <= 1'b0;
    end else if (!old_running && !old_done) begin
      old_running <= 1'b1;
    end else if (old_running) begin
      if (dut.u_ctrl.u_window_counter.cal && !dut.u_ctrl.u_window_counter.t7_early) begin
        old_running <= 1'b0;
        old_done    <= 1'b1;
      end else if (old_count == 7'd114) begin
        old_running <= 1'b0;
        old_done    <= 1'b1;
      end else if (dut.u_ctrl.u_window_counter.cal) begin
        old_count <= old_count + 7'd1;
      end
    end
  end

  // FIRST CORRECTION AFTER ARMING
  // Each time the pump is enabled, the first move of Vctrl must have the sign
  // of D - T (a long line needs a higher Vctrl), whatever reference edge the
  // arm came after.
  bit watch_arming;

  initial watch_arming = 1'b0;

  always @(posedge dut.cp_en) if (watch_arming) begin : first_correction
    real error, v0;
    integer n;
    #0;
    error = dut.u_line.line_delay(dut.band, dut.u_bias.vbias) - period;
    v0    = dut.vctrl;
    n     = 0;
    if (magnitude(error) > 3.0 * PS) begin
      while (magnitude(dut.vctrl - v0) < 1e-3 && n < 40 && dut.cp_en) begin
        #(period);
        n = n + 1;
      end
      check((dut.vctrl - v0) * error > 0.0 && magnitude(dut.vctrl - v0) >= 1e-3,
            $sformatf("first correction after arming at D - T = %0.1f ps moved Vctrl by %0.2f mV",
                      error / PS, (dut.vctrl - v0) * 1e3));
    end
  end

  // LOCK CASE
  task automatic lock_case(input real fref, input real new_duty, input bit check_gain);
    integer at, b, drops;
    real g, target;
    start(1.0 / fref, new_duty);
    wait_lock(500, at);
    check(at > 0, $sformatf("locked at cycle %0d of 500 at %0.3f GHz", at, fref / 1e9));
    b = expected_band(period);
    check(band == b, $sformatf("band %0d, expected %0d from D at Vmid", band, b));
    drops = 0;
    repeat (300) begin
      #(period);
      if (!locked) drops = drops + 1;
    end
    check(drops == 0, $sformatf("locked held 300 cycles (%0d cycles low)", drops));
    check(magnitude(dut.phase_error) < 5.0 * PS, $sformatf("phase error %0.2f ps", dut.phase_error / PS));
    check(magnitude(dut.delay - period) < 5.0 * PS, $sformatf("D - T %0.2f ps, not a harmonic", (dut.delay - period) / PS));
    check(!cal_fail && !trim_timeout, "no cal_fail and no trim_timeout");
    if (check_gain) begin
      g      = gain_at(trim);
      target = target_of(band);
      check(magnitude(g / target - 1.0) <= 0.05,
            $sformatf("trimmed g %0.4f against %0.4f (%+0.1f %%), code %0d, g at code 16 %0.4f",
                      g, target, (g / target - 1.0) * 100.0, trim, gain_at(16)));
    end
  endtask

  // CALIBRATION THAT CANNOT SUCCEED
  // A reference that no band reaches inside the comparator window: every try
  // ends on a comparator in the edge band, and the fourth holds the loop.
  task automatic beyond_case(input real fref, input string where);
    integer drops;
    logic [7:0] value;
    start(1.0 / fref, 0.5);
    drops = 0;
    while (!cal_fail && dut.cycle < 4000) begin
      #(period);
      if (locked) drops = drops + 1;
    end
    check(cal_fail, $sformatf("cal_fail at cycle %0d at %0.3f GHz, %s", dut.cycle, fref / 1e9, where));
    run_cycles(400);
    check(drops == 0 && !locked, $sformatf("locked never high (%0d cycles high)", drops));
    check(dut.preset && !dut.cp_en && magnitude(dut.vctrl - dut.u_line.vmid) < 5e-3,
          $sformatf("loop held at Vmid (%0.4f V)", dut.vctrl));
    reg_read(4'h4, value);
    check(value[1] && !value[0] && value[7:5] == 3'd3, $sformatf("status reads cal_fail after 3 restarts (0x%02h)", value));
  endtask

  // CASES
  initial begin : cases
    integer at, drops, n;
    logic [7:0] value;
    real t_stop, t_drop, boundary, s, g_want, g_true, g, target, lo, hi, v_lock;
    real v_peak, v_edge, threshold;
    string level_name;

    rst_n = 1'bx;
    addr  = 4'd0;
    wdata = 8'd0;
    wr    = 1'b0;
    rd    = 1'b0;
    #(1.0 * PS);
    rst_n = 1'b0;
    if (!$value$plusargs("case=%s", case_name)) $fatal(1, "logic_tb: no +case=NAME");


      // NORMAL LOCK AND ARMING
      if (case_name == "lock_0p8") begin watch_arming = 1; lock_case(0.8e9, 0.5, 1); end
      else if (case_name == "lock_1p0") begin watch_arming = 1; lock_case(1.0e9, 0.5, 1); end
      else if (case_name == "lock_1p2") begin watch_arming = 1; lock_case(1.2e9, 0.5, 1); end
      else if (case_name == "arm_0p8_duty60") begin watch_arming = 1; lock_case(0.8e9, 0.6, 0); end
      else if (case_name == "arm_1p2_duty40") begin watch_arming = 1; lock_case(1.2e9, 0.4, 0); end

      // BAND BOUNDARY
      // Just above and below the reference at which the search changes band,
      // then a slow sweep across it while locked.
      else if (case_name == "band_boundary") begin
        boundary = dut.u_line.table_delay(2, dut.u_line.vmid);
        lock_case(1.0 / (1.01 * boundary), 0.5, 0);
        lock_case(1.0 / (0.99 * boundary), 0.5, 0);
        drops = 0;
        for (n = 0; n < 2000; n++) begin
          period = boundary * (0.99 + 0.02 * n / 2000.0);
          #(period);
          if (!locked) drops = drops + 1;
        end
        check(drops == 0, $sformatf("locked held through a 2 %% sweep across the boundary (%0d cycles low)", drops));
        check(magnitude(dut.phase_error) < 5.0 * PS, $sformatf("phase error after the sweep %0.2f ps", dut.phase_error / PS));
      end

      // DRIFT AFTER LOCK
      // The line's delay halves slowly after lock; the low comparator must
      // move the loop to a slower band and lock again.
      else if (case_name == "drift") begin
        lock_case(1.0e9, 0.5, 0);
        n = band;
        for (at = 0; at < 5000; at++) begin
          dut.u_line.delay_scale = 1.0 - 0.5 * at / 5000.0;
          #(period);
        end
        at = dut.cycle;
        while (!locked && dut.cycle < at + 800) #(period);
        check(locked, $sformatf("locked again %0d cycles after the drift", dut.cycle - at));
        check(band > n, $sformatf("band moved from %0d to %0d", n, band));
        check(!cal_fail, "no cal_fail");
        check(magnitude(dut.delay - period) < 5.0 * PS, $sformatf("D - T %0.2f ps", (dut.delay - period) / PS));
      end

      // CALIBRATION THAT CANNOT SUCCEED
      else if (case_name == "cal_fail_rail") begin
        start(1.0 / 2.2e9, 0.5);
        drops = 0;
        while (!cal_fail && dut.cycle < 3000) begin
          #(period);
          if (locked) drops = drops + 1;
        end
        check(cal_fail, $sformatf("cal_fail at cycle %0d with band 0 short of 2.2 GHz", dut.cycle));
        run_cycles(400);
        check(drops == 0 && !locked, "locked never high");
        check(dut.preset && !dut.cp_en, "loop held at Vmid");
        check(magnitude(dut.vctrl - dut.u_line.vmid) < 5e-3, $sformatf("Vctrl %0.4f V", dut.vctrl));
        reg_read(4'h4, value);
        check(value[1] && !value[0], $sformatf("status reads cal_fail (0x%02h)", value));
      end

      // LOCK ON A WINDOW LIMIT
      // After lock the high threshold moves into the ripple of Vctrl, above
      // its value at every logic clock edge and below its peaks, as a
      // comparator offset that drifted onto the lock point would be. The
      // comparator then flickers once a reference cycle; the loop must leave
      // the band for the next faster one and lock clear of the threshold.
      else if (case_name == "window_flicker") begin
        lock_case(1.0e9, 0.5, 0);
        n      = band;
        v_peak = 0.0;
        v_edge = 0.0;
        fork
          begin
            repeat (20) @(posedge dut.clk_logic);
          end
          forever @(dut.vctrl) if (dut.vctrl > v_peak) v_peak = dut.vctrl;
          forever @(posedge dut.clk_logic) if (dut.vctrl > v_edge) v_edge = dut.vctrl;
        join_any
        disable fork;
        check(v_peak - v_edge > 1e-7,
              $sformatf("Vctrl peaks %0.1f uV above its value at the logic clock edges", (v_peak - v_edge) * 1e6));
        threshold = 0.5 * (v_edge + v_peak);
        dut.u_window.threshold_hi = threshold;

        drops = -1;
        at    = dut.cycle;
        while (dut.cycle < at + 200 && drops < 0) begin
          #(period);
          if (!locked) drops = dut.cycle - at;
        end
        check(drops >= 0, $sformatf("locked dropped %0d cycles after the threshold moved to %0.6f V", drops, threshold));
        at = dut.cycle;
        wait_lock(at + 1500, drops);
        check(drops > 0, $sformatf("locked again at cycle %0d, limit %0d", drops, at + 1500));
        check(band == n - 1, $sformatf("band %0d, one faster than %0d", band, n));
        run_cycles(100);
        check(locked && dut.vctrl < threshold - 5e-3, $sformatf("Vctrl %0.4f V, clear of the threshold", dut.vctrl));
        check(!cal_fail, "no cal_fail");
      end

      // A reference 3 % beyond the reach of band 0 at the high limit and of
      // band 7 at the low one.
      else if (case_name == "beyond_fast") begin
        beyond_case(1.03 / dut.u_line.table_delay(0, dut.u_window.threshold_hi), "3 % faster than band 0 at the high limit");
      end
      else if (case_name == "beyond_slow") begin
        beyond_case(0.97 / dut.u_line.table_delay(7, dut.u_window.threshold_lo), "3 % slower than band 7 at the low limit");
      end

      else if (case_name == "stuck_short") begin
        dut.u_line.delay_scale = 0.4;
        dut.gain_scale = 0.0;
        start(1.0 * NS, 0.5);
        drops = 0;
        while (!cal_fail && dut.cycle < 4000) begin
          #(period);
          if (locked) drops = drops + 1;
        end
        check(cal_fail, $sformatf("cal_fail at cycle %0d with the line stuck at 0.4 of its delay", dut.cycle));
        run_cycles(400);
        check(drops == 0 && !locked, "locked never high");
        check(dut.preset && !dut.cp_en && magnitude(dut.vctrl - dut.u_line.vmid) < 5e-3,
              $sformatf("loop held at Vmid (%0.4f V)", dut.vctrl));
        reg_read(4'h4, value);
        check(value[1] && !value[0], $sformatf("status reads cal_fail after %0d tries (0x%02h)", value[7:5], value));
      end

      // FALSE LOCK NEAR 2T
      // The line slows by 1.96 during the last search step, so the loop
      // closes at 1.6T and the PFD pulls it to 2T, where it would hold a
      // period late. At 0.8 GHz a faster band still reaches T.
      else if (case_name == "false_lock_2t") begin
        start(1.0 / 0.8e9, 0.5);
        wait (dut.u_ctrl.u_seq.state == 3'd1 && dut.u_ctrl.u_seq.search_bit == 2'd0);
        dut.u_line.delay_scale = 1.96;
        drops = 0;
        at = dut.cycle;
        while (dut.u_ctrl.u_regs.history == 3'd0 && dut.cycle < at + 400) begin
          #(period);
          if (locked) drops = drops + 1;
        end
        check(dut.u_ctrl.u_regs.history == 3'd1 && drops == 0,
              $sformatf("false-lock guard restarted %0d cycles after the loop closed at D - T = %0.0f ps, locked never high",
                        dut.cycle - at, (dut.delay - period) / PS));
        wait_lock(1200, at);
        check(at > 0, $sformatf("locked at cycle %0d after the restart", at));
        check(magnitude(dut.delay - period) < 5.0 * PS, $sformatf("D - T %0.2f ps, not at 2T", (dut.delay - period) / PS));
        reg_read(4'h4, value);
        check(value[7:5] == 3'd1 && !value[1], $sformatf("status reads one restart and no cal_fail (0x%02h)", value));
      end

      // REFERENCE STOPPED
      else if (case_name == "ref_stop_high_0p8" || case_name == "ref_stop_low_0p8" || case_name == "ref_stop_high_1p2" || case_name == "ref_stop_low_1p2") begin
        lock_case(case_name.substr(case_name.len() - 3, case_name.len() - 1) == "0p8" ? 0.8e9 : 1.2e9, 0.5, 0);
        if (case_name.substr(9, 12) == "high") begin
          @(posedge ref_gen);
          hold_level = 1'b1;
        end else begin
          @(negedge ref_gen);
          hold_level = 1'b0;
        end
        hold   = 1'b1;
        t_stop = $realtime;
        t_drop = -1.0;
        while ($realtime - t_stop < 20.0 * NS) begin
          #(0.1 * NS);
          if (t_drop < 0.0 && !locked) t_drop = $realtime;
        end
        if (hold_level) level_name = "high";
        else            level_name = "low";
        check(t_drop > 0.0 && t_drop - t_stop <= 10.0 * NS,
              $sformatf("locked dropped %0.2f ns after the reference stopped %s", (t_drop - t_stop) / NS, level_name));
        check(dut.preset && !dut.cp_en, "pump gated and Vctrl preset while the reference is away");
        if (hold_level) @(posedge ref_gen);
        else            @(negedge ref_gen);
        hold = 1'b0;
        n = 0;
        while (!locked && n < 500) begin
          #(period);
          n = n + 1;
        end
        check(locked, $sformatf("locked again %0d cycles after the reference returned", n));
        check(!cal_fail, "no cal_fail");
      end

      // REGISTERS
      else if (case_name == "registers") begin
        start(1.0 * NS, 0.5);
        reg_read(4'h0, value); check(value == 8'h00, $sformatf("control resets to 0x%02h", value));
        reg_read(4'h2, value); check(value == 8'd16, $sformatf("trim override value resets to %0d", value));
        reg_read(4'h3, value); check(value == 8'd127, $sformatf("curvature resets to %0d", value));
        reg_read(4'hB, value); check(value == 8'd76, $sformatf("band 3 target resets to %0d", value));

        // overrides written while the biases settle
        reg_write(4'h1, 8'd2);
        reg_write(4'h2, 8'd20);
        reg_write(4'h0, 8'h03);
        run_cycles(8);  // the overrides apply from the bias step's next cycle
        check(band == 3'd2 && trim == 5'd20, $sformatf("outputs follow the overrides (band %0d, trim %0d)", band, trim));
        wait_lock(500, at);
        check(at > 0, $sformatf("locked with band and trim overridden at cycle %0d", at));
        check(band == 3'd2 && trim == 5'd20, $sformatf("overrides held through the sequence (band %0d, trim %0d)", band, trim));
        reg_read(4'h5, value); check(value == 8'd2, $sformatf("band reads back %0d", value));
        reg_read(4'h6, value); check(value == 8'd20, $sformatf("trim reads back %0d", value));
        reg_read(4'h4, value); check(value[0], $sformatf("status reads locked (0x%02h)", value));
        reg_read(4'h1, value); check(value == 8'd2, $sformatf("band override reads back %0d", value));
        reg_read(4'h0, value); check(value == 8'h03, $sformatf("control reads back 0x%02h", value));

        // targets and the normal calibration after a reset
        start(1.0 * NS, 0.5);
        reg_write(4'hD, 8'd90);
        reg_read(4'hD, value); check(value == 8'd90, $sformatf("band 5 target reads back %0d", value));
        n = expected_band(period);
        reg_write(4'h8 + 4'(n), 8'd70);
        reg_read(4'h8 + 4'(n), value); check(value == 8'd70, $sformatf("band %0d target reads back %0d", n, value));
        wait_lock(500, at);
        check(at > 0, $sformatf("locked with the overrides released, cycle %0d", at));
        reg_read(4'h5, value); check(value == expected_band(period), $sformatf("band reads back %0d", value));
        reg_read(4'h6, value); check(value == trim, $sformatf("trim reads back %0d", value));
        reg_read(4'h7, value); check(value > 8'd2 && value < 8'd100, $sformatf("window count reads %0d", value));
        g = gain_at(trim);
        check(magnitude(g / (70.0 / 256.0) - 1.0) <= 0.05,
              $sformatf("trimmed g %0.4f follows the written target %0.4f", g, 70.0 / 256.0));
      end

      // TRIM TIMEOUT
      // Band 1 held by override at a reference it reaches 7 % inside the low
      // comparator, so the loop locks but the trim's 8T/7 lies past the window.
      else if (case_name == "trim_timeout") begin
        s = dut.u_line.line_delay(1, dut.u_window.threshold_lo) / 1.07;
        start(s, 0.5);
        reg_write(4'h1, 8'd1);
        reg_write(4'h0, 8'h01);
        while (!trim_timeout && dut.cycle < 1500) #(period);
        check(trim_timeout, $sformatf("trim_timeout at cycle %0d, band 1 at %0.3f GHz", dut.cycle, 1.0 / s / 1e9));
        run_cycles(20);
        check(trim == 5'd16, $sformatf("stored code kept (%0d)", trim));
        wait_lock(1500, at);
        check(at > 0, $sformatf("locked at the stored code, cycle %0d", at));
        reg_read(4'h4, value);
        check(value[2] && !value[1], $sformatf("status reads trim_timeout (0x%02h)", value));
      end

      // STATIC OFFSETS
      else if (case_name == "offset_0" || case_name == "offset_p2" || case_name == "offset_m2" || case_name == "offset_p5" || case_name == "offset_m5") begin
        s = 0.0;
        if (case_name == "offset_p2") s =  2.0 * PS;
        if (case_name == "offset_m2") s = -2.0 * PS;
        if (case_name == "offset_p5") s =  5.0 * PS;
        if (case_name == "offset_m5") s = -5.0 * PS;
        dut.extra_offset = s;
        start(1.0 * NS, 0.5);
        wait_lock(500, at);
        check(at > 0, $sformatf("locked at cycle %0d with %0.1f ps of static offset", at, s / PS));
        run_cycles(50);
        check(locked && magnitude(dut.phase_error - s) < 1.5 * PS,
              $sformatf("phase error %0.2f ps for %0.1f ps of offset", dut.phase_error / PS, s / PS));
      end

      // CALIBRATION THAT CANNOT SUCCEED
      // A static error of T/8 passes the tap pattern but never the fine
      // window, so every acquisition runs out and the third restart fails.
      // T/7 holds the line at 8T/7, where the trim leaves it.
      else if (case_name == "offset_p_t8" || case_name == "offset_m_t8" || case_name == "offset_p_t7") begin
        s = (case_name == "offset_m_t8" ? -1.0 : 1.0) * 1.0 * NS / (case_name == "offset_p_t7" ? 7.0 : 8.0);
        dut.extra_offset = s;
        start(1.0 * NS, 0.5);
        drops = 0;
        while (dut.cycle < 2000) begin
          #(period);
          if (locked) drops = drops + 1;
        end
        check(drops == 0, $sformatf("no lock in 2000 cycles with %0.0f ps of static error (%0d cycles high)", s / PS, drops));
        reg_read(4'h4, value);
        check(value[1] && value[7:5] == 3'd3, $sformatf("cal_fail after 3 restarts (status 0x%02h)", value));
        check(dut.preset && !dut.cp_en && magnitude(dut.vctrl - dut.u_line.vmid) < 5e-3,
              $sformatf("loop held at Vmid (%0.4f V)", dut.vctrl));
      end

      // LOOP GAIN SWEEP
      // The line's gain is scaled so that g at the mid code, at the point the
      // loop will lock, runs from 0.20 to 0.60; the trim must land within 5 %
      // of the band's target at each.
      else if (case_name == "gain_sweep") begin
        period = 1.0 / 0.9e9;
        n      = expected_band(period);
        for (at = 20; at <= 60; at++) begin
          g_want = at / 100.0;
          set_gain(n, g_want, g_true);
          start(period, 0.5);
          wait_lock(700, drops);
          g      = gain_at(trim);
          target = target_of(band);
          check(drops > 0 && magnitude(g / target - 1.0) <= 0.05,
                $sformatf("g %0.2f at code 16 trimmed to %0.4f against %0.4f (%+0.1f %%), code %0d, band %0d, lock at %0d",
                          g_true, g, target, (g / target - 1.0) * 100.0, trim, band, drops));
        end
      end

      // BAND SEARCH AT EVERY BOUNDARY
      // T 0.5 % under D(b, Vmid) must end the search in band b, and 0.5 %
      // over it in band b + 1; the loop then locks there.
      else if (case_name.len() == 8 && case_name.substr(0, 6) == "search_") begin
        level_name = case_name.substr(7, 7);
        n = level_name.atoi();
        boundary = dut.u_line.table_delay(n, dut.u_line.vmid);
        for (at = 0; at < 2; at++) begin
          s = at == 0 ? 0.995 : 1.005;
          start(s * boundary, 0.5);
          search_band(drops);
          check(drops == n + at && drops == expected_band(period),
                $sformatf("T = %0.3f D(%0d, Vmid): search ends in band %0d, expected %0d", s, n, drops, n + at));
          wait_lock(700, drops);
          check(drops > 0 && band == n + at && !cal_fail,
                $sformatf("locked at cycle %0d in band %0d at %0.3f GHz", drops, band, 1.0 / period / 1e9));
        end
      end

      // TRIM BEYOND ITS REACH
      // g at the mid code set above and below what codes 0 to 31 can bring
      // to the band's target: the band and the end code are kept, trim_clamp
      // is set, and the loop locks with g off its target on the right side.
      else if (case_name == "clamp_low_gain" || case_name == "clamp_high_gain") begin
        period = 1.0 / 0.9e9;
        n      = expected_band(period);
        g_want = case_name == "clamp_low_gain" ? 0.14 : 0.75;
        set_gain(n, g_want, g_true);
        start(period, 0.5);
        wait_lock(800, at);
        g      = gain_at(trim);
        target = target_of(band);
        check(at > 0 && band == n, $sformatf("locked at cycle %0d in band %0d, the search's band %0d", at, band, n));
        check(dut.u_ctrl.trim_clamp && !trim_timeout && !cal_fail,
              $sformatf("trim_clamp %0b, trim_timeout %0b, cal_fail %0b", dut.u_ctrl.trim_clamp, trim_timeout, cal_fail));
        check(trim == (g_want < 0.3 ? 5'd31 : 5'd0) && (g_want < 0.3 ? g < target : g > target),
              $sformatf("g %0.2f at code 16 ends at code %0d, g %0.4f against %0.4f", g_true, trim, g, target));
        reg_read(4'h4, value);
        check(value[4] && value[0] && !value[2], $sformatf("status reads trim_clamp and locked (0x%02h)", value));
      end

      // OVERRIDES WRITTEN DURING LOCK
      // The reference sits where the searched band and the next slower one both
      // reach T inside the window, nearest 1.0 GHz.
      else if (case_name == "override_band") begin
        s = 0.0;
        for (n = 0; n < 7; n++) begin
          lo = dut.u_line.line_delay(n + 1, dut.u_window.threshold_hi);
          hi = dut.u_line.table_delay(n, dut.u_line.vmid);
          boundary = $sqrt(lo * hi);
          if (lo < 0.98 * hi && boundary > 1.0 / 1.2e9 && boundary < 1.0 / 0.8e9 &&
              (s == 0.0 || magnitude(boundary - 1.0 * NS) < magnitude(s - 1.0 * NS)))
            s = boundary;
        end
        check(s > 0.0, "a reference that two neighbouring bands both reach inside 0.8 to 1.2 GHz");
        if (s == 0.0) s = 1.0 * NS;
        override_case(1.0 / s, 4'h1, 8'(expected_band(s)), 8'h01);
        check(band == dut.u_ctrl.band_value, $sformatf("band %0d is the override", band));
        n = band + 1;
        band_seen      = band;
        trim_seen      = trim;
        watch_override = 1'b1;
        reg_write(4'h1, 8'(n));
        at = dut.cycle;
        wait_lock(at + 800, at);
        watch_override = 1'b0;
        check(at > 0 && band == n && override_faults == 0,
              $sformatf("band %0d written during lock at %0.4f GHz: locked again at cycle %0d in band %0d (%0d faults)",
                        n, 1.0 / s / 1e9, at, band, override_faults));
      end
      else if (case_name == "override_trim") begin
        override_case(1.0e9, 4'h2, 8'd24, 8'h02);
        check(trim == 5'd24, $sformatf("trim %0d is the override", trim));
        reg_read(4'h6, value);
        check(value == 8'd24, $sformatf("trim reads back %0d", value));
      end

      // STATUS AFTER A LOST REFERENCE
      else if (case_name == "status_ref_lost") begin
        lock_case(1.0e9, 0.5, 0);
        reg_read(4'h4, value);
        check(value == 8'h01, $sformatf("status before the loss 0x%02h", value));
        stop_and_relock();
        reg_read(4'h4, value);
        check(value[3] && value[0] && !value[1], $sformatf("status reads the lost reference and locked (0x%02h)", value));
        reg_write(4'h4, 8'h00);
        reg_read(4'h4, value);
        check(value == 8'h01, $sformatf("a write clears the lost reference (0x%02h)", value));
      end

      // STATUS AFTER REPEATED RESTARTS
      // A static error of T/8 passes the pattern but never the fine window,
      // so each acquisition runs out. Removed after two restarts, the loop
      // locks; put back, tracking times out three times and fails. A lost
      // reference then starts again from the bias step and locks.
      else if (case_name == "status_restarts") begin
        dut.extra_offset = 1.0 * NS / 8.0;
        start(1.0 * NS, 0.5);
        while (dut.u_ctrl.u_regs.history < 3'd2 && dut.cycle < 3000) #(period);
        dut.extra_offset = 0.0;
        wait_lock(4000, at);
        check(at > 0, $sformatf("locked at cycle %0d after two restarts", at));
        reg_read(4'h4, value);
        check(value[7:5] == 3'd2 && value[0] && !value[1], $sformatf("status reads two tries and locked (0x%02h)", value));
        dut.extra_offset = 1.0 * NS / 8.0;
        at = dut.cycle;
        while (!cal_fail && dut.cycle < at + 3000) #(period);
        check(cal_fail, $sformatf("cal_fail %0d cycles after the error returned", dut.cycle - at));
        reg_read(4'h4, value);
        check(value[7:5] == 3'd5 && value[1] && !value[0], $sformatf("status reads five tries and cal_fail (0x%02h)", value));
        dut.extra_offset = 0.0;
        stop_and_relock();
        reg_read(4'h4, value);
        check(value[1] && value[3] && value[0], $sformatf("cal_fail and the lost reference stay set (0x%02h)", value));
        reg_write(4'h4, 8'h00);
        reg_read(4'h4, value);
        check(value == 8'h01, $sformatf("a write clears them (0x%02h)", value));
      end

      // THREE LOST REFERENCES AND A BAND STEP
      // Each relocks; the band step comes from a line made faster than the
      // band reaches at the low comparator.
      else if (case_name == "three_losses") begin
        lock_case(1.0e9, 0.5, 0);
        for (n = 1; n <= 3; n++) begin
          stop_reference();
          at = 0;
          while (!locked && at < 600) begin
            #(period);
            at = at + 1;
          end
          check(locked && !cal_fail, $sformatf("loss %0d: locked again %0d cycles after the reference returned", n, at));
        end
        n = band;
        dut.u_line.delay_scale = 0.98 * period / dut.u_line.line_delay(n, dut.u_window.threshold_lo);
        at = dut.cycle;
        while (locked && dut.cycle < at + 400) #(period);
        wait_lock(at + 2000, drops);
        check(drops > 0 && band > n && !cal_fail,
              $sformatf("line at %0.3f of its delay: locked again at cycle %0d in band %0d, from %0d",
                        dut.u_line.delay_scale, drops, band, n));
        reg_read(4'h4, value);
        check(value[3] && value[7:5] >= 3'd1 && !value[1], $sformatf("status reads the losses and the step (0x%02h)", value));
      end

      // BANDS WHOSE LOCK POINTS SIT ON OPPOSITE COMPARATORS
      // With the line's gain cut, band 2 cannot reach T even at the low
      // comparator and band 3 not even at the high one. Each band step
      // counts as a try, so the loop fails in place of stepping for ever.
      else if (case_name == "cal_fail_opposite") begin
        period = $sqrt(dut.u_line.table_delay(2, dut.u_line.vmid) * dut.u_line.table_delay(3, dut.u_line.vmid));
        s = 1.0;
        while (s > 0.01 && !(dut.u_line.line_delay(2, dut.u_window.threshold_lo) < 0.99 * period &&
                             dut.u_line.line_delay(3, dut.u_window.threshold_hi) > 1.01 * period)) begin
          s = 0.8 * s;
          dut.u_line.gain_scale = s;
        end
        dut.gain_scale = s;
        check(s > 0.01, $sformatf("gain at %0.3f: band 2 reaches %0.4f T, band 3 %0.4f T", s,
              dut.u_line.line_delay(2, dut.u_window.threshold_lo) / period,
              dut.u_line.line_delay(3, dut.u_window.threshold_hi) / period));
        start(period, 0.5);
        drops = 0;
        while (!cal_fail && dut.cycle < 4000) begin
          #(period);
          if (locked) drops = drops + 1;
        end
        check(cal_fail && drops == 0, $sformatf("cal_fail at cycle %0d, locked %0d cycles", dut.cycle, drops));
        reg_read(4'h4, value);
        check(value[1] && value[7:5] == 3'd3, $sformatf("status reads cal_fail after three tries (0x%02h)", value));
      end

      // WINDOW COUNT
      // The count reads running at the rising edge of t0 in place of the
      // falling-edge cal flop; beside the old counter it must give the same
      // count at each trim.
      else if (case_name == "window_count") begin
        for (n = 0; n < 3; n++) begin
          start(1.0 / (0.8e9 + 0.2e9 * n), 0.5);
          while (!dut.u_ctrl.u_window_counter.done && dut.cycle < 700) #(0.25 * period);
          #(0.1 * period);
          drops = old_count;
          check(old_done && dut.u_ctrl.u_window_counter.count == old_count,
                $sformatf("%0.1f GHz: count %0d, the old counter %0d", 1.0 / period / 1e9,
                          dut.u_ctrl.u_window_counter.count, old_count));
          wait_lock(600, at);
          reg_read(4'h7, value);
          check(at > 0 && value == drops, $sformatf("locked at cycle %0d, count reads %0d", at, value));
        end
      end

      else $fatal(1, "logic_tb: unknown case %s", case_name);

    // The stress cases drive the blocks out of their range on purpose.
    if (!(case_name == "stuck_short" || case_name == "false_lock_2t" || case_name == "cal_fail_rail" ||
          case_name == "beyond_slow" || case_name == "trim_timeout" || case_name == "offset_p_t8" ||
          case_name == "offset_m_t8" || case_name == "offset_p_t7"))
      check(dut.range_errors == 0, $sformatf("%0d operating-range assertions", dut.range_errors));
    else
      $display("note  %s: %0d operating-range assertions, not judged, since the case drives the blocks out of range",
               case_name, dut.range_errors);
    $display("case %s checks %0d failures %0d", case_name, checks, failures);
    $finish;
  end

endmodule
