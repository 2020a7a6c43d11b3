// Control logic of the DLL clock multiplier.
module rimec_ctrl (
  input  logic       clk_logic,
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic [8:1] smp,
  input  logic       upl,
  input  logic       dnl,
  input  logic       vctrl_lo,
  input  logic       vctrl_hi,
  input  logic       ref_lost,
  output logic [2:0] band,
  output logic [4:0] trim,
  output logic       cp_en,
  output logic       preset,
  output logic       cal,
  output logic       pfd_arm,
  output logic       locked,
  output logic       cal_fail,
  output logic       trim_timeout,
  output logic       trim_clamp,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       wr,
  input  logic       rd,
  output logic [7:0] rdata
);

  logic        run_n;
  logic        hard_rst_n;
  logic        seq_rst_n;
  logic        ref_rst_n;

  logic [8:1]  smp_s;
  logic        upl_s;
  logic        dnl_s;
  logic        lo_s;
  logic        hi_s;
  logic        lo_caught;
  logic        hi_caught;

  logic        in_lock;
  logic        settled;
  logic        lost;
  logic        wrong;
  logic        window_held;
  logic        window_low;
  logic        need_longer;
  logic        detect_clear;
  logic        fine_valid;

  logic        restart;
  logic        band_override;
  logic [2:0]  band_value;
  logic        trim_override;
  logic [4:0]  trim_value;
  logic [7:0]  curvature;
  logic [63:0] target;

  logic        trim_start;
  logic        counter_cal;
  logic [6:0]  count;
  logic [6:0]  count_held;
  logic        counter_timeout;
  logic        counter_done;
  logic        trim_done;
  logic        calc_start;
  logic        calc_done;
  logic        calc_invalid;
  logic        calc_clamp;
  logic [4:0]  calc_code;

  logic        cp_en_q;
  logic        preset_q;
  logic        pfd_arm_q;
  logic        locked_q;
  logic        retried;

  // RESETS
  // A lost reference stops clk_logic, so it resets the sequence and the
  // window counter at once, and both restart when the clocks return.
  assign run_n = rst_n & ~ref_lost;

  rimec_reset_sync u_hard_reset (.clk(clk_logic), .arst_n(rst_n), .rst_n(hard_rst_n));
  rimec_reset_sync u_seq_reset  (.clk(clk_logic), .arst_n(run_n), .rst_n(seq_rst_n));
  rimec_reset_sync u_ref_reset  (.clk(clk_ref),   .arst_n(run_n), .rst_n(ref_rst_n));

  // COMPARATOR CATCHERS
  // A comparator counts as set in every logic cycle in which it was set at
  // all, so a loop that touches a window limit on its ripple never reads as
  // clear of it.
  rimec_catch u_lo_catch (.clk(clk_logic), .level(vctrl_lo), .caught(lo_caught));
  rimec_catch u_hi_catch (.clk(clk_logic), .level(vctrl_hi), .caught(hi_caught));

  // SYNCHRONIZERS
  // The pattern, the fine window and the caught comparators are levels that
  // hold for many cycles in lock, and every decision on them waits several
  // cycles.
  rimec_sync #(.WIDTH(12)) u_status_sync (
    .clk   (clk_logic),
    .rst_n (seq_rst_n),
    .d     ({smp, upl, dnl, lo_caught, hi_caught}),
    .q     ({smp_s, upl_s, dnl_s, lo_s, hi_s})
  );

  // The count and its timeout are frozen before done rises, so they are read
  // on clk_logic without synchronizers once done has passed the two flops.
  rimec_sync #(.WIDTH(1)) u_done_sync (
    .clk   (clk_logic),
    .rst_n (seq_rst_n),
    .d     (counter_done),
    .q     (trim_done)
  );

  // BLOCKS
  rimec_lock_detect u_lock_detect (
    .clk         (clk_logic),
    .rst_n       (seq_rst_n),
    .clear       (detect_clear),
    .smp         (smp_s[7:1]),
    .upl         (upl_s),
    .dnl         (dnl_s),
    .fine_valid  (fine_valid),
    .vctrl_lo    (lo_s),
    .vctrl_hi    (hi_s),
    .in_lock     (in_lock),
    .settled     (settled),
    .lost        (lost),
    .wrong       (wrong),
    .window_held (window_held),
    .window_low  (window_low),
    .need_longer (need_longer)
  );

  rimec_window_counter u_window_counter (
    .clk_ref  (clk_ref),
    .rst_n    (ref_rst_n),
    .start    (trim_start),
    .t7_early (smp[7]),
    .cal      (counter_cal),
    .count    (count),
    .timeout  (counter_timeout),
    .done     (counter_done)
  );

  rimec_trim_calc u_trim_calc (
    .clk           (clk_logic),
    .rst_n         (seq_rst_n),
    .start         (calc_start),
    .count         (count),
    .target        (target[{band, 3'd0} +: 8]),
    .curvature     (curvature),
    .code          (calc_code),
    .invalid       (calc_invalid),
    .clamp         (calc_clamp),
    .done          (calc_done)
  );

  rimec_seq u_seq (
    .clk                  (clk_logic),
    .rst_n                (seq_rst_n),
    .hard_rst_n           (hard_rst_n),
    .smp                  (smp_s),
    .vctrl_lo             (lo_s),
    .vctrl_hi             (hi_s),
    .in_lock              (in_lock),
    .settled              (settled),
    .lost                 (lost),
    .wrong                (wrong),
    .window_held          (window_held),
    .window_low           (window_low),
    .need_longer          (need_longer),
    .detect_clear         (detect_clear),
    .fine_valid           (fine_valid),
    .band_override        (band_override),
    .band_value           (band_value),
    .trim_override        (trim_override),
    .trim_value           (trim_value),
    .restart              (restart),
    .trim_start           (trim_start),
    .trim_done            (trim_done),
    .trim_counter_timeout (counter_timeout),
    .trim_count           (count),
    .count_held           (count_held),
    .calc_start           (calc_start),
    .calc_done            (calc_done),
    .calc_invalid         (calc_invalid),
    .calc_clamp           (calc_clamp),
    .calc_code            (calc_code),
    .band                 (band),
    .trim                 (trim),
    .cp_en                (cp_en_q),
    .preset               (preset_q),
    .pfd_arm              (pfd_arm_q),
    .locked               (locked_q),
    .cal_fail             (cal_fail),
    .trim_timeout         (trim_timeout),
    .trim_clamp           (trim_clamp),
    .retried              (retried)
  );

  rimec_regs u_regs (
    .clk           (clk_logic),
    .rst_n         (hard_rst_n),
    .addr          (addr),
    .wdata         (wdata),
    .wr            (wr),
    .rd            (rd),
    .rdata         (rdata),
    .locked        (locked),
    .cal_fail      (cal_fail),
    .trim_timeout  (trim_timeout),
    .trim_clamp    (trim_clamp),
    .held          (~seq_rst_n),
    .retried       (retried),
    .band          (band),
    .trim          (trim),
    .count         (count_held),
    .restart       (restart),
    .band_override (band_override),
    .band_value    (band_value),
    .trim_override (trim_override),
    .trim_value    (trim_value),
    .curvature     (curvature),
    .target        (target)
  );

  // OUTPUTS
  // A lost reference gates the pump, presets Vctrl and clears locked without
  // waiting for a clock edge. The sequence holds in reset until clk_logic
  // returns and two of its edges have passed, so the status register sees
  // the hold on those edges and keeps it.
  assign cp_en   = cp_en_q & ~ref_lost;
  assign preset  = preset_q | ref_lost;
  assign pfd_arm = pfd_arm_q & ~ref_lost;
  assign cal     = counter_cal & ~ref_lost;
  assign locked  = locked_q & ~ref_lost;

endmodule
