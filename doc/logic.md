# Control logic

The control logic `rimec_ctrl` brings the loop from reset release to lock, holds it there and starts
again when lock is lost. It runs on `clk_logic`, the reference divided by four, apart from a small
window counter that runs on `clk_ref` (the second tap of φ0). It sees the analog side only through the
sampled tap pattern `smp[8:1]`, the fine lock window `upl` and `dnl`, the two Vctrl comparators and
`ref_lost`, and it drives the band, the pump trim, the pump enable, the Vmid preset, the calibration
gate and the PFD arm.

| module | role |
|---|---|
| `rimec_ctrl` | top level, resets, synchronizers and output gating |
| `rimec_seq` | sequencer, band search, trim control and false-lock guard |
| `rimec_lock_detect` | lock, loss-of-lock, wrong-pattern and window-held counters |
| `rimec_window_counter` | calibration window count on `clk_ref` |
| `rimec_trim_calc` | trim code from the window count |
| `rimec_catch` | comparator catcher, holds a short excursion until the next clock edge |
| `rimec_regs` | register block |
| `rimec_sync`, `rimec_reset_sync` | two-flop synchronizer and reset synchronizer |

## Sequence

The sequencer has eight states. Every count below is in logic cycles (four reference cycles).

- `BIAS` holds Vctrl at Vmid with the preset, the pump off and the PFD in reset for 16 cycles. The
  band and trim overrides apply from here on, so they never act on a closed loop. It then goes to
  `SEARCH`, or straight to `ACQUIRE` when the band is overridden.
- `SEARCH` makes a three-step binary search with Vctrl still preset. It looks for the number of bands
  whose D at Vmid is under T, which is the fastest band whose D at Vmid is T or more. Each step tries
  the band just below the candidate, first band 3, then band 1 or 5, then band 0, 2, 4 or 6. It waits
  4 cycles and takes 4 samples of the pattern, and a majority reading the line as too fast keeps the
  candidate. Band 0 is a trial like the others, so a reference with D(0, Vmid) < T ≤ D(1, Vmid) ends
  in band 1. The loop then locks at or above Vmid, and the trim's excursion toward 8T/7 has the lower
  half of the window. After a restart, a search that lands on the band that failed moves one band
  further in the direction the failing pattern showed, or toward the side of the comparator that
  ended the last lock.
- `ACQUIRE` arms the PFD, opens the preset and runs the pump at the mid code (16), or at the trim
  override. A window comparator caught in two cycles running steps the band toward its side (low
  Vctrl to a slower band) and clears the counters, with 8 cycles before the next step may follow. A
  comparator toward the rail of an edge band, or any comparator with the band overridden, has no band
  to step to and restarts. When the lock condition has held for 4 cycles, the loop goes to `TRIM`, or
  to `TRACK` when the trim is overridden.
- `TRIM` gates the pump, keeps the PFD armed, holds the trim at the mid code and lets the window
  counter run. It goes to `CALC` when the counter is done. When the counter reaches its limit, or the
  low comparator trips first (no headroom left in the band), it sets `trim_timeout` and applies the
  code stored for this band, or the mid code if none is stored.
- `CALC` computes the new code in ten cycles. A count too short to use is a timeout as above. A code
  that would fall below 0 or above 31 keeps the band and the end code, which still locks with g off
  its target, and sets `trim_clamp`. Stepping the band instead would land where the next band cannot
  reach T, or where the trim cannot reach 8T/7. A usable code is stored with its band.
- `RELEASE` turns the pump back on at the new code and goes to `TRACK`. The lock detector's own
  16-cycle count covers the settling from 8T/7.
- `TRACK` raises `locked` after 16 cycles of the lock condition and drops it after 4 cycles without.
  A comparator caught in 16 cycles with no full lock hold between them, a wrong pattern for 8 cycles,
  or 64 cycles without `locked` restarts from `BIAS`. After a comparator the new search moves one band
  toward the comparator's side if it lands on the same band.
- `FAIL` holds Vctrl at Vmid with the pump off and the PFD in reset, and sets `cal_fail`, until reset,
  a lost reference or an override write.

