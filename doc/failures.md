# Design failures

Each failure met while building the first loop, with its symptom, cause and fix, grouped by block.

## Delay line, replica bias and reference buffer

### Floating band capacitor node stops the operating point
- Symptom: the operating point of a single delay cell failed ("timestep too small" in the op, every node NaN) whenever a band bit was low, at every temperature.
- Cause: the NMOS switch sat between the output and the capacitor, so with the switch off the capacitor node hung on an off channel. Its voltage was a balance of leakages and Newton could not find it (one switch width failed, the others passed).
- Fix: the switch moved to the ground end of the capacitor. An off switch now ties the node to vss through its own channel.

### NMOS band switch on the output loads the rise and the fall differently
- Symptom: with all bands on, the complement rail fell 70 ps before the true rail rose, at every stage.
- Cause: an NMOS switch between the output and the capacitor passes only the lower half of the swing. The rising edge saw the whole capacitor up to mid-rail, the falling edge saw it only below about 0.45 V, so falls were 140 ps faster than rises.
- Fix: the same change as above. With the switch at ground it conducts fully on both edges, and the rail skew dropped to about 6 ps.

### Weak cross-coupling doubles the stage delay spread
- Symptom: stage delay sigma of 7.5 % (6 seeds, 10 mV per device, tt, band 7) with one starved latch slice per side at a quarter of the main current.
- Cause: each rail of the pair is its own inverter chain, and a weak latch lets the two chains drift apart by their mismatch. A single-stage delay on the true rail then picks up the drift.
- Fix: two latch slices per side at half the main current (3.0 %), and lighter starving at the lock points (2.2 %). A third slice gave no further gain.

### rvt stack runs out of headroom at ss
- Symptom: at ss, band 7, raising the starving current from 14 to 32 uA per slice only took the stage from 212 to 155 ps (tt 170 to 105 ps).
- Cause: with an rvt stack at 0.665 V the PMOS starver needed more than 0.6 V of gate drive at the top of the range, and the rvt switches add their threshold to every edge.
- Fix: slvt starvers and lvt switches (172 to 117 ps at ss over the same currents).

### PMOS mirror into the NMOS bias diode saturates
- Symptom: the N starving current stopped at 20 uA (tt) and 13.5 uA (ss) while the P current went on to 29 and 18 uA over the control window.
- Cause: vbn reached 0.5 V, leaving the mirror PMOS that fed the NMOS diode less than 0.2 V, so it fell into triode.
- Fix: first a second input branch with a wide, lightly biased mirror; then a replica of two delay cell slices whose N starver gate sits on the stack's output, which sets the N current equal to the P current at a mid-swing output.

### Line sweep too slow at a 1 ps step
- Symptom: 28 s per sweep point at a 1 ps maximum step, about 18 minutes per corner.
- Cause: about 760 BSIM-CMG devices at some 25 us per device and time step.
- Fix: a 5 ps maximum step for the sweep. At the 1.2 GHz lock point it moves D by 0.13 ps against 1 ps, and the bench reruns that point at 1 ps and prints the difference. A 10 ps step stalled.

### Sweep transients stall at ff
- Symptom: at ff, some 5 ps transients stopped with "timestep too small", reported at a static node (the enable inverter output, or vbp, or vdd depending on options). itl4, gmin, trtol, abstol and xmu did not help; 4 ps and 3 ps steps ran.
- Cause: a convergence failure of the device models at -40 C at that step, not a circuit fault (the same point runs at 2 ps and gives the same delay).
- Fix: the bench reruns only the stalled points, at 2 ps and then 1 ps, and prints how many it reran.

### Tran stop too short for the slow end
- Symptom: phase 8 never rose at band 6 and vctrl = 0.22 V (tt).
- Cause: D reaches 4 ns there, over the 4 ns stop time.
- Fix: 8 ns stop time. Each point ends on a breakpoint once phase 8 has risen, so the longer stop costs nothing.

## PFD and charge pump

### Plain stacked mirrors could not match up and down

