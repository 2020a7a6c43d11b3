Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the requirements and
the plan. They worked concrete cases by hand and reported faults they could show. A second reading of
the plan later added two cases (S1 and S2). The table keeps each finding with the fix we carry and the
bench or run that holds it. Where that bench belongs to later work, the row says so and names it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - R1
     - high
     - A lock detector that waits for smp[8] to toggle never asserts in a noiseless simulation or on
       silicon with sub-offset jitter, and the 40-cycle transistor run is shorter than its window.
     - Lock from the coarse pattern smp[2:1] = 00, smp[7:6] = 11, the fine window (upl, dnl) and both
       window comparators clear, held 16 logic cycles. The loop bench decides ``locked`` from the
       settled φ0 to φ8 error in the waveform, never from a logic flag.
     - ``loop`` (``locked`` from the waveform, rows ``lock_typical`` and ``lock_corners``).
       ``logic``: lock with static offsets of 0, ±2 and ±5 ps held at that error in the noiseless
       model; no lock at ±T/8 or at D = 8T/7 (``cal_fail`` after three restarts).
   * - R2
     - high
     - ``pfd_arm`` released from the clk_logic domain lets a φ8 edge launched two reference edges
       earlier pair with the wrong reference edge when D is near 8T/7, so the loop runs to 2T.
     - The PFD holds both flip-flops in reset while ``arm`` is low and re-times its release to the
       falling edge of t0. It is armed at every acquisition and stays armed through the trim.
     - ``pfdcp``: arm at 0, T/4, T/2 and 3T/4 after a reference edge, D at 0.7T, T, 8T/7 and 1.3T,
       inputs shaped by delay cells; row ``pfd_sign``. ``logic``: every arming through trim and
       re-acquisition at 0.8, 1.0 and 1.2 GHz and at 40 and 60 % duty moves Vctrl first with the sign
       of D - T, and a line pulled toward 2T is restarted by the false-lock guard and locks at T.
   * - R3
     - high
     - A sharp φ0 from the reference buffer against slow starved φ1 to φ8 makes stage 1 differ by
       9 to 17 ps and puts 8 to 15 ps of static error into the PFD.
     - Stage 0 is a delay cell, a dummy stage loads φ8, and every phase is read through two identical
       taps with balanced loads.
     - ``vcdl`` prints each stage's delay; ``loop`` measures the phase error at the mid-crossings of
       φ0 and φ8; ``pfdcp`` prints the input offset at zero net charge (row ``pfd_offset``).
   * - R4
     - high
     - The bandwidth was taken as g·fref/2π. The loop is sampled, so g = 0.393 at 0.8 GHz gives
       65 MHz against the 60 MHz limit.
     - Trim targets g = 1 - exp(-2π·50 MHz/fref), capped at 0.40; bandwidth from the model's phase
       transfer.
     - Unit tests of the bandwidth: g = 0.31 at 1 GHz gives 59.06 MHz from -ln(1 - g)·fref/2π and
       59.7 MHz at the exact -3 dB point of the sampled transfer, which is the figure the review
       quoted. The fref sweep through the trim logic comes with the model (``model``, not built).
   * - R5
     - high
     - The band plan did not cover calibration: at ss and 1.2 GHz a band reaches T only near a rail,
       and the trim pushes D to 8T/7 beyond what a band gives.
     - Band coverage rule, Vctrl window comparators, band steps toward a rail during acquisition,
       trim timeout.
     - ``vcdl`` prints D at Vmid and the slow-side reach of every band at each corner. ``logic`` at
       tt: lock 1 % either side of a band boundary and a sweep across it, a line halved after lock
       moving to a slower band, a band without trim headroom timing out and keeping its code,
       references 3 % beyond what band 0 and band 7 reach at the window's limits giving ``cal_fail``
       after three restarts. The same cases at ss and ff are not run.
   * - R6
     - medium
     - Counting trim windows on clk_logic gave ±4 windows, ±17 % in g.
     - A window counter on clk_ref inside the logic stops on the t7 crossing and freezes.
     - ``logic``: true g from 0.20 to 0.60 in 0.01 steps at 0.9 GHz, trimmed g within -4.2 % and
       +2.8 % of its target. The count is taken at code 0, where it is about twice as long.
   * - R7
     - medium
     - Ripple and duty budgets did not close, and P/N imbalance of the starved stages set the duty.
     - Line at 0.2 %/%, both output edges from rising true-rail edges, duty split into taps 2 ps,
       combiner 2 ps, buffer 1 ps and residual 0.3 ps.
     - ``combiner`` prints the four high times and the set/reset and buffer skews (rows
       ``combiner_skew``, ``buffer_skew``). The outpath bench at every corner, with ripple, comes later
       (``outpath``, not built).
   * - R8
     - medium
     - 10 mV per device with starvers in moderate inversion gives 27 to 60 ps of spacing error worst
       of 20 seeds, against 20 ps.
     - Starvers in strong inversion with repeated instances; device count and per-step cost measured
       and the run time re-estimated from them.
     - ``loop`` and ``vcdl`` print their device counts, steps and wall times. The 20-seed spacing run
       at ss comes later (``spacing``, not built).
   * - R9
     - medium
     - A stopped reference leaves ``locked`` high with a dead output, and the line restarts from its
       slowest delay.
     - ``ref_monitor``, clocked by nothing, trips after about 5 ns without a t0 edge.
     - ``refmon``: trip time and no trip while edges run (rows ``refmon_trip``, ``refmon_false``).
       ``logic``: the reference stopped 20 ns high and low at 0.8 and 1.2 GHz; ``locked`` falls
       4.2 ns after the last edge and lock returns after 384 and 408 cycles.
   * - S1
     - high
     - Sampling both ``up`` and ``dn`` on t0 delayed past the PFD reset cannot see a short line: with
       D = T - 80 ps both pulses have ended by the sampling edge, so ``upl`` = ``dnl`` = 0 and lock
       would assert with 80 ps of error.
     - The suggested fix (``dn`` sampled on a delayed t8) was tried and failed: the kit flip-flops hold
       both PFD outputs high until about 195 ps after the edge at tt, so any fixed copy of the reset
       delay samples inside the pulse. Each PFD output is instead sampled on the other's rising
       edge delayed by about 20 ps, and the result is re-timed to t0. The window then follows the
       PFD's own edges (±10 to ±17 ps over the corners). ``upl`` and ``dnl`` hold their last value
       while the PFD is in reset, so the logic must read them only with the PFD armed.
     - ``sampler``: errors of 0, ±5, ±20 and ±80 ps through a real PFD pair at every corner (row
       ``sampler_window``).
   * - S2
     - medium
     - The outpath bench drove d0 from an ideal differential source, leaving out the reference
       buffer, whose skew moves an output high time almost one for one while the duty budget has
       under 1 ps left.
     - The reference buffer has its own skew limit of 1 ps, and the outpath bench will include it,
       driven single-ended at 40, 50 and 60 % duty.
     - ``vcdl`` prints the buffer's worst skew over the three duties (row ``refbuf_skew``). The
       outpath bench with the buffer comes later (``outpath``, not built).