Every band step and every restart is a try, and each restart runs the trim again. The count of tries
clears at each start from `BIAS` after reset, a lost reference or an override write, and at each
lock. The fourth try after that goes to `FAIL`, so a calibration that cannot succeed ends with
`cal_fail`, and two bands whose lock points sit on opposite comparators cannot step back and forth
for ever. A part that loses its reference now and then still relocks each time, since each loss
starts the count again. A separate saturating counter in the status register keeps the number of
tries since it was last cleared.

A false lock is a wrong pattern for 8 cycles in `ACQUIRE` or `TRACK`, or an acquisition that has not
settled in 64 cycles. The pattern gives the direction: if t1 to t5 are all low at the t0 edge the line
is short, otherwise it has wrapped past T.

A lost reference acts without a clock, since `clk_logic` stops with it. `ref_lost` clears `locked`,
gates the pump and the calibration gate, releases the PFD arm and asserts the preset through gates on
the outputs, and it holds the sequencer and the window counter in reset. When the reference returns
the sequence starts again from `BIAS`. The registers, the sticky status and the stored trim code are
kept.

## Window limits

We do not accept a lock with Vctrl on a limit of the comparator window. The loop would have no room
left for drift there, and in band 0 or band 7 there is no band to step to. The logic sees Vctrl only
through the two comparators, so the rule is written in what they show.

- Each comparator sets a catcher flop at once, and the next edge of `clk_logic` loads the comparator
  again. The synchronizer samples the catcher on that same edge, so a comparator that crosses only on
  the peaks of the Vctrl ripple reads as set in every cycle in which it crossed. The ripple follows
  the reference, and a plain synchronizer can sample it at its low point every time.
- Lock needs 16 cycles in which neither comparator was caught.
- In `ACQUIRE` a comparator caught in two cycles running steps the band, or is a failed try at an
  edge band. A single cycle over a threshold is the transient of the first large corrections after
  arming, not where the loop settles, and it only holds the lock count back.
- In `TRACK` the window count runs on every caught cycle and clears only after a full 16-cycle lock
  hold, so a comparator that flickers is treated as one that is held.
- A trim count that asks for more current than code 31 gives, which happens as the line flattens
  toward the top of a band, is a clamp like any other: the band and code 31 are kept and
  `trim_clamp` says so. The first cut stepped the band one faster there, which lands where that band
  cannot reach T.

The comparators give a guard only as wide as the ripple of Vctrl at the lock point, a few microvolts
in the model and more on silicon, where the comparator's own noise and kickback add to it. There is
no such guard near the low limit, where the line's gain is highest. The trim's own excursion toward
8T/7 needs the room below the lock point and stops with `trim_timeout` on the low comparator. A guard
of a fixed voltage on both sides would need a second pair of thresholds inside the window in
`vctrl_window`, which the lock condition could then use. At 2.2 GHz with the hand-written tt
parameters, band 0 is the search's band, and the first corrections at the mid code carry Vctrl over
the high comparator, so each of the four tries ends on it and the loop fails (case `cal_fail_rail`).

## Lock detector

The lock condition is smp[2:1] = 00, smp[7:6] = 11, `upl` = `dnl` = 0 and neither comparator caught.
`upl` and `dnl` count only after the PFD has been armed for 6 cycles, because they hold their last
value while the PFD is in reset and pass two synchronizer flops. The counters run only in `ACQUIRE`
and `TRACK`, and restart on every change of band.

The band search reads the sign of D - T from the whole pattern, not from smp[8] alone. A line shorter
than T leaves the taps high from some tap up to t8 and low below, a single run. A longer line either
leaves t8 low or shows a second run lower down, which happens between 1.5T and 2T. The rule holds
from about 0.6T to 2T at 40 to 60 % duty. A line shorter than the low phase of the reference leaves
every tap low, which no line of T or more does, so that pattern reads as fast too. With the
hand-written tt parameters at 1.2 GHz the first trial band (band 3) sits at 1.45T. The first cut's
search began at band 4, at 1.71T, where smp[8] alone reads the line as fast.