Before drawing the pump we swept single, double and triple stacks of every flavour as mirrors over the output voltage. A double rvt stack lost 5 % on the sink between 0.20 and 0.45 V and close to 10 % on the source between a source-drain voltage of 0.42 and 0.19 V, with the soft knee made worse at ss. Up and down move in opposite directions over the window, so the mismatch would have reached about 7 %. A cascode does not fit in the 0.215 V left to the source at 0.665 V. We chose a replica branch held at vctrl by an amplifier that trims the source bias, and the measured mismatch is now under 0.6 % at tt and ff and 2.9 % at ss.

### Sink current 30 % low

The first pump gave 27 uA at code 16 instead of about 40 uA. The sink's switch sits at its source and drops about 15 mV, and in moderate inversion that drop on the bottom device's gate drive cost a third of the current, while the vbn diode had no switch. Every diode and replica branch now carries an always-on switch scaled to its share of the current, so all branches see the same drop.

### Matching amplifier pinned

With the sink switch matched, the open-loop branch that sets vbp still had no switch, so it drew too much current and the amplifier ran out of range: the replica sat 25 mV above vctrl. The branch got its own scaled switch and the amplifier now works around a small correction.

### Trim compressed at the top

The ratio of code 31 to code 0 was 2.4 against 2.9 on paper. The legs are single 20 nm devices and lose current as vbn rises with the total. We cut the base from 16 to 13 units and moved the bias resistor to 66k, which gives 19.1, 39.6 and 57.7 uA at codes 0, 16 and 31 at tt.

### A step on vctrl kicked the up current

A 10 mV step on vctrl changed the up current by 9 % for about 3 ns, because the amplifier saw the step at once and moved vbp before the replica could follow. The amplifier now senses vctrl through a 25k and 200 fF low-pass, and the same step moves the current by about 1 %.

### Start-up from zero

Every testbench with kit flip-flops runs with uic, and three traps showed up in the pump.

- The capacitor from vbp to vdd started with its .ic voltage referred to a vdd of zero, so vbp jumped to 0.96 V at the first step and the bias took 4 ns to recover. The decks now give vdd an .ic as well.
- Idle pumps let their switch nodes drift on leakage, so the first pulse after a long idle moved 0.33 fC less than a periodic one, and the pulses took three cycles to become periodic. The offset search runs three cycles before it measures.
- At -40 C and at 25 C a deck with many pumps, started from all-zero nets or from a state that contradicts the inputs, stopped on a singular matrix or a too-small time step within the first 10 ps, and whether it did depended on the first step size. A single pump did not fail. The testbench now settles one pump in each mode first and starts every instance from the state of its own mode. The same holds for a DC operating point of several pumps, which fails in the same way, so the testbench uses no DC analysis.

### Ringing on held nodes

The leakage deck, run with trapezoidal integration at steps of a few ns, gave a current that alternated between +0.7 and -0.7 uA from step to step on a node held by a source. Long-step decks use gear.

### Reset overlap and reset delay

Four stacked inverters in the reset path gave 59 ps, and the overlap of up and dn reached 151 ps. One stacked and one plain inverter bring the delay from both-high to reset to 31 ps at tt and the overlap to 105 ps. The kit flip-flop takes about 64 ps from RESETN to QN, so the overlap cannot go much below 90 ps with these flops. The delay is 23 ps at ff and 45 ps at ss, a spread of almost 2 to 1 that no gate chain can squeeze into 25 to 40 ps. Low-threshold devices in the chain only brought the spread down to 1.75.

### Re-timing flop missed a short arm-low pulse

The first re-timing used DFFLQNx1 with arm on its D pin. It clears only on a falling ref edge, so an arm-low pulse shorter than half a period would have left the PFD armed. The re-timing flop is now DFFASRHQNx1 clocked by an inverted ref, with arm on RESETN, so arm low clears it at once. The fb input drives an equal inverter and load.

### Preset too slow at mid-rail