Review of the first loop
------------------------

The first loop, locked from preset codes at tt, ss and ff, was read again with its cells, benches,
measurement code and CI run, and with short single-block runs. The table keeps each finding with the
fix we carry and the bench or run that holds it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - L1
     - high
     - ``locked`` accepted a mean error up to 20 ps with a 2 ps spread, so a pump at a tenth of its
       strength or a correction of the wrong sign read locked, and the runs started with 7.4 ps (tt)
       and 3.4 ps (ff).
     - The loop starts from a Vctrl checked on the line to give D - T of 22 to 40 ps. ``locked`` needs
       the error, taken as D - T through the line and never wrapped, to fall from outside 5 ps to a
       final mean within it, the last 10 cycles within 0.5 ps, and a measured g within a factor of 2
       of Icp·Kd/C_f, with Kd fitted over Vctrl 10 mV either side of the lock point.
     - ``loop`` rows ``initial_error``, ``lock_typical`` and ``lock_corners``. Unit tests of
       ``rimec.measure.loop_lock``: a pump at a tenth of its strength, a wrong-sign correction from
       3 ps, a dead pump and a settle at 2T read unlocked; a clean decay from 25 ps reads locked.
   * - L2
     - high
     - The loop bench took 37 minutes a corner, and the whole run about 170 CPU-minutes on 8 cores
       and 320 on another machine.
     - The loop saves only the vectors it reads and runs 34 reference cycles with KLU at a 2.5 ps
       maximum step (1 ps only where a run stalls). Against a 1 ps run of the tt deck over its first
       16 cycles, 2.5 ps moved the cycle errors by at most 0.073 ps; 3 ps moved them by 0.094 ps and,
       in an earlier run to the end, the static error by 0.18 ps, so it was not taken. The start comes
       from the curve through the lock-point runs, which removes the start's own line run. The band
       search runs at the line bench's 5 ps step, and the pump leak is a deck of its own. The model's
       block runs for the comparison cover the loop's blocks alone. A loop corner still takes 21 to 24
       minutes in CI on 8 cores, inside the plan's give-back band. The model's block runs time the
       line's shape on three bands and the other bands at Vmid alone, and the run as a whole took 179
       CPU-minutes against its 200 in CI run 6, and 177 with the spacing bench in CI run 7, but 224 in
       CI run 8 of the same benches on a slower pass of the machine (README, run time).
     - The loop bench prints ``loop_wall_s``, ``block_wall_s``, ``model_block_wall_s`` and
       ``wall_s``; the README gives the whole run's CPU-minutes.
   * - L3
     - high
     - The first PFD pulse after arming moved Vctrl about eight times Icp·e0/C_f, and the decay ran
       faster than the blocks said (g 0.42 against 0.17 at tt).
     - vdd gets its ``.ic``, so the pump's vbp starts at its operating point. The rest of the
       difference was the pump's sense filter, whose 200 fF took a quarter of every correction over
       the next cycles; it is now 250 kOhm and 20 fF with the same 5 ns. C_f went back to 500 fF
       and the bench trims Icp to g = 0.23 from the block runs.
     - ``loop`` row ``first_correction`` (0.7 to 1.3) and the g test inside ``locked``.
   * - L4
     - medium
     - Block rows judged other circuits than the core: ``pfd_sign`` ran through taps, the sampler used
       a copy of the PFD, the arm pin was an ideal source, ``pfdcp`` fed an ideal Vmid, the window
       bench held Vctrl and the combiner's ``win`` was unloaded.
     - ``pfdcp`` runs its arming cases through delay cells, drives the real pump and the sampler's own
       window devices, arms the PFD through kit inverters and takes Vmid from the replica bias.
       ``sampler`` runs the PFD cell armed through a kit buffer with its outputs on the pump and the
       sampler. The window bench ramps the loop capacitor through 200 kOhm. The combiner's ``win``
       drives the pump's calibration gate. The loop bench arms the PFD through a kit buffer.
     - Rows ``pfd_sign``, ``pfd_offset``, ``sampler_window``, ``window_lo``, ``window_hi``,
       ``combiner_skew`` and ``buffer_skew`` at tt, ss and ff.
   * - L5
     - medium
     - Range and overlap were taken over 0.22 to 0.45 V, but the comparators hold Vctrl inside 0.25
       to 0.42 V, and at ff, 125 C, 0.665 V with passives at 0.8 band 7 reaches 8T/7 at 0.8 GHz with
       5 to 6 % of T to spare against the plan's 10 %.
     - The line bench judges every band over the comparators' design window less three sigma of a
       4 mV offset, on the running line. Band 0 at ss falls 1.17 % short of the rule; the band plan
       of equal ratio is not made.
     - Row ``band_reach`` (``vcdl``, the worst band's slow-side margin): 12.8, -2.97 and 26.5 % at
       tt, ss and ff (open), in CI run 9 (commit b51e46d). The crossings run (``make crossings``,
       ``doc/crossings.md``) covers the hot, fast case.
   * - L6
     - medium
     - The line moved 0.29 %/% at ss (band 1, Vctrl held) against 0.2 budgeted. Our own runs of the
       same case gave 0.59 %/%, and over the whole line at the 1.2 GHz lock point 1.03, 0.97 and 0.88
       %/% at tt, ss and ff in CI run 7, because the replica holds the starving current while the swing follows
       the supply.
     - Not landed. A divider across the replica's P diode, tapped at vbp's level, with ``Rdeg`` at
       4.15k, brought the line to 0.66, 0.66 and 0.52 %/% with the dummy cells of L7, against the 0.1
       asked for; a larger supply part loads vbp and moves Kd by up to 13 % over corners. Three
       attempts are recorded in ``doc/failures.md``. A supply-set current with its own diode is the
       next step.
     - Row ``supply_sens``: t7 against the reference on the running line at the 1.2 GHz lock point,
       0.467, 0.191 and 0.649 %/% at tt, ss and ff with the first cut's bias in CI run 9 (open). A floor bias (M1) met it on
       a scratch deck and at tt in the line bench, and was not landed (``doc/failures.md``). The
       ripple run of ``outpath`` is not built.
   * - L7
     - medium
     - d0's input had no rail skew while the settled line carries 11 to 13 ps of it, so the stage
       delays alternate (stage 2 is 2.55 ps shorter than the longest at ss in CI run 7).
     - Not landed. Two dummy delay cells (``dpa``, ``dpb``) ahead of d0, each rail loaded by two taps
       as a phase, brought the spread on the running line to 0.43, 0.33 and 0.52 ps at tt, ss and ff
       (one dummy only moved the short stage onto stage 1), and the folded cells of N3 paid for them,
       but they moved the loop's model agreement at ss to 24.2 % (``doc/failures.md``). Tried again
       alone after M8's table repair (branch ``h4-dummy``): 0.433, 0.328 and 0.518 ps, but the loop at
       ss read 23.7 % for its own models and 19.92 ps of start error, and ``bw_max`` at tt 61.54 MHz.
     - Row ``stage_spread`` on the running line: 4.50, 4.58 and 4.24 ps at tt, ss and ff without the
       dummies in CI run 9 (open). The four high times of ``outpath`` are not built.
   * - L8
     - medium
     - With kit flip-flops up and dn overlap for about 105 ps at tt and 145 ps at ss, so 2.9 % of
       pump mismatch at ss alone was worth about 3 ps of the 5 ps limit, and the reset-delay row
       missed at ss and ff without saying what it protected.
     - ``pfdcp`` prints the overlap and the mismatch times the overlap; the reset-delay row is
       replaced by the rows below (P1).
     - ``pfdcp`` rows ``mismatch_overlap`` and ``pfd_overlap``.
   * - L9
     - medium
     - The calculations inside the benches had no tests, benches ran outside sign-off on default
       supplies and environment overrides, and the spur came from 10 cycles at ±fref only.
     - Pump, PFD, sampler, combiner and line calculations are in ``rimec.pump``, ``rimec.edges`` and
       ``rimec.line``, with run checks in ``rimec.spicelog``. Command benches write no default supply
       and stop without the sign-off variables. The spur is the worst of ±fref and ±2fref over the
       last 20 cycles.
     - Unit tests with known answers, each worst pick in both orders, swapped edges and signs,
       missing and garbled inputs, and each bench refusing to run outside sign-off.

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - P1
     - high
     - A pump row that allowed 5 % mismatch let 3 % at ss give 3.2 ps of static error, and a
       shorter overlap from a faster PFD would have moved the fine window's sample onto the reset edge.
     - Stacked mirror loads in the pump's matching amplifier remove its systematic offset, bringing the
       worst mismatch over 0.25 to 0.42 V at ss from 1.44 % to 0.61 %. The overlap is kept longer
       than the window's delay, the kit flip-flop's hold time and 10 ps.
     - ``pfdcp`` rows ``mismatch_overlap`` (at most 1.5 ps) and ``pfd_overlap`` (margin at least 0);
       ``sampler_window`` on the real PFD at every corner.
   * - P2
     - medium
     - The duty budget summed to 6.3 ps against ±6.25 ps at 4.8 GHz, and the alternating stage
       delays (L7) took 2 to 3 ps more from the first high time.
     - Each product of the combiner is a NAND of its own even tap and the next odd tap's complement,
       merged by a NAND of four rotated stacks, so no other tap reaches an output edge. The first
       combiner held other taps in its stacks, and a 60 % reference took 2.5 to 4.5 ps more from all
       four high times through it. The two dummy cells of L7 are not landed.
     - ``outpath`` rows ``duty_min`` and ``duty_max`` at every corner (49.21, 49.03 and 48.61 % and
       51.27, 50.76 and 50.48 % at ss, tt and ff in CI run 13); ``combiner`` prints ``duty_shift_ps`` (-6.15 ps with the first combiner at ss, -0.13
       ps with this one); ``vcdl`` prints ``stage_spread_ps``.
   * - P3
     - medium
     - The strict lock test would have landed before the fix of the first kick and failed the met
       lock rows.
     - Both landed in one change, and the 1 ps reference run for the larger step was made after it.
     - ``loop`` at tt, ss and ff.
   * - P4
     - medium
     - The run-time budget had no answer for a loop bench between 15 and 30 minutes a corner and left
       out the random-jitter bench.
     - The give-back rule of the plan applies between 15 and 30 minutes; rj is budgeted at 10
       CPU-minutes. The block benches gave back first: the line bench seeds every point from one
       operating point, the sampler runs at 2 ps, the divider at 2 ps with a tight charge tolerance
       over the row's eight periods, the monitor at 5 ps over shorter stops, the window ramps fast
       between the thresholds' ranges, and the model's block runs use the largest steps that do not
       stall. Every row figure of those benches moved by less than a tenth of its margin. The model's
       line sweep runs 20 of its 40 points and takes the rest from the shape of bands 0, 3 and 7.
     - The README states the loop's minutes a corner and the run's CPU-minutes.

Review of the third landing
---------------------------

The logic, the model and their benches were read again on the third landing, and the logic was run
with every line delay 1.3 times longer. The rows below are the findings of that review and of the
review of its revision, on the control logic and the model bench first, then on the comparators and
the run time. The figures name their runs: the logic bench's Icarus part on the hand-written tt parameters (``benches/logic.py --params
tests/cases/model_params_tt.txt``) and the ``signoff sim`` runs of the ``logic`` and ``model``
benches at commit 9edc5b1 (out folders ``logic_tt``, ``model_tt2``, ``model_ss2`` and ``model_ff2``).

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - M4
     - high
     - The band search tried bands 4, then 2 or 6, then an odd band, and never band 0, so a reference
       with D(0, Vmid) < T ≤ D(1, Vmid) ended in band 0 and the loop locked below Vmid.
     - The search looks for the number of bands whose D at Vmid is under T. Its trials are band 3,
       then 1 or 5, then 0, 2, 4 or 6, so band 0 is tried like the others and the search still takes
       three steps.
     - ``logic`` cases ``search_0`` to ``search_6``: T at 0.995 and 1.005 of D(b, Vmid) for each band
       b from 0 to 6 ends the search in band b and b + 1 and locks there (all 14 in the ``logic`` run, locking in 374 to 410 cycles).
   * - M5
     - high
     - ``rimec_trim_calc`` took a count that asked for less than code 0 as code 0 with no flag, and
       after a timeout the loop applied a code stored in another band.
     - A code past either end keeps the band and the end code and sets ``trim_clamp``, in the status
       register as well. The stored code carries its band; a timeout applies it in that band and the
       mid code in any other, and sets ``trim_timeout``.
     - ``logic`` cases ``clamp_low_gain`` and ``clamp_high_gain`` (g 0.14 and 0.75 at the mid code
       end at codes 31 and 0 in their own band with ``trim_clamp``) and ``trim_timeout``. ``model``
       prints the trim's outcome at each reference and row ``trim_failures`` counts those that clamp
       or time out: 0 at tt, 0 at ss and 3 at ff (0.8 to 1.0 GHz, code 0) in CI run 13, the first
       cut's trim range, which misses at ff until M2's redesign lands.
   * - M6
     - high
     - A band or trim override written while locked acted at once with ``locked`` high: writing band 0
       in band 2 at 1.0 GHz moved D - T by 311.6 ps.
     - The overrides act only from the bias step. A write of the control, band or trim register drops
       ``locked`` at its clock edge and restarts the sequence.
     - ``logic`` cases ``override_band`` and ``override_trim``: ``locked`` low from the write's edge,
       band and trim changed only with the pump off, D - T within 5 ps whenever ``locked`` is high,
       lock again at the override, and again after a slower band is written during lock.
   * - M11
     - medium
     - The status bit for a lost reference could never read 1, a lost reference erased the restart
       count and ``cal_fail``, band steps and tracking restarts were not counted, and tracking had no
       timeout, so two bands on opposite comparators could step back and forth for ever.
     - The status bits are sticky in the hard-reset domain and cleared by a write. The lost reference
       is read from the sequence's reset, held until two edges of the returning clock have passed.
       Every band step and restart is a try, and tracking restarts after 64 cycles without lock.
     - ``logic`` cases ``status_ref_lost``, ``status_restarts`` and ``cal_fail_opposite``
       (``cal_fail`` after three band steps between bands 2 and 3, never locked).
   * - N2
     - high
     - A clamp that stepped the band landed where the next band could not reach T or the trim could
       not reach 8T/7, and the count at code 0 took about twice as long as at the mid code.
     - The clamp keeps its band. The count is taken at the mid code, and the curvature register's
       reset value was fitted again for it (127 in place of 134, with the calibration windows' charge
       at the mid code, 0.98 of its DC figure at tt against 1.05 at code 0). The trim takes the
       pump's current 17/16 a unit past the mid code and rounds the code once.
     - ``logic`` cases ``clamp_low_gain``, ``clamp_high_gain``, ``gain_sweep`` (-3.8 to +3.9 %, mean 0.0 %, in the ``logic`` run of commit 79b5cd6) and
       ``window_count``; ``model`` rows ``trim_failures`` and ``lock_cycles`` (394, 426 and 378 cycles at tt, ss and ff).
   * - N4
     - high
     - A retry count that stays across reference losses would turn two losses and one band step into
       ``cal_fail`` and leave the clock dead until software writes.
     - The count of tries that sets ``cal_fail`` clears at each start from the bias step and at each
       lock. A separate counter in the status register, saturating at 7, keeps the history.
     - ``logic`` case ``three_losses``: three 20 ns reference stops, each relocking in about 388
       cycles, then a band step that relocks, with no ``cal_fail``.
   * - M14
     - high
     - Every line figure came from the first edge after an operating point, a line at rest, which at
       ss runs 87 to 116 ps slower than the running line at the same Vctrl: the 1.2 GHz lock point at
       ss read 0.2913 V in band 0, where the running line needs 0.2627 V.
     - The line bench holds Vctrl as a staircase in each band, clocked by the reference through
       refbuf, and takes every figure from the last edges of each level; the lock points at 0.8, 1.0
       and 1.2 GHz, Kd from ±10 mV and the supply points come from one six-level run a reference.
     - ``vcdl`` rows ``fout_min``, ``fout_max``, ``band_overlap``, ``stage_spread``, ``supply_sens``
       and ``band_reach``. The model's line table is the next row.
   * - M14, model
     - high
     - The model's line table timed one edge through a line at rest (at tt D at Vmid read 618 ps in
       band 0 where the running line gives 562 ps, and 1,217 ps in band 3 against 1,166 ps, in the
       ``model`` run ``base_tt`` of commit ba6e721), and the Kd of every band but 0, 3 and 7 came from
       the shape of those three (M12).
     - Each band runs once on the running line, clocked through refbuf, at 0.22 V, halfway to Vmid,
       Vmid and 0.45 V, each level at a reference period near its own D, the first edge left out. The
       band of each of the five references also runs 10 mV either side of that reference's lock
       point, placed on the band's guessed delays, so Kd at the lock point comes from the band's own
       runs. No two points of a band lie closer than 5 mV.
     - ``model`` runs of commit d3db4f2 at tt and ss and 7a303ae at ff (out folders ``final_model_tt``,
       ``final_model_ss`` and ``final2_model_ff``): Kd at the five lock points 3.29 to 4.99 ns/V at tt,
       2.54 to 3.35 at ss and 4.16 to 6.16 at ff, each from runs 7.1 to 12.9 mV either side of its lock
       point. The line block took 165, 182 and 198 s, against 41 s at tt for the first-edge table in
       ``base_tt``, and the bench 253, 277 and 346 s (136 s at tt before). With this table
       ``trim_failures`` reads 0, 0 and 3 (0, 1 and 3 before), and ``bw_max`` at tt reads 61.0 MHz at
       1.2 GHz (code 11), where it read 56.5 MHz. On this table the logic bench at tt (out folder
       ``final_logic``) fails 7 checks outside its listed miss, whose references and trim constant were
       set on the first-edge table (``doc/failures.md``).
   * - M9
     - medium
     - ``lock_cycles`` (402, 422, 370 against 500) came from one start: Vctrl at Vmid, one reset
       phase, five references; no band step during acquisition, no re-trim, no boundary case.
     - The model bench also starts at T = 0.995 and 1.005 of D(b, Vmid) for each band boundary that
       falls inside 0.8 to 1.2 GHz, and from 0.8 GHz with the reference moved 2 % past what its band
       reaches at the high comparator when the sequence first enters acquisition (a band step),
       tracking (a restart with a second trim), or both. A step in acquisition, before the first
       trim, is timed from reset release. A step in tracking leaves a loop trimmed for a reference
       that is gone, so its lock is timed from that step, as a new start. The row takes the worst.
     - ``model`` prints each case. In hand runs of the model bench (before the steering pump) the
       boundary starts locked in 378 to 390 cycles at tt (bands 2 and 3; those of the other bands
       fall outside the range), 394 to 430 at ss and 370 to 378 at ff, and the band step in 398, 414
       and 382. The starts that restart with a second trim lock 456 to 484 cycles after the step in
       tracking, and 746 to 814 from reset release; the whole sequence runs again (``doc/failures.md``).
       At ff the second step of the start with both lands at 1.263 GHz, outside the range, and is
       printed but not counted. Row ``lock_cycles`` in CI run 10: 468, 488 and 452 at tt, ss and ff.
   * - M7
     - high
     - The transistor loop ran at a code that its bench picked by bisecting Icp·Kd/C_f, not at the
       band and code of the control logic, so ``phase_error`` and the lock rows were not taken at the
       trimmed pump current.
     - The loop bench makes the model bench's block runs at its corner, runs ``rimec_model`` with the
       real logic from reset release to lock at 1.2 GHz, and closes the transistor loop at the band
       and code that the logic holds 64 cycles after lock. It prints both. No stand-in search remains.
     - ``loop`` prints ``band_lock``, ``trim_code`` and the logic's ``logic_lock_cycles``,
       ``logic_trim_clamp`` and ``logic_trim_timeout``; rows ``phase_error``, ``lock_typical`` and
       ``lock_corners``. In CI run 10 the logic picked band 2 code 11, band 1 code 26 and band 3 code 2
       at tt, ss and ff, and the loop locked at each. With the calibration sink at 1.5 times its weight
       (its fault patch on a copy) the logic picked code 3 at tt where it picks 12 (hand run).
   * - M8
     - medium
     - ``model_agreement`` compared the transistors with the loop bench's own small model only, not
       with ``rimec_model``, which makes ``lock_cycles`` and the bandwidth rows.
     - ``rimec_model`` runs at the loop's band and code, written through the override registers so
       that the logic presets and arms the loop itself, with Vctrl held from the write to the arm
       where the model's line gives the transistors' first error. The row takes the worse of its
       settling time and that of the loop's own models against the transistors.
     - ``loop`` prints ``model_error_loop_pct`` and ``model_error_whole_pct``, and row
       ``model_agreement`` takes the worse: 4.2 and 7.9 % at tt, 15.2 and 23.9 % at ss, 5.2 and 8.7 %
       at ff in CI run 10. At ss the whole model's line table was steeper than the running line where
       the loop acquires (2.85 against 2.49 ns/V), since the 1.2 GHz lock point's run read its first
       level on the second edge after the operating point. A lock point's run now waits three periods
       and its pair replaces the band's points between them: the loop bench at ss (out folder
       ``loop_ss`` of commit 7d3011f, band 1, code 28) reads 7.7 % for the whole model and 15.7 % for
       the loop's own models, whose gain run has the same fault. Rerun in Icarus on the transistor
       errors of CI run 11 (commit 24d5341, code 26), the whole model reads 7.2 %. No lock point has
       a run of its own at tt or ff, so those corners are unchanged. In CI run 13 the loop's own
       models and the whole model read 2.8 and 6.6 % at tt, 16.4 and 8.4 % at ss, 5.5 and 8.9 % at
       ff, and the row 6.6, 16.4 and 8.9 %.
   * - M12
     - medium
     - ``phase_error`` was read between φ0 and φ8 inside the line, not at t0 and t8 where the PFD and
       the output read. The range rows and Kd had the failings that M14 and N1 name.
     - The row takes the worse of φ0 to φ8 and t0 to t8. The lock band's Kd comes from its own runs
       at ±10 mV in the loop bench and in the model's line table (M14, model).
     - ``loop`` prints ``phase_error_line_ps`` and ``phase_error_pfd_ps``; at tt in a hand run they
       read -1.50 and -0.66 ps; in CI run 10 -1.57 and -0.73, -1.82 and -0.54, -0.32 and +0.18 ps at
       tt, ss and ff.
   * - M1
     - high
     - The line moved about 1 %/% with Vctrl held, because the replica holds the starving current
       while the swing follows the supply; on the running line t7 moves 0.467, 0.191 and 0.649 %/%
       against the reference at the 1.2 GHz lock points at tt, ss and ff.
     - Not landed. A floor of (Vdd - 2Vgs)/Rsup through two stacked diodes, mirrored 1:2 into the P
       diode, about a fifth of the current, moved t7 -0.116, +0.064 and +0.099 %/% at ss, tt and ff on
       a scratch running-line deck and 0.104 %/% at tt in the line bench (with two dummy stages ahead
       of d0), but stopped the line bench
       at ss and ff and failed logic cases on its block runs (``doc/failures.md``). With band
       capacitors of 2.2, 4.8 and 11.5 fF on 8.6 fF (branch ``h4-line``) it read 0.081 and 0.096 %/%
       at tt and ff but -0.206 at ss, where the lock point sits 18 mV under the window's top, and its
       lower Kd clamped the trim at code 31 at ss.
     - Row ``supply_sens`` (open).
   * - M2
     - high
     - The line tunes 0.9 to 12 GHz of output over the window, so Kd runs 1.7 to 6.5 ns/V inside one
       band at ss, band steps of equal capacitance run from about 35 % to 10 %, and the trim's 3:1
       cannot cover the spread of Icp·Kd/C_f over corners.
     - Open. With the steering pump Icp·Kd/C_f at the mid code times the pulse gain spreads 7.7:1
       over corners and references (0.112 at ss and 1.2 GHz to 0.860 at ff and 0.8 GHz), against the
       trim's 0.48 to 1.47 of the mid code's current, whose shape the trim's arithmetic assumes. The
       floor bias of M1 compresses the window's ratio, and capacitors of 2.6, 6 and 13.6 fF on it came
       closer to steps of equal ratio, but not landed (``doc/failures.md``). Two trims of wider
       range met ``trim_failures`` at every corner on their own branches: a two-segment five-bit
       trim (``h4-trim``) and a six-bit trim of 0.33 to 1.77 of its counting code's current
       (``h4-trim6``, the loop at ff locked at the logic's code). Neither is landed, since the logic
       bench on the tt block runs failed gain-sweep checks with each, where one curvature register
       cannot follow the block runs' line over the sweep (``doc/failures.md``).
     - Rows ``trim_failures`` (3 references at ff, code 0, in CI runs 10 and 13) and ``band_reach``
       (-2.97 % at ss), both open.
   * - M3
     - high
     - ``spacing_pp`` read 35.6 ps against 20 (stage sigma 4.4 %): the 3-fin P starver slices run at
       low gm/Id and each tap's first inverter is a single draw.
     - Not landed. P starvers of eight 2-fin slices a side on a 1 kOhm source resistor, N starvers of
       four 1-fin slices on 0.25 kOhm, taps' first inverters of eight N and four P one-fin slices,
       the band base down to 3.9 fF, more fins in all (main starvers 320 to 400, taps' first
       inverters 160 to 480). It met the row at 19.42 ps on the first cut's bias and 19.98 ps with
       the floor bias, but raised the first cut's supply sensitivity, and with the floor left band
       gaps at ss where the loop bench found no lock point (``doc/failures.md``).
     - Row ``spacing_pp`` (open, 35.56 ps in CI run 10); ``spacing`` runs ``a1b`` to ``a5`` and
       ``b1_spacing_ss`` of the matched stages outside CI.
   * - N5
     - medium
     - The jitter budget took φ7 - φ0, but the output's error against the clean reference runs through
       refbuf, the dummies and ten starved cells, so 0.2 %/% on the line leaves ``jitter_pp`` short.
     - The line is budgeted over the whole path at 0.15 %/%, row ``supply_sens`` (open on the first
       cut's bias), and ``outpath`` takes the output's edges against the reference with the ripple on
       every rail.
     - ``jitter_pp`` 4.44 ps at ss in CI run 10, and 3.88 ps from the line and bias alone in a hand
       run of ``outpath``; ``supply_sens`` open.
   * - N1
     - high
     - The comparators' offset, about 10 mV sigma at vt_sigma a device (11.5 mV in the plan's
       estimate), takes three sigma off each end of the Vctrl window, and with it the trim's
       excursion toward 8T/7 at ss.
     - A pair of 24 one-fin slices a side and mirrors of 8 lvt fins a half degenerated by 300 kOhm.
       The offset deck moves each device group by vt_sigma over the root of its slice count, and the
       cell carries its sliced form beside the merged one.
     - Rows ``window_lo_offset`` and ``window_hi_offset`` (at most 4 mV): 3.48 and 3.40 mV at tt,
       3.89 and 3.78 mV at ss, 3.52 and 3.38 mV at ff in hand runs of the offset deck at commit
       1701964; ``window_lo`` and ``window_hi`` kept; ``fold_window_match``. The band rows that use
       the window less three sigma come with the line's new bias.
   * - N3
     - high
     - Sliced starvers and taps add about 600 devices to the line, and the run would grow from 177 to
       about 275 CPU-minutes with the loop past 30 minutes a corner.
     - Every sliced cell holds a folded form of equal multi-fin devices, which every deck without
       mismatch runs, and its sliced form after it, which the spacing bench and the offset deck take
       from the cell file. A sign-off netlist carries only the cell named after its file, and it
       moves the dot lines of a ``.if`` block ahead of the elements, so the plan's single cell with a
       parameter cannot serve (``doc/failures.md``).
     - Rows ``fold_match`` (0 ps at tt, ss and ff) and ``fold_window_match`` (at most 1 µV) from the
       ``fold`` bench at commit 46693e6; ``spacing`` on the sliced form gave the same 35.643 ps as
       before at ss. The loop deck at tt has 1,182 devices in place of 1,526 and its bench took 858 s
       with its block runs beside six other simulations (commit 46693e6).
   * - M13
     - low
     - Faults reran long benches (the logic fault the 440 s logic bench), the monitor's false-trip
       count was a floating-point expression that read ±2.2e-16, and the dummies of L7 waited for room
       in the budget.
     - The logic fault is aimed at ``logic_cases``, the logic bench's cases on the hand-written tt
       parameters (about 40 s). The monitor counts its false trips as an integer. The divider runs at
       a 4 ps step and the sampler at 4 ps where that does not stall.
     - ``logic_cases`` and its fault; ``refmon_false``; the README's run time.
   * - M10
     - medium
     - The idle pump's switch nodes floated. At ff the idle pump had no operating point, the first
       pulse after arming moved Vctrl by 0.49 of Icp times e0 over C_f (0.69 at tt), and every pulse
       carried about 1.2 times the DC current per picosecond of error.
     - The sources and sinks always run and are steered between Vctrl and a dummy node that a
       follower holds at Vctrl, by skewed drivers that make before they break, with half-size
       injection dummies. The calibration sink keeps its eighth with no switch in its path: the gate
       of its lower device is switched. The pump's own share of the 1.2 is gone. What remains is the
       PFD's: its net pulse grows about 1.22 ps per ps of input error, which the model carries in
       ``pump_pulse_gain``.
     - ``loop`` row ``first_correction``: 1.247, 1.150 and 1.080 at tt, ss and ff, with the idle
       pump's operating point found at every corner. ``pfdcp`` prints ``pump_pulse_ratio``, the
       charge per ps of net pulse over the DC current at Vmid, 0.970, 0.908 and 0.960 at tt, ss and
       ff, and ``pfd_width_gain``, 1.222, 1.214 and 1.230. The calibration sink draws 1/7.93, 1/7.85
       and 1/7.94 of the dn current, and its windows carry 0.947, 0.968 and 0.942 of their DC charge
       (``model``). Rows ``pump_leak`` -24.6, -509 and -12.4 pA (ff at -40 C), ``mismatch_overlap``
       0.250, 0.417 and 0.156 ps, and ``spur`` -34.93, -34.80 and -31.34 dBc, where the switched
       pump read -34.70, -34.36 and -32.88 dBc in CI run 9. ``pfd_offset`` reads -0.49, -1.39 and
       -0.34 ps (0.07, -1.57 and 0.94 in CI run 9). Runs of ``signoff sim``
       at commit 27d6dd2, out folders ``c3_loop_ss``, ``c4_loop_tt``, ``c4_loop_ff``,
       ``c3_model_ss``, ``c4_model_tt``, ``c4_model_ff``, ``c4_pfdcp_*`` and ``c4_leak_*``.
   * - M10, trim
     - high
     - The sink's gate took ``en``, which is low while the trim counts, so every trim timed out at
       code 16.
     - The gate takes only ``cal`` and the window, and the model's pump gates alike.
     - ``pfdcp`` row ``trim_sink``, ``model`` row ``trim_failures``.

Cases shown by the logic bench
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - id
     - severity
     - failing case
     - fix
     - test or run
   * - G1
     - high
     - At 1.2 GHz the band search's first trial band sits at 1.71T. Read from smp[8] alone, which is
       high again once t8 has wrapped past 1.5T at 50 % duty, the line looked fast, the search ended at
       band 4 and the loop never locked.
     - The search reads D - T from the whole tap pattern, which holds up to 2T.
     - ``logic`` cases ``lock_1p2`` and ``arm_1p2_duty40``.
   * - G2
     - medium
     - With C_f at 500 fF, a loop locked below Vmid had no room left for the trim's excursion toward
       8T/7, and three points of the true-g sweep timed out 26 to 33 % low.
     - The search takes the fastest band whose D at Vmid is T or more, so the loop locks at or above
       Vmid.
     - ``logic`` case ``gain_sweep``.
   * - G3
     - high
     - With the tt block figures band 0 reaches T at 2.2 GHz with Vctrl a fraction of a millivolt
       under the high comparator's threshold. No comparator sets there, or its ripple crosses the
       threshold only between two logic clock edges, and the loop declared lock on the window's edge.
     - Each comparator sets a catcher flop that holds until the next clock edge. Lock needs 16 cycles
       with neither comparator caught, a comparator caught in two cycles running steps the band during
       acquisition, one that flickers in tracking counts as held, and one toward the rail of an edge
       band is a failed try. A trim count that asked for more current than
       code 31 gives stepped the band one faster; since N2 it keeps the band and sets
       ``trim_clamp``. A guard of a fixed voltage on both sides needs inner
       thresholds in ``vctrl_window``.
     - ``logic`` cases ``cal_fail_rail``, ``window_flicker``, ``beyond_fast`` and ``beyond_slow``.
   * - G4
     - medium
     - A reference slower than band 7 reaches at the low threshold leaves every tap low at the t0
       edge in bands 0 to 5. The search read that as a slow line and ended in band 0, and the pump
       drove Vctrl to 0.67 V.
     - A pattern with every tap low reads as a short line.
     - ``logic`` case ``beyond_slow``.

Open findings
-------------

These came out of the runs and fail no row today. Each stays here until a change to the circuit, the
model or the plan answers it.

- ``pump_pulse_gain``: Each pulse of the PFD and pump carries about a fifth more charge per
  picosecond of error than Icp, at every corner. The steering pump delivers 0.91 to 0.97 of its DC
  current per picosecond of net pulse, and the PFD's net pulse grows about 1.22 ps per ps of input
  error (``pump_pulse_ratio`` and ``pfd_width_gain`` in the ``pfdcp`` runs of row M10). The model's
  pump takes the product from the block runs (``pump_pulse_gain``). The PFD's share is not traced
  to its cause; through kit inverters in place of the delay cells the same PFD gave 1.08 ps per ps
  at tt.
- ``model_line_first_edge``: The model's line table times one edge through a line at rest, which at
  tt is about 5 % slower than the edges of the running line (915 against 869 ps at band 2 and 0.358
  V), so the model locks about 15 mV above the transistors; a sweep on the running line would cost
  about twice the line's 9 minutes a corner.
- ``trim_ff``: At ff the trim ends at codes 0 to 2, because 24 uA on 400 fF already gives g of 0.30
  to 0.42 at code 0 with the pump's pulsed charge, so the model's bandwidth is 72.5 to 76.5 MHz
  there and bw_ratio reads 0.0957 against 0.1 (CI run 3, commit 95db349).
- ``band_search_ss``: At ss and 1.0 GHz the search ends in band 0, whose 8T/7 lies below the low
  comparator, so the trim times out and keeps code 16 (g 0.376, 83.3 MHz), and at 0.8 GHz the trim
  gives 37.9 MHz (CI run 3, commit 95db349); the bandwidth rows hold at tt alone, so neither fails a
  row.
- ``plan_sampler_window``: The plan's fine lock window (up and dn sampled on a delayed t0) fails
  with kit flip-flops, whose outputs stay high 195 ps after the edge; the sampler takes each PFD
  output on the other's delayed edge, and the plan's control section must follow.
- ``vmid_source``: The Vmid divider of the replica bias has about 17 kOhm of source resistance, so
  the preset settles C_f in 32 to 39 ns against the 20 ns the pump was sized for.
- ``line_gain``: The line tunes 0.9 to 12 GHz over the Vctrl window, so Kd is 2 to 7 ns per V and
  bands overlap by 50 to 111 percent; a narrower span per band would ease ripple sensitivity and the
  loop gain spread.