## Trim

With the pump gated and the trim at the mid code, the calibration gate lets one t0 to t1 window a
reference cycle through at one eighth of the pump current. `cp_en` is low for the whole trim, so the
pump's sink gate takes only `cal` and the window, and `cal` holds up and dn off by itself. The window
counter counts windows from the first one until the pattern shows t7 after t0 (D = 8T/7), then freezes.
`cal` changes on the falling edge of t0, after the window has closed, so no window is cut short. The
count itself reads `running`, which `cal` follows half a cycle late and so equals at every rising edge.
The falling-edge flop then drives only the gate and is in no path into the count. The count and its
timeout are frozen before `done` rises, so `clk_logic` reads them once `done` has passed its
synchronizer.

The pump current is taken as proportional to 15 + code up to the mid code. Above it the current
grows about 6 % slower a code (19.1, 39.6 and 57.7 µA at codes 0, 16 and 31 at tt), so a straight
line through codes 0 and 16 reads 1.8 % high at code 31. With n windows counted, less 2 for the
sampler and counter latency and taken at the middle of the last window, the trim forms

    units = 31 · 15 · target · curvature · (2n - 1) / 2^23

with the target in units of 1/256 and the curvature in units of 1/128. This is 64/(7n) for the loop
gain, less 15/14 for the window's growth on the way and less the curvature of Kd, scaled to the
band's target from the mid code's current (31 units). The code is units - 15 up to 31 units, and
16 plus 17/16 of the units past 31 above it. The units keep four fraction bits and the code is
rounded once, at the end. The loop's pulses carry more charge per second of error than the pump's DC
current, and the calibration windows a little more than theirs, so the curvature also carries the
ratio of the two. `rimec_trim_calc` forms the product by shift and add over the eight bits of
2n - 1, one a cycle, and multiplies by the constant 465 at the end.

The count is taken at the mid code, where the loop runs, not at code 0, where it takes about twice as
long. On the hand-written tt parameters the counts at 0.8, 1.0 and 1.2 GHz were 21, 22 and 33, so
one count is worth 3 to 5 %, and the gain sweep's highest gain (0.60 at the mid code, count 17)
is the coarsest. The limit is 114 windows, twice the count at the mid code for a loop gain of 0.15.
The code reaches 0.48 to 1.46 times the mid code's current, so a gain at the mid code between about
0.69 and 2.08 times the target is trimmed without a clamp.

## Ports

| port | direction | clock | function |
|---|---|---|---|
| `clk_logic` | in | | logic clock, reference divided by 4 |
| `clk_ref` | in | | second tap of φ0, clocks the window counter |
| `rst_n` | in | async | reset, released on each clock through two flops |
| `smp[8:1]` | in | `clk_ref` | taps t1 to t8 sampled on t0 |
| `upl`, `dnl` | in | `clk_ref` | fine lock window flags, t8 late and t8 early |
| `vctrl_lo`, `vctrl_hi` | in | async | window comparators at 0.25 and 0.42 V |
| `ref_lost` | in | async | reference monitor |
| `band[2:0]` | out | `clk_logic` | delay line band |
| `trim[4:0]` | out | `clk_logic` | pump trim code |
| `cp_en` | out | `clk_logic` | pump enable for up and dn, gated by `ref_lost`; the calibration sink does not read it |
| `preset` | out | `clk_logic` | Vmid preset, forced by `ref_lost` |
| `cal` | out | `clk_ref` falling | calibration gate, opens the sink with t0·/t1 and holds up and dn off, gated by `ref_lost` |
| `pfd_arm` | out | `clk_logic` | PFD arm, re-timed in the PFD, gated by `ref_lost` |
| `locked` | out | `clk_logic` | lock flag, gated by `ref_lost` |
| `cal_fail` | out | `clk_logic` | calibration failed, loop held at Vmid |
| `trim_timeout` | out | `clk_logic` | last trim gave no usable count, the band's stored code or the mid code applied |
| `trim_clamp` | out | `clk_logic` | last trim's code lay past 0 or 31, band and end code kept |
| `addr[3:0]`, `wdata[7:0]`, `wr`, `rd` | in | `clk_logic` | register bus |
| `rdata[7:0]` | out | `clk_logic` | read data, one cycle after `rd` |