The rvt transmission gate needed 24 ns at tt to bring vctrl to within 1 mV of an ideal Vmid, because both devices sit near threshold at 0.335 V. slvt devices with 8 fins settle in 11 to 13 ns at tt, 17 to 20 ns at ss and 6 to 8 ns at ff, for 250 fF and 1 pF from either rail. Off, both gates are driven 0.2 V or more beyond their terminals, so the slvt devices add no leakage. With Vmid taken from the replica bias divider (about 17k) the settling takes 32 to 39 ns at 250 fF and more than 40 ns at 1 pF, because the divider itself is slow.

### Leakage at ss

Idle, the pump leaks 66 pA at tt and -45 pA at ff, but 7.7 nA at ss, almost all through the 12-fin PMOS switch at 125 C. That is 0.2 ps of static error at 0.8 GHz and a drift of about 30 mV/us on 250 fF while the pump is gated. A stacked switch would cut it several times at the cost of twice the width and the switching charge; we have not done that.

### Testbench run time

The first bench took 411 s at tt, then 440 s once the inputs went through delay cells, against 5 minutes. The changes were: all pumps start settled, the offset search measures two cycles per offset after a three-cycle warm-up, the arm re-timing flop is cleared at once so most arming cases take two periods, and the sixteen arming cases run through taps alone (the PFD pins see tap edges either way). With the line only on the offset search, the bench runs in 170 to 250 s on the shared machine.

### PWL times rounded

PWL times were written with 6 significant digits. At 13 ns two corners of a source fell on the same time and the run stopped on a too-small step. They are written with 9 digits now.

## Combiner, output buffer and phase sampler

### Combiner with a NAND-NAND structure
- Symptom: the first combiner (NAND2 per product, NAND4 for the OR) set its output 11.3 ps later than it reset it at tt, so the high time was 90 ps in place of 104 ps.
- Cause: the set edge passed a two-high NAND2 pull-down and the reset edge a four-high NAND4 pull-down after the complement inverter. Sizing could not balance two different paths of three and two stages without a large corner spread.
- Fix: the combiner is now one OAI2222 gate on the odd taps and the even-tap complements. The set edge passes the complement and a two-high pull-up, and the reset edge a four-high pull-down. With pull-up fins of 3 and 4 the skew is -0.4, +0.9 and -0.9 ps at tt, ss and ff.

### Products differ by their place in the stack
- Symptom: with a single four-high stack the four products gave set delays of 16.8 and 19.2 ps for products 0 and 1 (2.4 ps apart), so the four high times differed.
- Cause: a product whose transistor sits near the output charges fewer stack nodes than one near ground, and the stored charge of the internal nodes depends on which product switched last.
- Fix: four stacks in parallel, each a rotation of the order, so every product sits once at each height. The four high times are now equal to 0.01 ps at every corner.

### Lock window sampled on a delayed t0
- Symptom: sampling `up` on t0 delayed by the PFD's reset delay plus 10 ps (45 to 50 ps) reads `up` and `dn` high at zero phase error, so the window never closes.
- Cause: the kit flip-flops are slow at 0.7 V. At tt, DFFASRHQNx1 takes 51 ps from CLK to QN and 62 ps from RESETN to QN, so with a 30 ps reset delay both PFD outputs stay high until about 195 ps after the reference edge.
- First fix tried: a replica of the PFD path (a DFFASRHQNx1 with its own reset delay) in front of the sampling flops. It ended 30 ps before the real `dn` pulse, because the PFD's reset net drives two RESETN pins and waits for both outputs. In addition the sampler's t0 tap, loaded by ten clock pins, lags the PFD's t0 tap by 14 ps. Neither offset can be held to a few ps across corners without the final PFD.
- Fix: each PFD output is sampled on the other one's rising edge, delayed by 20 ps at tt (15 ps at ff, 29 ps at ss), then re-timed to t0. The window then follows the PFD's own edges and does not depend on its reset delay or on tap loading. The first errors that assert `dnl` and `upl` are about -10 and +12 ps at tt, -16 and +17 ps at ss and -8 and +9 ps at ff. The edges at tt did not move when the testbench PFD's reset delay went from 49 to 28 ps, nor with the PFD cell of the project (33 ps).
- Note that the sampling flops are clocked by the PFD outputs, so `upl` and `dnl` hold their last value while the PFD is held in reset.

