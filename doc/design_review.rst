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
     - ``loop`` (``locked`` from the waveform, row ``lock_typical``). The logic bench with static
       offsets of 0, ±2 and ±5 ps and no lock at ±T/8 comes with the control logic (``logic``, not built).
   * - R2
     - high
     - ``pfd_arm`` released from the clk_logic domain lets a φ8 edge launched two reference edges
       earlier pair with the wrong reference edge when D is near 8T/7, so the loop runs to 2T.
     - The PFD holds both flip-flops in reset while ``arm`` is low and re-times its release to the
       falling edge of t0. It is armed at every acquisition and stays armed through the trim.
     - ``pfdcp``: arm at 0, T/4, T/2 and 3T/4 after a reference edge, D at 0.7T, T, 8T/7 and 1.3T,
       inputs shaped by delay cells; row ``pfd_sign``. The whole sequence at 0.8 and 1.2 GHz comes
       with the logic bench (not built).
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
     - ``vcdl`` prints D at Vmid and the slow-side reach of every band at each corner. Band-boundary
       and temperature-ramp cases come with the logic and model benches (not built).
   * - R6
     - medium
     - Counting trim windows on clk_logic gave ±4 windows, ±17 % in g.
     - A window counter on clk_ref inside the logic stops on the t7 crossing and freezes.
     - Model sweep of true g from 0.2 to 0.6 (``model``, not built).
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
       The logic bench's stop-and-return case comes with the logic (not built).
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