## Registers

| address | name | access | reset | bits |
|---|---|---|---|---|
| 0x0 | control | read/write | 0x00 | [0] band override enable, [1] trim override enable |
| 0x1 | band override | read/write | 0 | [2:0] band used while the override is enabled |
| 0x2 | trim override | read/write | 16 | [4:0] code used while the override is enabled |
| 0x3 | curvature | read/write | 127 | trim correction for the curvature of Kd and the pump's pulse charge, 128 = 1.0 |
| 0x4 | status | read, a write clears | 0x00 | [0] locked, [1] cal_fail, [2] trim_timeout, [3] reference lost, [4] trim_clamp, [7:5] tries |
| 0x5 | band | read | | band in use |
| 0x6 | trim | read | | trim code in use |
| 0x7 | count | read | 0 | window count of the last trim |
| 0x8 to 0xF | target of band 0 to 7 | read/write | 59, 59, 64, 76, 83, 83, 83, 83 | loop gain target, 256 = 1.0 |

A write of the control, band or trim override register drops `locked` at the same clock edge and
restarts the sequence from `BIAS`, where the overrides take effect. The band and the trim therefore
change only while the pump is off and Vctrl is preset. In the first cut an override acted at once on
the locked loop, and a band written during lock moved D - T by 311 ps with `locked` high.

The status bits other than `locked` are sticky in the hard-reset domain, so a lost reference keeps
them, and any write of the status register clears them. Bits 1, 2 and 4 also read 1 while the
condition itself holds. Bit 3 is set while the sequence is held in reset by `ref_lost`: the register
sees that hold on the two edges of `clk_logic` that pass before the reset synchronizer lets the
sequence go, so a loss reads 1 although the monitor has cleared before the clock returns. Bits 7 to 5
count every band step and restart since the last clear and stop at 7. The count of tries that sets
`cal_fail` is a separate one in the sequencer.

The target reset values are 1 - exp(-2π·50 MHz/fref) at the reference each band serves at tt: 0.230
for bands 0 and 1, 0.249 for band 2 (1.0 to 1.2 GHz), 0.295 for band 3 (0.8 to 1.0 GHz) and 0.325 for
the slower bands. The curvature holds the curvature of Kd (1.17) and the ratio of the charge the pump
moves per second of error in the loop's pulses to the charge of a calibration window at the mid
code, each over its DC figure (1.18 against 0.98 at tt). It was fitted on the model with the
hand-written tt parameters and the count at the mid code. With the trim's current bent above the mid
code (commit 79b5cd6), the gain sweep reads a mean of +0.1 % at 127 on those parameters and 0.0 % on
the tt block figures. Worked out from the same counts, 128 moves both means up by 0.6 % and puts the
1.2 GHz trim at tt on code 13, where the model bench read 59.0 MHz against the 60 MHz limit. Both
registers are meant to be written from the corner's fit.

## Clock crossings

- `smp`, `upl`, `dnl` and the caught comparators pass a two-flop synchronizer on `clk_logic`. They are
  levels that hold for many cycles near lock, and every decision on them waits 4 to 16 cycles.
- The comparator catchers are set asynchronously by the comparator and loaded on `clk_logic`. They
  have no reset, since the synchronizer behind them leaves its reset only after two edges of
  `clk_logic`, which have loaded them. Their set input is a timing exception.
- The trim request passes a two-flop synchronizer on `clk_ref`, and `done` one on `clk_logic`. The
  count and the timeout are read without synchronizers once `done` is seen, because they are frozen
  before it rises and stay frozen until the request falls.
- Inside the `clk_ref` part every path runs from rising edge to rising edge. The falling-edge `cal`
  flop drives only the calibration gate.
- `rst_n` and `ref_lost` assert the resets at once and are released by a reset synchronizer on each
  clock.