### Sampler testbench artefacts
- The first cycle reported a wrong tap pattern because phases 5 to 7 had not yet risen at the first t0 edge. Phases 4 to 7 now start high.
- The window moved by about 4 ps when t8 drove a sampler data pin and t0 did not. The testbench now gives t0 an equal dummy pin, and phase 8 a second tap like phase 0. The real line must keep the main taps of t0 and t8 equally loaded for the same reason.
- Near a window edge the result depends on the previous cycle by about 1 ps, because the sampling flop is close to metastable there. The re-timing flop gives it a full reference period to settle.

### Sampler testbench run time
- Symptom: one case of five reference cycles took 187 s at tt.
- Cause: the 550 BSIM-CMG devices cost about 10 us each per iteration, and 1 ps steps are needed for the timing.
- Fix: KLU (1.7 times faster) and one transient in which the t8 error changes every cycle. The PFD resets in every cycle, so each case needs only one. The bench takes 117 to 148 s a corner.

### Corner supply replaced by the testbench defaults
- Symptom: the first ss and ff runs of both testbenches were simulated at 0.7 V with unscaled resistors and capacitors.
- Cause: the scripts wrote the default `.param vdd=0.7 ...` line after the included header, and ngspice keeps the last definition.
- Fix: the defaults now come before the header. Every corner figure was measured again after the change.

## Reference monitor, divider and window comparators

### ref_monitor re-tripped after the reference returned

- Symptom: in the first refmon run at tt, monitor a (t0 stopped high) cleared 110 ps after the first returning edge and tripped again 1.1 ns later. The bench counted one false trip.
- Cause: the reset pulse was about 40 ps wide (four stacked inverters) and the 12 fF ramp started from the full supply after the stop. Nclear only brought it down to 0.27 V, which is close to the sense threshold, so it crossed again before the second edge.
- Fix: six stacked delay stages (pulse 81 ps at tt, 60 ps at ff, 114 ps at ss), ramp capacitor cut to 8 fF and bias resistor raised to 600 kOhm to keep the trip time. The first returning pulse now takes the ramp below 30 mV at every corner and the clear takes 58 to 128 ps.

### Comparison operators in ngspice control blocks

- Symptom: refmon_false_trips read 24421, and files named `half` and `above_a[0,n-2]` appeared in the run folder.
- Cause: inside `.control`, `>` and `<` in `let` and `if` lines are taken as output and input redirection.
- Fix: the benches use `gt`, `lt`, `or` and `and` throughout.

### Operating point with kit gates at -40 C

- Symptom: refmon at ff stopped with "Transient op failed". The nodes of the kit NAND2 and NOR2 were NaN. The window bench at ff failed the same way once its comparators had four-instance pairs, with kit or with plain transistor inverters as loads.
- Cause: the kit trap for flip-flops also hits plain gates at -40 C. Without a load on lo and hi the operating point converges.
- Fix: refmon and div4 run from `uic` with `.ic` on the reset and output nodes (the first 2 to 3 ns are reset time). The window bench cannot start from `uic` (see below), so it sets `.options rshunt=1e12`, which gives the operating point at every corner and moves no figure.

### vctrl_window transient stalls at the comparator edges