## Model

Each analog block has a real-number model in `model/` (`refbuf`, `delay_line`, `replica_bias`, `pfd`,
`charge_pump`, `vctrl_window`, `combiner`, `out_buffer`, `phase_sampler`, `ref_monitor`, `div4`), and
`rimec_model` wraps them around the real `rimec_ctrl`. Every parameter is read at time 0 from the
file named by `+params=FILE`; a missing file, key or value stops the run. The model needs the keys
`refmon_trip` (the reference monitor's trip time), `pump_pulse_gain` (the pump's charge per second of
error in a loop-width pulse over its DC current), `cal_window_gain` (the same for the calibration
sink's windows) and `buffer_rise` and `buffer_fall` (the output buffer's delays) besides those of the
parameter file's list.

- The line passes each edge stage by stage, D/8 a stage at the bias that the stage sees when the
  edge enters it. The bias follows Vctrl through the replica's pole. Between the measured points the
  line follows a monotone cubic in 1/D, since the stage frequency is close to linear in Vctrl and the
  trim reads Kd, which must have no step at a point. A band left out of the file stops the run when
  it is selected.
- The block runs take the line from the running line, as the line bench does: one transient a
  band holds Vctrl as a staircase, clocked by the reference through refbuf, and each level gives D
  as the sum of every stage's last rising pair once the level has settled
  (`rimec.model_params.line_sweep`). The first edge after an operating point is left out, since it
  runs slow while the band capacitors' switched-off nodes are at rest. A lock point's own run starts
  at one side of its Kd pair and waits three periods, since the second edge still runs about 3 ps
  slow at ss, and its pair takes the place of the band's points between them. Every band runs at 0.22 V,
  halfway to Vmid, Vmid and 0.45 V, each level at a reference period near its own D, as at lock. The
  band of each of the five references also runs 10 mV either side of that reference's lock point,
  placed on the band's guessed delays, so its Kd at the lock point comes from its own runs
  (`lock_gains`) and never from another band. The parameter file marks those points. A band with no
  lock point has no point between Vmid and 0.45 V, where a point at 0.39 V is met within 0.2 to
  0.5 % at tt.
- The pump integrates its currents on C_f exactly between events, with the preset as a time constant
  toward Vmid and the calibration sink gated by `cal` and t0·/t1. Up and dn run only with `cp_en` high
  and `cal` low, as in the cell. While only one switch is on its current is scaled by
  `pump_pulse_gain`, and the sink's by `cal_window_gain`.
- The PFD re-times its arm to the falling edge of t0 and resets both outputs one overlap after the
  later rising edge. The measured input offset includes the pump's mismatch times the overlap, which
  the pump adds by itself, so the PFD carries only the rest. An output that rises while the arm is
  low falls again at once.
- The sampler decides `upl` and `dnl` from the PFD's output edges against its two window edges and
  re-times them to t0. Like the cell, it holds them while the PFD is in reset.
- Immediate assertions (`assert ... else $error`) hold each model's operating range: the line
  between 0.5T and 1.7T and Vctrl inside the line's characterised window while the PFD is armed, the
  pump in saturation while it runs, the pump stopped once `ref_lost` rises, and `clk_logic` rising
  within six reference edges while the reference runs. Each failed assertion adds to
  `range_errors`, which the model bench requires at 0 and the logic bench checks in every case but
  the eight that drive the blocks out of range on purpose, where it prints the count as a note. The
  output buffer (`out_buffer`) passes the combiner's output with the rising and falling delays of
  the combiner block run (`buffer_rise`, `buffer_fall`), and asserts that each pulse outlasts them
  while the loop is locked inside the fine window.

The benches may set three stimuli hierarchically. `gain_scale` multiplies Kd at every D and keeps
its curvature, `u_line.delay_scale` multiplies the whole line delay (a line that drifts, or one stuck
short), and `extra_offset` moves the pump's zero-charge point, so the loop settles with φ8 late by
that offset and the fine window sees it, as with a pump mismatch. An offset at the PFD input would
be invisible to the window, which reads the same PFD outputs. One case also writes
`u_window.threshold_hi`, as a comparator whose offset has drifted onto the lock point.

## Logic bench

`benches/logic.py` runs the block simulations at the corner through the model bench's extraction,
writes the parameter file, and runs each case of `benches/logic_tb.sv` in its own Icarus process. A
case prints a pass or fail line for every check. The reset test (`benches/logic_reset_tb.sv`) drives
`rimec_ctrl` alone with both clocks running and counts the output bits that are ever unknown from
1 ns after reset is applied to 100 logic cycles after its release.

| case | what it checks |
|---|---|
| `lock_0p8`, `lock_1p0`, `lock_1p2` | lock within 500 cycles, the band the search should find, lock held 300 cycles, phase error and D - T within 5 ps, trimmed g within 5 % of the band's target, the sign of the first correction after each arming |
| `arm_0p8_duty60`, `arm_1p2_duty40` | the same sequence at 60 and 40 % reference duty, through trim and re-acquisition |
| `band_boundary` | lock 1 % either side of the reference at which the search changes band, then a 2 % sweep across it without losing lock |
| `drift` | the line's delay halved slowly after lock, the low comparator moves the loop to a slower band, lock again |
| `cal_fail_rail`, `stuck_short` | a 2.2 GHz reference, which band 0 reaches only at the top of the window, and a line stuck at 0.4 of its delay: `cal_fail`, never locked, Vctrl held at Vmid |
| `beyond_fast`, `beyond_slow` | a reference 3 % faster than band 0 reaches at the high threshold, and 3 % slower than band 7 reaches at the low one: `cal_fail` after three restarts, never locked, Vctrl held at Vmid |
| `window_flicker` | lock at 1.0 GHz, then the high threshold moved between Vctrl at the logic clock edges and its ripple peak: `locked` falls, lock again one band faster, clear of the threshold |
| `offset_p_t8`, `offset_m_t8`, `offset_p_t7` | a static error of ±T/8, and of T/7 (D = 8T/7): never locked, `cal_fail` after three restarts |
| `false_lock_2t` | a line slowed during the search pulls to 2T, the guard restarts once, lock at T |
| `ref_stop_high_0p8`, `ref_stop_low_0p8`, `ref_stop_high_1p2`, `ref_stop_low_1p2` | the reference stopped for 20 ns, `locked` low within 10 ns, pump gated and preset, lock again within 500 cycles |
| `registers` | reset values, band and trim overrides through a whole sequence, read-back of band, trim, count, status and targets, a written target followed by the trim |
| `trim_timeout` | band 1 forced at a reference it reaches 7 % inside the low comparator, taken from the line table, so the trim's 8T/7 lies past the window: `trim_timeout`, code 16 kept, lock at that code |
| `offset_0`, `offset_p2`, `offset_m2`, `offset_p5`, `offset_m5` | lock with a static error of 0, ±2 and ±5 ps, held at that error |
| `gain_sweep` | Kd scaled so that g at the middle code runs from 0.20 to 0.60 in steps of 0.01 at 0.9 GHz, trimmed g within 5 % of the target at each |
| `search_0` to `search_6` | T at 0.995 and 1.005 of D(b, Vmid) for each band b from 0 to 6: the search ends in band b and in band b + 1, and the loop locks there |
| `clamp_low_gain`, `clamp_high_gain` | g at the mid code 0.14 and 0.75 at 0.9 GHz, below and above the trim's reach: band kept, code 31 and code 0, `trim_clamp` set and read in the status, lock with g off its target on the expected side |
| `override_band`, `override_trim` | lock (the band case at the reference nearest 1.0 GHz that the searched band and the next slower one both reach inside the window, from the line table; the trim case at 1.0 GHz), then each override written: `locked` low at the write's edge and the sequence back in `BIAS`, band and trim changed only with the pump off, D - T within 5 ps whenever `locked` is high, lock again at the override; the band case then writes the next slower band during lock and locks there |
| `status_ref_lost` | lock, a 20 ns stop of the reference, lock again; the status reads the lost reference with `locked`, and a write clears it |
| `status_restarts` | a static error of T/8 until two restarts, then lock (the status reads two tries); the error back, three tracking timeouts and `cal_fail` (five tries); a reference stop then restarts from `BIAS` and locks, with `cal_fail` and the lost reference still read until a write |
| `three_losses` | three 20 ns reference stops after lock, each relocking with no `cal_fail`, then the line made faster than its band reaches at the low comparator: a band step and lock in a slower band |
| `cal_fail_opposite` | the line's gain cut until band 2 cannot reach T at the low comparator nor band 3 at the high one, with T between their delays at Vmid: `cal_fail` after three band steps, never locked |
| `window_count` | the counter of the first cut, whose count read the falling-edge `cal` flop, run beside the real one: the same count at 0.8, 1.0 and 1.2 GHz, and the count register reads it |