- Symptom: "Timestep too small" at a lo or hi edge in the slow ramp, at steps of 0.2 to 0.5 ns, and at 80 ps into a `uic` start at ss. The node that ngspice named was always the first internal node of the cell, so it did not identify the cause.
- Cause: the failure needs a gate load on lo or hi, and it went away with steps of 50 ps or less once the run started from an operating point. It is not the hysteresis loop (it stays with the switches held), not the PMOS switch (it stays with the switches replaced by resistors), not gate tunnelling (it stays with igcmod and igbmod off) and not trap ringing (gear and xmu fail as well). A step of 1 ps, as the loop deck uses, ran in the one test made (tt, `uic` start, Vctrl swept in 40 ns).
- Fix: the window bench caps the step at 50 ps (100 s a run). The first design's PMOS switch at the top of the divider was replaced by NMOS switches at its foot, which is a better switch at 0.7 V but was not the cause. Any other bench that ramps Vctrl slowly through this cell must cap its step in the same way.

### vctrl_window offset from vt_sigma

- Symptom: a 10 mV threshold shift on each device in turn moved the trip points by 9 to 10 mV for each input transistor and each mirror load, so about 20 mV sigma a comparator. That is close to the 30 mV between each threshold and the edge of the Vctrl window.
- Cause: in weak inversion the load has the same gm/Id as the pair, and the kit gives every device the same sigma whatever its fin count.
- Fix: the pair and the loads are four one-fin instances each. The sensitivity sum now gives 11.4 mV (hi) and 11.5 mV (lo) sigma at tt. The offset moved the tt trip points 2.5 mV low, so the divider was trimmed to put the centres back at 0.250 and 0.420 V.

## Loop bench

### Kit flip-flops give no operating point at 25 C and -40 C

- Symptom: a deck with one DFFHQNx1_ASAP7_75t_R stopped with "Transient op failed, timestep too small", and every node read NaN during gmin and source stepping. The same deck ran at 26, 27 and 125 C.
- Cause: the operating point of the kit's flip-flop netlist (with its parasitic subcircuits) does not converge under the BSIM-CMG OSDI model at those temperatures. `.nodeset`, `gmin`, `rshunt` and gear integration did not help.
- Fix: every transient that holds kit flip-flops starts with `uic`, with `.ic` on the nodes that matter (Vctrl in the loop), and its measurements begin after the biases have settled.

### Line gain measured on the whole core took minutes

- Symptom: the loop bench's open-loop run of 9 ns on the whole core (1,269 devices at the first cut) had not finished after 7 minutes; 0.5 ns of it took 25 s, 47 ms a time point.
- Cause: the thirteen kit flip-flops of the sampler and PFD carry their parasitic networks, and every time point solves them although only the line matters for D.
- Fix: the φ0 to φ8 delay is measured on refbuf, replica bias and line alone. φ0 and φ8 are starved nodes that see only tap inputs, so what the taps drive in the core does not move that delay. The run takes about a minute.

### The pump's own loop settled for ten cycles after a cold start
- Symptom: in the first closed-loop run at tt, Vctrl fell from 331 to 289 mV before the PFD was armed, the first error read 202 ps in place of 25 ps, and the loop needed 31 cycles to settle.
- Cause: the run starts from uic, because of the kit flip-flops, and the pump's replica and matching amplifier then need more than 10 ns to settle. Until then up and down currents read 16 and 48 µA.
- Fix: the bench takes the operating point of replica bias and pump alone (they hold no flip-flop, so it converges) and starts the closed loop from it with `.ic` on every node of those two blocks. The pump current is also taken from that operating point.

### C_f of 330 fF gave a loop gain of 0.58
- Symptom: the second run at tt locked in 6 cycles but rang (20, -3, -23, -19, -8 ps), and the decay ratio read g = 0.58 against 0.37 predicted from Icp, Kd and C_f.
- Cause: the pump delivers about 16 % more charge per picosecond than its DC current (switch-node charge), and the slope taken between the window points understates the line's gain at the lock point.
- Fix: C_f raised to 750 fF, giving g of 0.16 to 0.42 by the decay ratio over the corners. The trim logic will set the bandwidth; the model bench will fit g from the measured decay, not from Icp.