`make logic` lints the RTL, reads it through yosys, and runs the bench on the hand-written parameter
file `tests/cases/model_params_tt.txt`, which no sign-off row is judged from.

## Results

The figures below come from `signoff sim signoff/rimec.toml logic` at commit 9edc5b1 (out folder
`logic_tt`), which ran the tt block simulations (455 s) and then the Icarus part on the parameter file
they wrote, 517 s in all. The bench ran 358 checks with 6 failures in two cases, listed below, and the
reset test found no unknown output. A second run at commit 6120a0b, with the models' range checks as
assertions and the reset test watching `trim_clamp` (out folder `logic_tt2`, 399 s), gave the same
checks and failures. On the hand-written tt parameters (`benches/logic.py --params`,
the same commit and 415a71a) every check passed, in 36 to 54 s on two workers. A third run at commit
79b5cd6, with the trim's current bent above the mid code (out folder `logic_tt_b`, 344 s), gave the
same checks and the same figures but for the gain sweep, and `cal_fail_rail` as its only miss. The
hand-written parameters again passed every check (41 s). The miss stands in `signoff/pending` under
the key `logic_miss_cal_fail_rail`, and the bench prints its failures and counts them apart from
`failures`, so that every other case still holds the row `logic_bench`. In CI run 9 (commit b51e46d)
the bench ran 358 checks, with the five of `cal_fail_rail` failing and no other.

On the model's running-line table (merge 07cf529) and the steering pump, a logic run at tt on the
block runs of commit b38038c (out folder `int3`) failed seven checks besides `cal_fail_rail`. Three
cases had their references fixed for the first-edge table: `override_band` wrote a band that cannot
reach 1.0 GHz, `trim_timeout` forced band 1 at 0.78 GHz, which it no longer reaches at all, so the
loop failed at the rail in place of timing out, and `registers` wrote the target of band 2 while
1.0 GHz now searches to band 3. They now take their references and registers from the line table,
and pass on both parameter files. Two stress cases still fail on the block runs and stand in
`signoff/pending` as listed misses: in `three_losses` the step of the line to 0.98 T at the low
comparator halves every delay at once, and in `cal_fail_opposite` the loop runs Vctrl 1 to 3 mV past
the model's characterised 0.45 V before the logic steps the band. Their functional checks pass.