### The closed loop started with 7 ps of error, not 25
- Symptom: with C_f at 750 fF the first error after arming was 7.4 ps at tt and 3.4 ps at ff, against the 20 ps or more that the bench must start with. ss started at 26 ps.
- Cause: the start voltage was set from the slope between two of three window points, which overstates the line's gain near the lock point where D flattens.
- Fix tried: the start point was run on the line alone and corrected by a secant through the lock point until D - T lay between 20 and 40 ps. That gave 39, 27 and 36 ps at tt, ss and ff, but at ff the operating point of replica bias and pump at the new start voltage (0.320 V) did not converge at -40 C ("timestep too small"), so the bench stopped before the loop. The change was withdrawn; the start error stays open until the bias point is made robust at -40 C.

## Measurement code and behavioural loop

### wrdata repeats times around breakpoints

- Symptom: `read_wrdata` rejected the first behavioural loop output with "time does not increase strictly" at 8.01666667e-09 s, where five rows carried the same time.
- Cause: wrdata prints 8 significant digits by default, and ngspice takes steps far below 1e-16 s next to a source breakpoint. The steps were real, but the printed times were equal.
- Fix: the deck sets `numdgt=15` before `wrdata`. The reader keeps the strict check, because a repeated time would break interpolation, and its message now points at `numdgt`. Every deck that writes waves for `rimec.waves` needs the same line.

### XSPICE flip-flop delays default to 1 ns

- Symptom: the behavioural loop settled, but the error fell by 0.77 only every third reference cycle, so g read as 0.073 against 0.23. vctrl moved once every 2.5 ns, about 170 ps after a t0 edge.
- Cause: `d_dff` has `rise_delay` and `fall_delay` on its outputs besides `clk_delay` and `reset_delay`, and both default to 1 ns. The arm, up and dn flops answered a nanosecond late, so up and dn were paired across cycles.
- Fix: every delay of every digital model in the deck is set explicitly. We then checked the digital nodes with `eprvcd`: the dn pulse is 30.0 ps and the up pulse 30 ps plus the error.

### XSPICE rejects digital delays under 1 ps

- Symptom: warnings "Value 1e-13 below limit 1e-12 for parameter 'rise_delay'" for the 0.1 ps delays that were first written.
- Fix: 1 ps everywhere. The and gate of the reset path takes 27 ps, so the later of up and dn falls 30 ps after it rises (and 27, or 1, flop reset 1, flop output 1).

### PFD dead zone set by the analog time step

- Symptom: the phase error stopped moving at 0.151 ps and stayed there for 36 cycles, with a peak-to-peak of 1e-11 ps.
- Cause: `adc_bridge` only sees its input at analog time points. When t0 and t8 cross mid-rail inside the same step, up and dn get the same width and the pump delivers no net charge.
- Fix: the maximum step was cut from 0.2 ps to 0.1 ps. The frozen error fell to 0.033 ps, measured g moved from 0.2288 to 0.2292, and settling stayed at 13 cycles. The run takes 48 s instead of 25 s.

### Design-review bandwidth figure is the -3 dB point

- Symptom: -ln(1 - g)·fref/2π gives 59.06 MHz for g = 0.31 at 1 GHz, while the review quotes 59.7 MHz. That is off by 0.7 MHz, outside the 0.1 MHz check.
- Cause: the review's 59.7 MHz, and its 65 MHz for g = 0.393 at 0.8 GHz, are the exact -3 dB frequency of the sampled transfer g/(z - (1 - g)), arccos((1 + (1-g)² - 2g²)/(2(1-g)))·fref/2π. The same review's targets (g = 0.325, 0.270, 0.230) and its fref/10 limit at g = 0.466 use the logarithm.
- Fix: `loop_bandwidth_hz` keeps the logarithm, and a test checks it at 59.06 MHz. `loop_bandwidth_3db_hz` gives the -3 dB point, and the review's case is tested on it (59.75 and 64.93 MHz). The model measures bandwidth from its phase transfer, so the -3 dB point is what it will report. The trim targets then read 50.7, 50.5 and 50.2 MHz, the trimmed cap of g = 0.40 at 1.2 GHz reads 0.083·fref, and fref/10 is reached at g = 0.456. Every limit still holds.