| case | figure |
|---|---|
| lock at 0.8, 1.0 and 1.2 GHz | 382, 382 and 394 reference cycles from reset release |
| trimmed g at 0.8, 1.0 and 1.2 GHz | +1.4, -0.2 and -3.7 % against the band's target, codes 7, 3 and 12 |
| gain sweep, g 0.20 to 0.60 at 0.9 GHz | -3.8 to +3.9 % against the target, mean 0.0 % (commit 79b5cd6); at 9edc5b1 -5.9 to +3.9 %, mean -0.2 %, with g 0.20 a miss at -5.9 % (code 29) |
| search at each boundary, T at 0.995 and 1.005 of D(b, Vmid) | all 14 end in band b and b + 1 and lock there in 374 to 410 cycles, 0.545 to 1.626 GHz |
| g 0.14 and 0.75 at the mid code | codes 31 and 0 with `trim_clamp`, g 0.204 and 0.361 against 0.297, band kept |
| window count at 0.8, 1.0 and 1.2 GHz | 21, 22 and 33, equal to the first cut's counter run beside it |
| band and trim overrides written during lock | `locked` low from the write, no change with the pump on, lock again at the override at cycle 974 from reset release, and at 1274 after band 3 was written |
| reference stopped 20 ns, high and low, at 0.8 and 1.2 GHz | lock again 384 and 396 cycles after the return |
| three reference stops, then the line at 0.564 of its delay | lock again 384 cycles after each stop, then in band 6 from band 2 without `cal_fail` |
| bands 2 and 3 on opposite comparators | `cal_fail` at cycle 318, never locked |
| 3 % beyond band 0 at the high threshold (2.274 GHz) and band 7 at the low one (0.286 GHz) | `cal_fail` at cycles 778 and 730, never locked |
| 2.2 GHz, band 0 at the top of the window | locked in band 0 with Vctrl at 0.4184 V, trim clamped at code 31, no `cal_fail`: the case's five checks fail |

At commit 9edc5b1 two cases missed. In `cal_fail_rail` the loop locks at 2.2 GHz 1.3 mV under the high comparator, and
the trim asks for more than code 31. The first cut took that count as a failed try in band 0, which
ended in `cal_fail`. The trim now keeps the band and flags the clamp, as the plan needs where band 0
serves 1.2 GHz at ss, so only the comparators guard the window's top, and their guard is as wide as the ripple.
On the hand-written parameters the first corrections carry Vctrl over the comparator and the case
passes. An inner pair of thresholds in `vctrl_window` would give a guard of a fixed voltage. In
`gain_sweep` the lowest gain, 0.20 at the mid code, trimmed 5.9 % low at code 29. The straight line
15 + code asked for 0.9 of a code too little there, the count of 44 read the gain 3.6 % high, and the
units were rounded before the code. The trim now follows the pump's slower growth above the mid code
and rounds once, and g 0.20 trims to code 30, 3.8 % low. The count still falls short as the
excursion grows on the block figures, 2.5 % of gain at 44 windows, which the hand-written line does
not show. The sweep's high end (+3.9 % at g 0.60, count 17, code 1) is set by the count's step
against the code's step, and in steps of 0.004 the sweep reaches +4.6 % at g 0.568.

The model bench (`signoff sim signoff/rimec.toml model` at commit d3db4f2 at tt and ss and 7a303ae at
ff, out folders `final_model_tt`, `final_model_ss` and `final2_model_ff`, on a machine shared with
other simulations) printed the trim's outcome at each reference, on the line table of the running
line.

| corner | 0.8 GHz | 0.9 GHz | 1.0 GHz | 1.1 GHz | 1.2 GHz | trim_failures | lock_cycles | bandwidth (MHz) | wall_s |
|---|---|---|---|---|---|---|---|---|---|
| tt | band 4, code 5 | band 3, code 5 | band 3, code 10 | band 2, code 6 | band 2, code 11 | 0 | 782 | 49.1 to 61.0 | 253 |
| ss | band 3, code 26 | band 2, code 16 | band 2, code 28 | band 1, code 16 | band 1, code 25 | 0 | 814 | 40.7 to 59.1 | 277 |
| ff | band 6, code 0, clamped | band 5, code 0, clamped | band 4, code 0, clamped | band 4, code 1 | band 3, code 1 | 3 | 746 | 70.6 to 79.2 | 346 |

No trim timed out. The clamps at ff are the trim range of the first cut, 0.48 to 1.48 times the mid
code's current, which the bias and pump redesign is to widen (M2). The five references lock in 370
to 410 cycles and the starts just inside each band boundary in 370 to 430. The row's figure is the
start that restarts after its first trim: a restart runs the bias step, the search, acquisition and
the trim again, about 460 cycles, so it ends past 500 at every corner. In the first-edge table of
commit 9edc5b1 the worst of the five references read 394, 426 and 378 cycles, and the bandwidth
48.4 to 56.5, 36.5 to 46.9 and 72.6 to 76.8 MHz.

