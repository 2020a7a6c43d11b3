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
- Later: the stalls name the replica bias's enable node (`xbias.enb`) at tt as well, where the line sweep stopped at 10 ps and the PFD bench's cases at 5 ps. In a copy of the PFD bench's case deck cut at 3 ns, with that node held at 0 V by a source, the run that had stopped at 2.86 ns at tt ran to its end. With 2 fF on the node it ran to its end as well, but the line sweep still stalled at 10 ps. Gear integration, 1 MOhm to ground and chgtol at 1e-17 C did not help (the last let one fast point run at 10 and 20 ps, but not a slow one at 20 ps). The node sits within a few uV of ground, held by an on NMOS with only its wire load. We have found no change to the cell that removes the stalls, so the benches still rerun a stalled run at a smaller step.

### Tran stop too short for the slow end
- Symptom: phase 8 never rose at band 6 and vctrl = 0.22 V (tt).
- Cause: D reaches 4 ns there, over the 4 ns stop time.
- Fix: 8 ns stop time. Each point ends on a breakpoint once phase 8 has risen, so the longer stop costs nothing.

### Every line point stepped gmin
- Symptom: in CI the line bench took 635, 630 and 1016 s at tt, ss and ff. Each of its 28 line transients began with dynamic gmin stepping, about 550 Newton iterations, and at ff 13 of the 24 sweep points stalled at 5 ps and ran again at 2 ps.
- Cause: from its default start Newton does not converge on the line, as the model bench found. The stalls are those above.
- Fix: one operating point of the line at band 3 and Vmid gives every later point a nodeset, so its operating point takes a few iterations. The decks save only the phases and use KLU. The reference buffer run takes Vmid from its own transient's operating point and runs one cycle at each duty after the settling one. Below 0 C the sweep starts at 4 ps, where 23 of the 24 points ran (the other ran at 2 ps).
- At tt and ss every figure came out as in CI except the buffer skew at ss (0.514 against 0.517 ps). At ff the delays of the points that now run at 4 ps in place of 5 or 2 ps moved by up to 0.3 ps (fout_max by 7 MHz), and the step error at the lock point fell from -0.149 to -0.046 ps. Beside four to eight other simulations on the shared machine, the bench took 492, 492 and 488 s at tt, ss and ff, and the unchanged bench took 654 s at tt while the tt run went on beside it.

### One dummy stage moves the short stage onto stage 1
- Symptom: with one dummy cell ahead of d0, the stage delays at the 1.2 GHz lock point at ss (band 0) read 102.3, 104.3, 103.9 and 104.2 ps on to stage 8, a spread of 2.1 ps against 2.5 ps without the dummy, and the short stage became stage 1, the first output high time. At tt the spread stayed at 0.86 ps. These were short runs of the lock point at a 5 ps step.
- Cause: from the buffer's aligned edges the rail skew settles with a ringing over about three stages, so each stage's delay follows its count of cells from the buffer. One dummy shifts that sequence by a cell. Without it the short stage had been stage 2, a low time.
- Fix found, held: two dummy cells, `dpa` and `dpb`, each output with the two taps of every phase. The line bench gave a spread of 0.10, 0.44 and 0.04 ps at tt, ss and ff. The line grew by 140 devices to 840, and the line bench did about 40 % more work (devices times time steps), of which the supply points below take 4 %.
- Why it waits: the extra devices would cost a CI run about 15 CPU-minutes (the line bench about 7, the loop about 6, the line sweeps of the model's block runs about 2), and the run with the spacing bench took 177 CPU-minutes in CI run 7 (commit 7a9ef20), while two CI runs of the same benches have differed by 16 (204 and 220 in CI runs 4 and 5). The line stays without dummies until the run has that room with margin; the bench prints the spread (2.55 ps at ss today) and no row holds it yet.
- The dummies alone raised D at Vmid by 0.7 to 2.0 %, most in band 0 at ff, since the early stages no longer run short. With the retuned replica bias below it ends within 0.31 % of its earlier value.

### Line slows 1 %/% of supply with Vctrl held
- Symptom: with Vctrl held against ground at the 1.2 GHz lock point, the delay from phase 0 to phase 8 moved 1.03 %/% at tt, 0.97 at ss (band 0, 0.291 V) and 0.88 at ff, from the corner's supply and 10 mV each side. At band 1 and 0.335 V at ss it moved 0.59 %/%, from phase 0 to 4 as to 8, against the 0.29 of the first estimate.
- Cause: the replica holds the starving current nearly fixed (it rises 0.13 to 0.16 %/% of the supply) while the swing follows the supply. For the line to stand still the current must rise 1.2 to 1.3 %/%, since the line's delay moves 0.84 (ss) to 0.97 (tt) of the current's relative change.
- Attempt 1: a resistor divider from vdd to the bias tail with its tap on vbp, at the tap's own level so that it adds no current at the operating point, sized for the whole 1.2 %/%, with Rdeg lowered to restore the gain. The divider loads the P diode and takes 26 to 32 % of the control gain, most at ss, where the diode's current over its gm is largest. After the best retune of Rdeg and the divider in DC runs of the bias, Kd at the lock point still moved -13 % at ss and +9 % at ff, against the 5 % that the loop and the model were tuned to.
- Attempt 2: the input device at 32 and at 128 fins, to change how the gain moves over corners. It did not narrow the spread and moved the current at Vmid by 2 to 3 %.
- Attempt 3, measured with the two dummy cells above and held with them: the divider at about 0.5 %/% of current (Rsupv 29.5k, Rsupg 56k), the most that keeps Kd within 5 %, and Rdeg from 5k to 4.15k. The line moved 0.66, 0.66 and 0.52 %/% at tt, ss and ff. With the dummies, D at Vmid stayed within 0.31 % of its earlier value in every band, and Kd at the lock point moves +1.1, -2.4 and +3.3 %. At 0.22 V the line runs 2.1 % faster at tt and 3.2 % at ss (0.2 % at ff), and the band overlap at ss fell from 49.6 to 46.8 %.
- Open: 0.1 %/% needs a supply part that does not load vbp, such as a current set by the supply through a diode of its own and mirrored into the bias, or a delay cell whose delay follows less of the swing. Attempt 3 lowers Rdeg to cancel the dummies' slower stages, so it lands with them; the bias stays as it was, the line bench prints the sensitivity (1.03, 0.97 and 0.88 %/% at tt, ss and ff) and no row holds it yet.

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

### Matching amplifier offset at the top of the window

At ss the pump's mismatch reached 1.4 % at 0.42 V and 2.9 % at 0.45 V, with up below dn. With kit flip-flops up and dn overlap for 145 ps at ss, so 1.4 % alone left about 2 ps of static phase error against the 1.5 ps that the budget gives pump mismatch. The replica sat 8 mV below vctrl at 0.25 V and 20 mV below at 0.42 V, and near its knee the up source then gave the pump less current than the replica's. Doubling the amplifier's pairs, loads and tails moved the error by 3 mV, and halving the open-loop diode that sets vbp as well moved it by 1 mV more, so it was the amplifier's systematic offset and not its gain: each mirror load was a single device whose output sat about 0.1 V from its diode. With every mirror device stacked in two, the replica stays within 4 to 9 mV of vctrl at ss, and the worst mismatch over 0.25 to 0.42 V is 0.57 % at ss (at 0.25 V), 0.16 % at tt and 0.11 % or less at ff. Icp at codes 0, 16 and 31 did not move (19.07, 39.65 and 57.73 uA at tt).

### Leakage figure in the PFD testbench

The leakage came from a 3 us transient inside the PFD and pump testbench, so the planted calibration fault reran that whole testbench at three corners for one figure. It is now a deck of its own that takes the operating point of one idle pump held at Vmid, in about a second. The figures agree with the settled transient at tt and ss (66.6 against 66.5 pA, 7716 against 7716 pA). At ff the transient had not settled in 3 us (-45 pA against -10.6 pA from the operating point). A gated pump (en low) found no operating point at -40 C in two minutes, so the deck leaves it out; its figure was never judged. A 1 TOhm shunt on every node gave that point, but it moved the idle figure at tt by 8 pA, so the deck does without it.

### Testbench run time with the arming cases through delay cells

With the sixteen arming cases through delay cells, the real pump on up and dn, the sampler's window devices beside it and the arm through kit inverters, the bench took 551 s at tt, 380 s of it in the cases at a 2 ps step, against 391 s before. The offset search now runs at a 2 ps maximum step and the cases at 4 ps. Against 1 and 2 ps this moved the offset by 0.005 ps, the overlap by 0.1 ps and the largest net first pulse at D = T from 0.044 to 0.041 ps, with no sign changed. A 6 ps step stalled at tt. At ff the cases stop on a too-small step at the replica bias's enable node, 5 ps into the run at 4 ps and 13.6 ns into it at 3 ps, with or without a settled start for the bias, a 1 TOhm shunt or gear integration, so the bench reruns them at 2 ps there and prints the step it used. Run two at a time, the bench took 334 s at tt, 333 s at ss and 490 s at ff.

In CI the bench took 377, 378 and 567 s, and we found no way to make it faster that leaves its figures and cases as they are. The cases already run at the largest step the stalls allow: 5 ps stopped at 2.86 ns at tt, and at ff 4 ps stops within the first 0.5 ns even with a first step of 0.1 ps, so ff runs them at 2 ps. Against 2 ps, a 3 ps step for the offset search moved the offset by -0.08 ps at tt and +0.12 ps at ff, and 4 ps moved it by +0.09 ps at tt, while the margin at ss (0.43 ps) leaves 0.1 ps, so the search stays at 2 ps. It cannot lose cycles either. At tt the charge at zero offset still went from 0.068 to 0.049 to 0.005 fC over the three cycles up to the measured one, and at ss the second cycle at +6 ps moved 0.03 fC from the first. The bench is unchanged.

## Combiner, output buffer and phase sampler

### Combiner with a NAND-NAND structure
- Symptom: the first combiner (NAND2 per product, NAND4 for the OR) set its output 11.3 ps later than it reset it at tt, so the high time was 90 ps in place of 104 ps.
- Cause: the set edge passed a two-high NAND2 pull-down and the reset edge a four-high NAND4 pull-down after the complement inverter. Sizing could not balance two different paths of three and two stages without a large corner spread.
- Fix: the combiner is now one OAI2222 gate on the odd taps and the even-tap complements. The set edge passes the complement and a two-high pull-up, and the reset edge a four-high pull-down. With pull-up fins of 3 and 4 the skew is -0.4, +0.9 and -0.9 ps at tt, ss and ff.

### Products differ by their place in the stack
- Symptom: with a single four-high stack the four products gave set delays of 16.8 and 19.2 ps for products 0 and 1 (2.4 ps apart), so the four high times differed.
- Cause: a product whose transistor sits near the output charges fewer stack nodes than one near ground, and the stored charge of the internal nodes depends on which product switched last.
- Fix: four stacks in parallel, each a rotation of the order, so every product sits once at each height. The four high times are now equal to 0.01 ps at every corner.

### Pump in calibration gives no operating point at -40 C
- Symptom: the combiner bench, with its `win` output on the pump's calibration gate, stopped at ff with "Timestep too small" at the initial time point, every node NaN. `rshunt` of 1 Tohm did not help. tt and ss ran.
- Cause: with cal high the pump's `run` is low, and with up and dn low as well each NAND on up and dn holds its stack node between two off devices. At -40 C nothing sets that node. Driving up and dn high, which ties the nodes, gave the operating point.
- Fix: the bench holds the pump as it runs in lock (en high, cal low), the state that the skew rows judge. `win` still drives the gate. Any bench that takes a DC operating point of the pump with cal high and the PFD idle needs `uic` or a path for those nodes.

### Combiner testbench run time
- Symptom: in CI the combiner bench took 60 to 63 s a corner, two settling cycles and the measured one at a 0.5 ps step, most of it in the pump that loads `win`.
- Fix: one settling cycle and a 1 ps step. In the CI run's own waveforms the figures after one settling cycle equalled those after two to the printed digit at tt, ss and ff. Against the CI figures the skews moved by 0.009 ps at most, the delays by 0.03 ps and the high times by 0.013 ps, and a corner took 26 to 29 s beside seven other simulations.

### Combiner skew with doubled wire loads
- Symptom: with every wire load doubled (`wire_cap` of 0.3 fF) the skew read 2.65 ps at ss against 0.92 ps at the nominal load, past the 2 ps limit. At tt it went from -0.40 to +0.08 ps and at ff from -0.92 to -0.88 ps.
- Cause: at ss the doubled loads slowed the set edge by 7.7 ps (1.3 ps in the complement, 6.4 ps in the pull-up) and the reset edge by 5.9 ps. The pull-up of 3 and 4 fins charges out and the stack nodes above the opened pair, each with its wire load. From tt to ss the pull-up's added delay grew 1.4 times and the stack's 1.2 times. In the sizings we ran, a skew that spread over the corners also moved with the wire loads, since both follow the ratio of the set path to the reset path.
- Attempts that did not hold, from about 35 sizings run in a copy of the bench with a fixed load in place of the pump (its figures equalled the bench's to the printed digit):
  - Two fins in every stack device. The reset got 7 ps faster but the set 6 ps slower from the added gate and drain load, and the skew read +12.7 ps at tt and +26.4 ps at ss with doubled loads.
  - A pull-up head (gate on the odd tap) of 2 fins with a tail of 5 to 7. The skew read 3.9 to 6.9 ps at ss and 8.6 to 12.7 ps with doubled loads.
  - A stronger pull-up alone (a head of 4 or 5 fins or a tail of 6, with 4 or 5 N fins in the complement). The skew moved less with the loads but sat 2.5 to 7.1 ps negative, and the buffer skew went to -1.1 to -2.3 ps, because the faster rise of out shortens the buffer's rising delay. A weaker complement of 2 or 3 fins brought the skew back to within about 2 ps but left the buffer skew there, and with 2 fins behind a head and tail of 4 the skew read 3.9 ps at ss with doubled loads.
  - The buffer's first stage at 4 N and 5 P fins in place of 5 and 4 to bring the buffer skew back. It overshot to +1.0 to +4.2 ps.
  - A complement of 3 N and 11 P fins against an odd-tap load of 14 fins. The even taps rose 0.5 to 0.7 ps later than the odd ones, because the inverter's Miller charge loads a tap more than its fin count says. A 2-fin dummy gate on each odd tap balanced the taps, but its load slowed t1's edge and with it the reset, which gave back the 0.2 to 0.3 ps of skew that the larger complement had bought.
- Fix found but not landed: a pull-up head and tail of 6 fins each, stacks tapered from 1 fin at out through 1 and 2 to 4 at ground, and a complement of 3 N and 10 P fins. The fifth fin on the tap side at ground trims the odd-tap load and moved the skew by 0.05 ps at most. The skew now reads -0.18, +0.74 and -0.63 ps at tt, ss and ff, and -0.83, +0.54 and -1.26 ps with doubled loads, and the buffer skew stays within -0.17 to +0.33 ps. The cost is tap load. An even tap carries 13 fins and an odd one 17, against 8 and 9 before, so an even tap rises 1.2 to 1.9 ps later than it did, and the odd taps fall 1.0 to 1.25 ps later than the even ones (within 0.05 ps before). The combiner times only the rising tap edges, which stay within 0.12 ps of each other between even and odd taps.
- The slower complement also narrowed `win`, whose high time is the pump trim's unit window, by 2.0 to 3.5 ps. Output P devices of 3 fins in place of 2 in the four window products bring it back to within 0.7 to 1.1 ps of its former width at tt, ss and ff with both loads (95.6, 92.7 and 97.7 ps at the nominal load, against 96.6, 93.7 and 98.7). With 4 fins it came within 0.7 ps at tt and ss, but the bench found no operating point at ff ("Timestep too small" at the initial time point), and a 2-fin N device in the first inverter overshot by 1.2 to 2.0 ps at tt and ss and found no operating point at ff either.
- Why it waits: with that sizing t0 lags the core's stand-in load on t8 (one tap input) by 2.3, 2.9 and 1.8 ps at tt, ss and ff, against 0.8, 1.1 and 0.6 ps today, which adds to the loop's static phase error. The stand-in must become a copy of the complement's input first, and the loop must run again with both. The cell stays as it was, and the doubled-load case is open in `signoff/pending`.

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
- Later: the bench now runs the PFD cell, armed through a kit buffer, with the pump, combiner, ref_monitor and dummy taps of the core around it, and one more cycle for the arming. That is 832 transistors in place of 490 (counted by `rimec.netlist`), and 298, 328 and 319 s at tt, ss and ff on the shared machine.
- Later: in CI the bench took 356 to 380 s a corner at a 1 ps step. It now runs at a 2 ps step, and a run that stalls runs again at 1 ps. At tt every case read the same flags and tap pattern as the 1 ps run, and every edge of s0, the pattern, upl and dnl moved by 0.11 ps at most. ss and ff read the same as well, with edges moved by 0.07 and 0.17 ps. At 3 ps the tt edges moved by up to 0.23 ps, a tenth of the room between the 5 ps case and the fine window's edge at tt and ff (about 7.4 ps in the model bench), and the ff run stalled at 2.3 ns, so the bench stays at 2 ps. The pump's C_f is now the core's 500 fF; the bench still had 750 fF. A corner takes 205 to 231 s on the shared machine.

### Corner supply replaced by the testbench defaults
- Symptom: the first ss and ff runs of both testbenches were simulated at 0.7 V with unscaled resistors and capacitors.
- Cause: the scripts wrote the default `.param vdd=0.7 ...` line after the included header, and ngspice keeps the last definition.
- Fix: the defaults now come before the header. Every corner figure was measured again after the change.
- Later: the sampler and combiner scripts write no defaults at all. They take the supply from the corner's header and stop when `SIGNOFF_VDD` or another sign-off variable is missing, so they cannot run on a default supply.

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
- Later: the bench ramps the core's loop capacitor (750 fF) through 200 kOhm instead of holding Vctrl, so the comparators' kickback stays on it, with the same 50 ps cap. It ran at tt, ss and ff in 160, 167 and 115 s. The trips moved by less than 0.01 mV against the held Vctrl, and Vctrl steps by less than 0.01 mV across each flag edge.
- Later: in CI the bench took 170 to 197 s a corner. Vctrl now moves at 0.1 mV/ns only across the rows' ranges of the two thresholds and half a hysteresis beyond them (0.21 to 0.29 V and 0.38 to 0.46 V) and through Vmid, and at 2 mV/ns between them, with the source leading Vctrl by its slope times RC so that Vctrl has no lag at the corners. With chgtol at 1e-17 C the step can be capped at 100 ps (200 ps stalled at tt). Every threshold and trip moved by 2 uV at most at tt, ss and ff, and the peak current by 1.2 %. The kickback grew by the ratio of the capacitors, since C_f is now the core's 500 fF in place of 750 fF. A 0.2 mV/ns ramp moved the thresholds by 0.02 mV but each trip by 0.4 mV and the hysteresis by 0.8 mV, so the ramp stays at 0.1 mV/ns. A ramp that started at 0.21 V had no operating point at ff, so it starts at 0.15 V as before. A corner takes 43 to 49 s on the shared machine.

### vctrl_window offset from vt_sigma

- Symptom: a 10 mV threshold shift on each device in turn moved the trip points by 9 to 10 mV for each input transistor and each mirror load, so about 20 mV sigma a comparator. That is close to the 30 mV between each threshold and the edge of the Vctrl window.
- Cause: in weak inversion the load has the same gm/Id as the pair, and the kit gives every device the same sigma whatever its fin count.
- Fix: the pair and the loads are four one-fin instances each. The sensitivity sum now gives 11.4 mV (hi) and 11.5 mV (lo) sigma at tt. The offset moved the tt trip points 2.5 mV low, so the divider was trimmed to put the centres back at 0.250 and 0.420 V.

### Divider periods scattered at longer steps
- Symptom: in CI the div4 bench took 298 to 333 s a corner at a 1 ps step over 58 ns. At a 5 ps cap the output periods scattered by up to 0.75 ps from cycle to cycle, so `div4_ok` read 0 (worst 225 ppm against the 125 ppm, 0.0005 of an input period, that the bench allows), and a 2 ps cap stalled at 44.5 ns at tt at the reset inverter. A 5 ps cap with chgtol at 1e-17 C still read 165 ppm.
- Cause: with the default chgtol of 10 fC the step control does not see the charge on the divider's femtofarad nodes, so an edge is resolved only as finely as the cap allows, and its crossing moves with where the steps fall.
- Fix: chgtol 1e-18 C with a 2 ps cap and KLU, and eight output periods, the row's count, in place of nine, so the run is 48.2 ns. Against the 1 ps runs the worst period error reads 6 to 7 ppm in place of 3 to 6 ppm (0.04 ps at most) and the duty moved by 0.05 ps at most. A 3 ps cap read 27 ppm at ff and ran no faster there, and 1e-17 C with a 2 ps cap moved the duty at ff by 0.13 ps. A corner takes 164 to 218 s on the shared machine; the slow divider needs its eight periods of 5 ns, so the run cannot be much shorter.

### Reference monitor bench stalled at longer steps
- Symptom: in CI the refmon bench took 225 to 244 s a corner at a 1 ps step over 46 ns. With KLU and shorter stops, a 10 ps cap stalled at tt ("timestep too small" at the reference node) and a 5 ps cap stalled at ff (at the kit NAND2 of monitor a).
- Cause: with the default chgtol of 10 fC the step control does not see the charge on the gates' femtofarad nodes, so only the cap sets the step at an edge.
- Fix: chgtol 1e-17 C with a 5 ps cap and KLU. The stops last 12.5 ns in place of 20, still longer than the 10 ns that the trip row allows, with 7 ns of running reference before them and 6 ns after, more than the slowest trip (5.6 ns at ss), so the run is 28.5 ns in place of 46. Against the 1 ps runs the trip moved by 2.7 ps at most and the clear by 0.6 ps, no false trip appeared, and a corner takes 24 to 31 s on the shared machine.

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
- Fix: the lock point and Kd now come from the line at Vctrl 10 mV either side of the chord's lock point, and the start point from one more line run, corrected by a secant until D - T lies between 22 and 40 ps. The bias point at -40 C is taken with the lock point's nodes as a nodeset, and where Newton still stalls it is retried without the direct iteration (`noopiter`) and then with gmin at 1e-10. At ff the plain operating point failed at 0.3270 V and passed with either retry, and at code 0 the sink case failed every retry until the last converged point was given as a nodeset, so which level fails is a matter of luck and the retries stay. The first lock point comes from a quadratic through three band points at 0.30, 0.36 and 0.42 V, and Kd and the lock point from `rimec.line.lock_point`.

### First correction eight times too large
- Symptom: the first PFD pulse after arming moved Vctrl by about eight times Icp·e0/C_f, and the error went from +7.4 to -8 ps in one cycle.
- Cause: the loop deck gave vdd no `.ic`. Under `uic` the capacitor from vbp to vdd then started with vdd at zero, so vbp began at 0.96 V in place of 0.27 V and the up current was far too strong for the first four pulses (the trap already met in the PFD testbench).
- Fix: the deck gives vdd its `.ic`. The first correction at tt is now about 0.76 of Icp·e0/C_f, because the first pulse starts from the switch nodes' idle state, and the later ones about 1.2.

### The loop slowed down as it settled
- Symptom: with vdd started right, the error at ss fell by 0.88 a cycle at first and by 0.93 near the end, and was still moving 0.1 ps a cycle after 40 cycles, so the last ten cycles spread 1.3 ps. The tt run drifted the same way.
- Cause: the pump's matching amplifier senses vctrl through 25 kOhm into 200 fF. That capacitor takes a share of each correction from C_f over the next few cycles, so the loop has a second, slow pole with a quarter of C_f behind it.
- Fix: the sense filter keeps its 5 ns with 250 kOhm and 20 fF. The tail now settles within 0.05 ps over the last ten cycles at tt and ss.

### C_f of 750 fF left the trim no room at tt
- Symptom: with the start state fixed, the measured g at tt (0.156) agreed with Icp·Kd/C_f (0.161), and reaching the trim's target of 0.23 at 1.2 GHz needed 57 uA, the top of the trim.
- Cause: 750 fF had been chosen from the decay of the runs with the wrong start state, which were about twice too fast.
- Fix: C_f is 500 fF. The loop bench now picks the trim code whose Icp·Kd/C_f is closest to 0.23 from the pump's operating points at the lock point, as the trim would, and runs the loop at that code (code 14 at tt, 31 at ss where the top code gives about 0.2).

### The loop is faster than Icp·Kd/C_f after its first cycle
- Symptom: in a hand run at tt and code 15 the error decayed by about 0.70 a cycle from the second cycle on, a g of 0.30, against 0.23 from the pump's DC current, Kd fitted over 20 mV and C_f. A least-squares fit over all cycles read 0.23 only because the weak first pulse weighs most. The CI run of commit 4ddb863 gave 0.28, 0.25 and 0.32 after the first cycle against 0.23, 0.19 and 0.28 predicted at tt, ss and ff.
- Cause: the pump delivers about a quarter more charge per picosecond of error in its 100 to 150 ps pulses than its DC current, from the charge that its switch and stack nodes carry (the same effect that a 330 fF C_f showed in the first loop).
- Fix: none in the circuit yet. The loop bench prints the fit after the first cycle (`loop_gain_after_first`) beside the DC prediction, and the lock test's factor of 2 holds either way. The bench's trim code, chosen from the DC prediction, therefore gives about 63 MHz at tt and 1.2 GHz (g of 0.28), not 50. The model, built from the same DC currents, gives 59.8 MHz at most at tt, so the model bench's bandwidth rows read low by about this much.

### A 3 ps step moved the static error by 0.18 ps
- Symptom: the tt loop deck at a 3 ps maximum step with KLU settled at -1.33 ps; the same deck at 1 ps settled at -1.15 ps. The early cycles agreed within 0.08 ps, but the static error moved by more than the 0.1 ps that a larger step may cost.
- Cause: the static error is the balance of two overlapping pump pulses about 105 ps long, and the step's error on the flip-flops' edges enters that balance directly.
- Fix: the loop runs at 2 ps (see the run-time section of the README for the comparison against 1 ps).

### Closed loop stalls at ff with KLU
- Symptom: at ff the closed loop with KLU and a 3 ps step stopped at 0.78 ns with "timestep too small". The same deck ran without KLU at 3 ps, and with KLU at 2 ps.
- Cause: a convergence failure of the device models at -40 C at that step, as in the line sweep.
- Fix: a run that stalls is rerun at the next step of 3, 2 and 1 ps, and the bench prints the step it used.

### A maximum step above 2 ps stalled at the arm buffer
- Symptom: the tt loop deck with a 5 or 10 ps maximum step and a 2 ps step argument stopped within 0.3 ns with "timestep too small" at `arm_in`, the kit buffer's input.
- Cause: under `uic` the first time steps follow the step argument, and steps that long meet every node of the deck away from its operating point at once.
- Fix: the transient's step argument is 0.2 ps and only the maximum step is raised. Against a 1 ps run of the same deck over its first 16 cycles, 2.5 ps moved the cycle errors by at most 0.073 ps, 3 ps by 0.094 ps, 4 ps by 0.24 ps and 5 ps by 0.26 ps. The loop runs at 2.5 ps. A 1 ps run of the whole deck settled at -1.35 ps, and the bench at 2.5 ps at -1.348 ps.

### The model read the line 5 % slower than the running loop
- Symptom: started from the transistor run's Vctrl at tt, the loop's model began with 86 ps of error where the transistors had 29 ps, and settled 15 mV higher (0.384 against 0.369 V).
- Cause: the model bench times one edge through a line at rest, and that first edge is slower than the edges of a running line. In the loop bench's own line run at 1.2 GHz the first edge took 915 ps and the later ones at the same Vctrl 869 ps.
- Fix: not made in the model bench, whose line sweep would take about twice as long with a running line. The loop bench starts its model from the transistor run's first error, found on the model's own curve, and compares the settling from there. The offset is an open finding.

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

## Control logic and real-number model

### Band search read a slow line as fast at 1.2 GHz
- Symptom: at tt and 1.2 GHz the search ended at band 4, the loop never locked, and the line left 0.5T to 1.7T.
- Cause: the first trial band sits at 1.71T there. The search took the sign of D - T from smp[8] alone, which is high again once t8 has wrapped past 1.5T at 50 % duty, so band 4 read as too fast and every later step kept its bit.
- Fix: the search reads the whole pattern. A line shorter than T shows a single run of high taps ending at t8; a longer one leaves t8 low or shows a second run lower down. The rule holds up to 2T.

### Wrong-pattern count carried over from the trim
- Symptom: right after the first trim the loop restarted from the bias step, although it was pulling in normally.
- Cause: the pattern is wrong by design while the trim holds D at 8T/7, and the detector counted it. The clear was a registered pulse on entry to acquisition, so the full count was still seen in the first cycle there.
- Fix: the detector's counters are held clear outside acquisition and tracking, and a clear inside them makes the sequencer ignore the counters for that cycle.

### Trim missed its target at high loop gain
- Symptom: with g at the middle code swept from 0.2 to 0.6 in the model at 0.9 GHz, the trimmed g missed its target by up to 7 % above 0.45 and by up to 10 % at the low end.
- Cause: at code 16 a gain of 0.6 reaches 8T/7 in about 13 windows, so the count's rounding alone is worth ±4 %, and the lowest trim codes step the current by 6.5 %. The low end came from the sweep's own gain stimulus, which scaled the delay about Vmid and bent Kd more than the line does.
- Fix: the count is taken at code 0, which about doubles it, and the curvature correction was fitted on the model with the hand-written tt parameters (148, 1.16). A second trim pass at the new code was tried first; it met the 5 % but took lock to 474 cycles. The gain stimulus now scales the stage frequency, so Kd keeps its D squared shape. The sweep then landed within -4.2 and +3.2 % on those parameters.

### Re-acquisition failed on a comparator the trim had set
- Symptom: with band 1 forced at 0.78 GHz the trim ended on the low comparator as it should, and the re-acquisition then set `cal_fail` at once.
- Cause: Vctrl was still below the low threshold when the pump came back on, and an overridden band cannot step.
- Fix: after the trim the loop goes straight to tracking, where a comparator must hold for 16 cycles before it acts.

### Line delay frozen at launch gave a second-order loop
- Symptom: after the trim the first model's phase error fell by a ratio of 0.63 a cycle at first and 0.44 five cycles later, where 1 - g was about 0.74.
- Cause: each edge took the whole line delay from the bias at the moment it entered. A correction from the PFD lands just after the next edge has entered, so it reached the error a cycle late and the decay was no longer a single pole.
- Fix: the line passes each edge stage by stage at the bias each stage sees, as the starved stages do. The same case at 1 GHz now falls by 0.66 to 0.72 a cycle with g from 0.29 to 0.26.

### Reference monitor model never tripped
- Symptom: in the first reference-stop runs `locked` never fell.
- Cause: each t0 edge scheduled a toggle of a check flag one trip time later, computed at scheduling time. Edges less than a trip time apart scheduled the same value, so only the first toggle made an event.
- Fix: each edge schedules its own time, and the monitor trips when the time that comes due is that of the last edge.

### Icarus traps met in the model and benches
- `$fgets` into a string variable stops at the string's current length, so every line was read as a few characters. Lines are read into a 512-byte vector.
- `"\r"` and `"\t"` in string comparisons are not escapes in Icarus; the model compares byte values.
- A `case` on a string variable fails at run time with an operand width mismatch; the bench uses `if` chains.
- `inside` is not supported.
- A reset net declared as `logic rst_n = 0` gives no negative edge, so the asynchronous resets never act before the divider holds `clk_logic` still. Every bench starts `rst_n` unknown and drives it low after 1 ps.

### Trim ran out of headroom at low loop gain
- Symptom: with C_f at the core's 500 fF the gain sweep at 0.9 GHz held g at the middle code of 0.20 to 0.22 by scaling Kd to 0.44 of the line's, and those three points ended with `trim_timeout` and the middle code, 26 to 33 % under the target.
- Cause: the search took the slowest band whose D at Vmid is at most T, so the loop locked below Vmid, about 0.31 V. A line of low gain needs a long Vctrl excursion to reach 8T/7, and it ran into the low comparator at 0.25 V before the crossing.
- Fix: the search takes the next band, the fastest whose D at Vmid is T or more, so the loop locks at or above Vmid and the trim has the lower half of the window. The curvature correction was fitted again on the tt block runs (150). The sweep now lands within -4.2 and +2.8 % with those parameters.

### Band search read a line shorter than half a period as slow
- Symptom: with a reference 3 % slower than band 7 reaches at the low threshold (0.287 GHz at tt), the search ended in band 0 and the pump drove Vctrl to 0.67 V before band 0's high comparator restarted the loop.
- Cause: bands 0 to 5 give less than T/2 at Vmid there, so every tap was still low at the t0 edge. The search read only a run of high taps ending at t8 as a short line.
- Fix: a pattern with every tap low also reads as short, since no line of T or more leaves it. The search now ends in band 7 and the low comparator restarts the loop.

### A comparator held in tracking sent the loop round the same band
- Symptom: with the high threshold moved into the Vctrl ripple after a lock at 1.0 GHz, the loop went from tracking back to the bias step, searched, trimmed and tracked in band 2 again, for 2000 cycles without lock and without `cal_fail`.
- Cause: the search reads the band at Vmid, which the comparator does not change, so it found the band that had just failed.
- Fix: a comparator that ends a lock tells the next search to move one band toward its side if it lands on the same band, as a false lock already did. The loop then locks in band 1, 42 mV below the threshold.

### First pulse after a re-arm a period wide in the model
- Symptom: with the block figures of a later tt run the cases `registers` and `window_flicker` stepped to a band one faster than the search had found. The first pulse after the PFD was armed again lasted 0.94 ns at 1.0 GHz, where D - T was 19 ps, and lifted Vctrl by 88 mV, over the high threshold, for one cycle. The comparator catcher saw it.
- Cause: in the PFD model a t0 edge sets `up` through a delayed assignment, one input offset later (0.04 ps with these figures). The sequencer drops the arm on an edge of `clk_logic`, which the divider model makes at the same instant as a t0 edge, so the arm's clear came first and the delayed set landed after it. `up` then stayed high through the bias step and the search, and the pump met it when it was enabled. On silicon the arm holds both flip-flops in reset, so no edge can set them while it is low.
- Fix: in the logic, a comparator must now be caught in two cycles running during acquisition before it steps the band, which a one-cycle transient never is. In the PFD model, an output that rises while the arm is low falls again at once, which removes the wide pulse.

### Trim missed its target at 1.0 GHz once the pulse charge entered the model
- Symptom: with the pump's pulse gain (1.18) and calibration-window gain (1.05) of the tt block runs in the model, the trimmed g came out 9 to 15 % above its target over most of the gain sweep with the curvature of 150. After a refit to 134 the sweep held -3.1 to +3.1 % and the lock cases at 0.8 and 1.2 GHz +0.7 %, but band 2 at 1.0 GHz read -3.7 % (target 64) and -6.9 % (written target 70, code 4 where 5.4 was needed).
- Cause: the refit covers the ratio of the two charges. What remains comes from the model's line, which is linear in 1/D between the five block points of a band. The lock at 1.0 GHz sits at 0.339 V in band 2, 4 mV above the point at 0.335 V, and 1/D rises 7 % faster below that point, where the trim's excursion runs, than above it, where the loop locks. The count then over-reads g by about 5 %. The higher loop gain also moves the trim to codes 3 to 5, where one code step is 5 to 6 %. On the five-point line no curvature passes both the written target (134.9 or more) and the 0.8 GHz case (under 134.75).
- Fix: the model's line joins its points by a monotone cubic in 1/D (Fritsch and Carlson), whose slope has no step at a point. With it and the arm fix of the PFD model below, the Icarus part passed all 243 checks by hand on the tt block figures of that run and on `tests/cases/model_params_tt.txt`. A quadratic fit of 1/D over Vctrl, 13 points a band, had passed them too.

## Model bench

### Line points spent a third of their time in the operating point
- Symptom: one line point of 1.2 ns took 11 s at tt, 3.4 s of it in an operating point that needed dynamic gmin stepping (592 Newton iterations).
- Cause: from its default start Newton does not converge on the line with its band switches and starved stages, so every point stepped gmin again.
- Fix: one operating point of refbuf, replica bias and line at band 3 and 0.335 V gives the sweep a `.nodeset` for every node. Each point's operating point then takes about 10 iterations, whatever its band and Vctrl.

### Replica-bias step disturbed by an edge in the line
- Symptom: vbn moved by 0.7 mV before the 10 mV Vctrl step and did not return to its start after the step back, so the time constant could not be read.
- Cause: the deck kept the line bench's reference, which sends an edge through the line at 50 ps, and the edge couples into vbn and vbp while they settle.
- Fix: the reference is held low in the step run. The slower of vbn and vbp then settles with a time constant of 115 ps at tt and 96 ps at ff.

### Window comparators stalled at a 50 ps step on a faster ramp
- Symptom: the comparator run of the model bench, ramped at 1 mV/ns to keep it short, stopped with "Timestep too small" at `xwindow.ref_hi` on the falling ramp at tt, at the 50 ps step that the window bench uses at 0.1 mV/ns.
- Fix: a 20 ps step, with 10 ps as a fallback. Each threshold is the mean of its rising and falling trip, so the comparator's delay cancels; at 1 mV/ns the thresholds agreed with the window bench to 0.1 mV at tt and ff (0.2497 and 0.4197 V, 0.2628 and 0.4414 V). The bench now ramps at 2 mV/ns, which moves them by 0.2 mV at most at tt, ss and ff and halves the run to about 18 s.

### Pump and replica bias have no operating point at -40 C
- Symptom: at ff every `op` of the replica bias and one pump held at Vmid ended in "DC solution failed", with all nodes NaN. The same deck ran at tt in 6 s.
- Cause: the trap that the loop bench met with kit flip-flops also hits the pump and bias at -40 C (the PFD bench found the same for a uic start from zero).
- Fix: the pump currents come from 16 ns transients started with `uic` from the settled bias and pump states of the PFD bench's own settling runs, one transient for each trim code and mode, each averaged over its last 2 ns and checked against the 2 ns before. The preset and sampler runs start from the same states.

### Window edges on the sampler bench's deck took too long
- Symptom: one decision of the window-edge search (the arming cycle and one case of each sign) took 144 s at tt on the sampler bench's deck, which also holds the combiner, the output buffer, the monitor and a kit buffer; three decisions a corner would have taken a third of the bench's 15 minutes.
- Fix: the search runs on the PFD cell, the pump and the phase sampler alone, with t0 and t8 through taps and the core's stand-in loads, and the taps t1 to t7 held at their levels at a t0 edge in lock (only the pattern flops read them). t0 and t8 start high and fall once before the first case, which arms the PFD without a cycle of its own. A decision takes 68 to 74 s at tt, and the search bisects both edges at once from 4 to 22 ps to within 2.5 ps in three decisions.

### Line step of 4 ps
- A point at band 3 and Vmid at tt gave 1217.171 ps at a 1 ps maximum step, 1217.240 ps at 4 ps and 1217.285 ps at 5 ps. The sweep ran at 4 ps (0.07 ps from the 1 ps run, inside the 0.1 ps allowed) and reruns a stalled point at 2 ps and then 1 ps. It now runs at 5 ps (0.11 ps) from 0 C up and at 4 ps below.

### Line sweep the larger part of every block-run set
- Symptom: in CI run 5 the line sweep took 473 of the model bench's 735 s at tt, and the same sweep ran six times in a CI run (the model bench at three corners, the logic bench, and the two faults that rerun them).
- Cause: every band ran at all five control voltages, and a point costs about its own delay in 5 ps steps at some 8 ms a Newton iteration; the slow bands at 0.22 V (up to 4.4 ns) cost the most.
- Tried: a 10 ps maximum step stalls ("timestep too small") on four of five points at tt; chgtol 1e-17 lets it run but takes more steps than 5 ps does.
- Fix: bands 0, 3 and 7 run at all five voltages and the rest at Vmid; the others come from the shape of those three (`doc/logic.md`, section Model). 20 edges instead of 40.

### A stop condition reads like a failed run
- Symptom: every line point, which ends its transient with `stop when` once φ8 has risen, printed "doAnalyses: Too many iterations without convergence" after "condition met: stop".
- Cause: ngspice reports the interrupted analysis that way.
- Fix: the runner accepts a doAnalyses line only directly after the stop message and never with "timestep too small", and every point must show exactly one φ0 edge and one φ8 edge after it, or the bench stops.

### Trim timed out at ss and 1.0 GHz
- Symptom: in the model bench at ss the band search ended in band 0 at 1.0 GHz, the trim set `trim_timeout` and kept code 16, and the bandwidth after lock read 67.9 MHz (0.068 of fref); the other four references locked with the trim in range.
- Cause: at ss band 1 gives 1.012 ns at Vmid, 1.2 % above T, yet the search ended in band 0, whose 1.238 ns at 0.22 V reaches 8T/7 (1.143 ns) only below the low comparator's 0.235 V, so the trim never sees its crossing. This is the band-coverage case of the plan's band rule.
- Fix: not made yet. bw_ratio holds at ss (0.068), and the bandwidth rows are judged at tt.

### Trim at its lowest codes at ff
- Symptom: in the model bench at ff the trim ended at codes 0 to 5 at every reference, and the bandwidth after the trim read 59.6 to 74.9 MHz (0.078 of fref at most), where its targets aim at 50 MHz. With the trim held at code 31 it read 257 to 294 MHz.
- Cause: at ff the pump gives 24 uA at code 0 against C_f of 400 fF (500 fF scaled by 0.8), so Icp Kd/C_f is already 0.30 to 0.36 at the bottom code.
- Fix: not made yet. bw_ratio holds at ff; the plan's cap of g at 0.40 holds (0.36).

### The calibration-failure case locked on the high comparator's threshold
- Symptom: in the CI run of commit 4ddb863 the logic bench's case `cal_fail_rail` (a 2.2 GHz reference, beyond band 0) failed all five checks: `cal_fail` never came, `locked` went high and Vctrl stayed at 0.4197 V. The same case passed with the hand-written parameters and in an earlier run of the block figures.
- Cause: with this run's block figures, band 0 reaches D = T at 2.2 GHz with Vctrl at 0.4197 V, and the high comparator's threshold is 0.4197 V as well. The model's comparator sets only above its threshold, so the loop locked on the window's edge, where the plan wants `cal_fail`. Moving the threshold by 40 uV (0.41966 V) made the case pass again.
- Fix: with those figures the ripple of Vctrl crossed the threshold by 12 uV once a reference cycle, between two edges of `clk_logic`, and the synchronizer sampled it at its low point every time. Each comparator now sets a catcher flop that holds until the next clock edge, a comparator caught in any cycle blocks the lock, and one toward the rail of an edge band is a failed try. That was not enough: the window block of a later run put the threshold at 0.41986 V, 0.12 mV above the lock point, where no comparator ever sets. The trim's count now guards the top of each band as well: a count that asks for more current than code 31 gives (1.28 times at 2.2 GHz) steps the band one faster, and in band 0 it is a failed try, so the case ends in `cal_fail` after three restarts. The cases `beyond_fast` and `beyond_slow` add references that no band reaches inside the window, and `window_flicker` moves the threshold into the ripple after a lock at 1.0 GHz.

### Line points stall above a 5 ps step
- Symptom: at tt single line points stopped with "Timestep too small" (trouble at `ref` or `xrefbuf.a`) 0.15 to 0.8 ns into the run: band 0 at 0.22, 0.28 and 0.45 V at 6, 8 or 10 ps, band 7 at 0.28 V at 10 ps, and band 7 at 0.22 V from 12 ps on. The points that ran at 10 ps agreed with the 4 ps sweep within 0.2 ps. Gear, 1 fF on `ref`, `rshunt`, no nodeset and a step argument equal to the maximum step all stalled at the same times.
- Cause: not found. A run spends almost all its time loading the devices, about 7 ms a Newton iteration at three iterations a step, so the sweep costs the sum of its 40 delays, about 64 ns of line, at the maximum step.
- Fix: the sweep runs at 5 ps, the line bench's step, which moved no delay by more than 0.03 % against the 4 ps sweep; a stalled point reruns at 2 ps. Leaving out the 0.28 V level would save a quarter of the sweep and moved no D = T point by more than 0.7 mV at tt, but 3.8 mV at ff, and the model's bandwidths by 11 % at tt, since Kd then comes from a chord over 0.22 to 0.335 V. All five levels stay.

### Sampler runs stalled at their start at a 4 ps step
- Symptom: with the calibration-sink fault planted, each of the three runs of the window-edge search stopped with "Timestep too small" 4.6 ps after its `uic` start (trouble at `phi0`) and reran at 2 ps, so the search took 168 s against 103 s on the clean copy.
- Cause: the first steps after a `uic` start were too long; the PFD and pump bench met the same at ff.
- Fix: the sampler, calibration-window and reference-monitor runs give the transient a step argument of 0.1 ps, which sets its first time step. The faulted copy then ran all three decisions at 4 ps.

### The model's pump moved only its DC charge
- Symptom: the transistor loop settles with g about 0.28 at tt, where Icp·Kd/C_f and the model gave 0.23 (see the loop bench's entry on its gain after the first cycle).
- Cause: the model's pump and calibration sink integrated their DC currents. In the PFD and pump run of the model bench, at code 16 and 1.2 GHz, the net charge per cycle was -0.933, -0.304, +0.293 and +0.924 fC at -20, -6, +6 and +20 ps, 1.25 times the DC current near zero error and 1.17 times between 6 and 20 ps. At a 1 ps step the same run gave 1.22 and 1.18, and the straight-line fit over all four errors moved from 1.178 to 1.182. The calibration sink's windows of 105 and 155 ps at code 0 carried 1.066 and 1.035 times its DC current times the width.
- Fix: the bench writes the straight-line fit over the four errors (1.18) as `pump_pulse_gain` and the mean of the two windows (1.05) as `cal_window_gain`. The model's pump scales its current by the first while only one of its switches is on, and its calibration sink by the second. With the logic of commit 9a9b67b the trim then lands one or two codes lower and the bandwidth reads 53.3 to 70.5 MHz at tt, over the 60 MHz limit; with the trim's curvature at 134 in place of 150 it reads 46.6 to 59.4 MHz.

### Cold runs stalled at their first step
- Symptom: in CI run 3 the model bench took 1198 s at ff against 700 s at tt. At -40 C 20 of the 40 line points stalled at 5 ps and ran again at 2 ps, all three sampler runs stalled at 4 ps, the reference monitor at 5 ps and the PFD offset run at 4 ps, each before running again one rung down.
- Cause: the device models' convergence at -40 C, as in the line bench and the loop.
- Fix: below 0 C each of those runs starts one rung down (line 4 ps, sampler and monitor 2 ps, PFD 2 ps), so no run is made twice. The loop bench also tries the idle pump's operating point once, not three times, before it starts from the pump with both switches on.

### The model's combiner run lost its deck
- Symptom: the model and logic benches stopped in their block runs with "the combiner bench's deck no longer has its one tran line at a 0.5 ps step".
- Cause: the extraction finds the combiner bench's tran line by its step, written into the pattern, and the bench had moved from 0.5 to 1 ps.
- Fix: the pattern takes the bench's own `STEP` (`combiner_deck`), and a unit test builds the bench's deck and finds the line.

## Spacing bench

### Phase spacing misses its row at ss
- Symptom: 35.6 ps peak to peak (seed 101) against the row's 20 ps, at 3.2 GHz, ss, 20 seeds at 10 mV per device, with a pooled stage sigma of 4.4 % of D/8 against the 2 % that the plan's budget assumed. Ten of the 20 seeds met the row. With the two dummy stages and the supply divider of the line bench's section (not landed) it read 32.3 ps and 4.5 %.
- Cause: the delay cells and the main taps take about equal parts. With the draws of the 540 devices of d0 to d9 alone, seeds 101 and 108 gave 18.9 and 19.4 ps; with the 36 devices of the main taps alone, 16.6 and 11.8 ps; with everything else (bias, refbuf, the dummy stages then in the line, second and complement taps, loads), 2.9 and 5.7 ps. These splits were made on that line. A tap's first inverter reads a slow starved edge, so its threshold error turns straight into time, and each tap device is a single draw where the delay cell splits its starvers into four slices. Mismatch in the bias moves D by up to 15 % of T but hardly the spacing, and the loop would trim that part out.
- Fix: not made yet. Both parts must come down to meet the row. Slicing the taps' inverters as the starvers are would cut the tap part, and the delay cell's own spread must fall by about half.

### Operating point of a mismatched line
- Symptom: seed 102 stopped with "Transient op failed, timestep too small" after gmin and source stepping, every node NaN, and seed 101 needed source stepping, which made its run slow.
- Cause: from its default start Newton does not find the cross-coupled line's state once every device has its own threshold.
- Fix: the nominal line's operating point at rest gave every seed a nodeset, and every seed then converged by dynamic gmin stepping alone. Since the seeds start from the nominal running line (below), the nodeset now serves the nominal runs.

### First edges of a line at rest
- Symptom: on the nominal line without dummy stages (ss, band 3, 0.363 V, 1 ps step) D was 1321.8 ps on the first edge, 1252.5 on the second and 1251.9 on the third. The spacing error of the second edge differed from the third's by up to 1.5 ps peak to peak. On seed 101, whose D is about 15 % above T, the third edge still differed from the fourth by 0.4 to 0.7 ps.
- Cause: the first edge runs through a line at rest and is 5.5 % slower than on a running line, and the next edges leave d0 while it is still in the last stages. vbn and vbp held within 1 mV from the first edge to the third, so the difference lies in the stages, and we have not traced it further.
- Fix: each seed starts from the node voltages of the nominal running line, a quarter period before the source's fourth rise, and the bench measures its second edge. Its third edge gave the same figure within 0.11 ps on seed 101 and 0.01 ps on seed 102. The line bench takes its delays from the first edge of a line at rest, so its D at ss is about 5.5 % above the running line's, enough to move the band that the search picks at 3.2 GHz from 2 to 3.

### Hand measures in the included deck
- Symptom: the bench stopped on its nominal runs with "Error: measure t0_at when(WHEN) : out of interval".
- Cause: the plain deck carried `.meas` lines for the fourth edge of a run by hand, and ngspice evaluates them after every transient of a deck that includes it, also the bench's shorter ones.
- Fix: the plain deck keeps its `.tran` for a run by hand and no measures. The bench's control blocks end with `quit`, so that transient never runs inside the bench.

### Run time
- Symptom: 467 s for the 20 seeds on the line of 766 devices, measuring the third edge from rest, and 575 s once the two dummy stages brought it to 906 devices, against the 8 minutes allowed beside seven other benches.
- Cause: each seed ran more than three reference periods from rest at a 7 ps step, and the hold point's search ran three periods twice more.
- Fix: the warm start above, which ends each seed about two periods earlier, a stop as soon as t8 has risen on the measured edge, and a search that ends at the state time and hands its state to the seeds. The bench then took 431 s at ss on 906 devices, on a machine with five to six other simulations running, and 294 s on the line as it is (766 devices) beside four others.

## Reports outside CI

### Plain decks refused a doubled wire load
- Symptom: `signoff sim ... window --at wire_cap=3e-16` stopped with "the deck of bench window never uses {wire_cap}", and so did the other plain decks.
- Cause: signoff reads the deck's own text for the parameter, and the decks left every wire load to their cells.
- Fix: each plain deck loads its own block-to-block nets (comparator outputs, monitor inputs and outputs, divider clocks, Vmid) with `{wire_cap}`, as every local net of the IP is loaded. The window bench at ff still gave the same thresholds at the nominal load.
- The same check refuses `res_scale` and `cap_scale` on those decks, whose own text has no passive that should scale, so the passives crossings of those benches are not run. That stays a `tool:` row in `signoff/pending`.

### Benches that stop at the crossings or with doubled loads
- Symptom: at ss models and -40 C the window, pump-leak and PFD benches end with "Transient op failed" or a failed settling run. The line bench stops because an edge at 0.22 V in band 5 does not reach phase 8 within 8 ns, and at ff models with passives at 1.2 it stops the same way in band 7. With the wire loads doubled, the window bench at ff stops with "timestep too small" at 3.18 us on its falling ramp, and the loop at ff stalled at 2.5 ps and needed its 1 ps rerun (51 minutes in all).
- Cause: the first group is the same operating-point trap that the kit's devices show at -40 C at ff, which the benches work around only at their own corners. The line's starved stages nearly stop at 0.22 V when cold, and the line bench's stop time assumes they do not. The last two are step stalls of the kind recorded for the window and loop benches above.
- Fix: none yet. Each case is a row of the last section of `signoff/pending`, and `doc/crossings.md` and `doc/wire_loads.md` give the logs.

### Run time past the budget in one CI run
- Symptom: CI run 8 (commit 8e6db1e) took 224 CPU-minutes against 200, where CI run 7 of the same benches had taken 177. Every bench ran 9 to 44 % slower.
- Cause: not known in full. For the first 20 of its 39 minutes one loop run of the wire-load report ran beside it, a ninth simulation on 8 cores, which cannot account for all of it. CI runs 4 and 5 of the same benches had already differed by 8 %.
- Fix: none yet. The budget stays open in `signoff/pending`, and the report runs are not made while CI runs.

## Folded cells

### A conditional form inside the delay cell
- Symptom: the fold bench's first run stopped with "device already exists, bail out" on the delay cell's wire loads, when the cell file held its sliced and folded devices as the two branches of `.if (sliced == 1)` / `.else` / `.endif`, chosen by a global `.param`.
- Cause: the sign-off netlist moves a subcircuit's dot lines ahead of its elements, so both branches land in the netlist outside the block. A form in which the whole `.subckt` sits inside the branches is refused as a cell defined twice, and a second subcircuit of another name in the file is left out of the netlist. A plain ngspice run of the same file chose either branch correctly (a four-stage line at tt, edges equal to 1 fs).
- Fix: `cells/delay_cell.sp` holds the folded `delay_cell`, which every sign-off netlist carries, and after it `delay_cell_sliced`, which the decks that draw mismatch read from the file itself (`rimec.fold.sliced_subcircuit`). The fold bench runs the same deck with each and the spacing bench flattens the sliced one. On a line deck at tt (12 ns, 2 ps step, beside other simulations) the folded line ran in 43 to 62 s against 108 to 125 s, with the same edges to 1 fs.

## Window comparators' offset

### Offset of the first cut
- Symptom: the offset deck (`benches/window_offset.sp`) run on a copy of the first cut's comparators, its groups of four one-fin devices merged into four-fin devices (rising thresholds within 0.01 mV of the window bench's), gave 10.2 mV sigma on the low threshold and 9.9 mV on the high one at tt, 10.3 and 9.9 mV at ss, and 10.1 mV on the low one at ff (the high one stopped there, below), against the plan's 4 mV.
- Cause: each side of the pair and each half of the mirror was four one-fin devices, and in weak inversion the mirror refers its threshold error to the input almost one to one. The pair and the load each gave about 7 mV.
- Fix: 24 fins a side in the pair, and a mirror of 8 fins a half degenerated by 300 kOhm (about 60 mV), which cut the load's share about threefold. The gain device is a double copy of one load half with its own resistor, so it meets a two-fin current source at balance. The deck gave 3.48 and 3.40 mV at tt, 3.89 and 3.78 mV at ss, and 3.52 and 3.38 mV at ff.

### Pair in triode behind a degenerated load
- Symptom: a trial with 20 fins a side, rvt loads and about 110 mV across 600 kOhm gave a low comparator whose gain stage moved its threshold by 37 mV for 10 mV on one device.
- Cause: the drop lifted the mirror's diode to 0.36 V, which left the PMOS pair 27 mV of drain to source at 0.25 V, and the first stage's gain fell to about 1.
- Fix: lvt loads and half the drop, as above.

### The sliced form dropped by the netlist
- Symptom: with the pair and load written twice inside the cell, as 40 one-fin instances under `.if (sliced == 1)` and as merged devices under `.else`, the window bench found no operating point at tt.
- Cause: the netlist that `signoff sim` writes kept the `.if`, `.else` and `.endif` lines at the top of the subcircuit and both forms' devices below them, so both pairs and both loads were in the circuit.
- Fix: the cell file holds the merged `vctrl_window`, which every deck runs, and after it `vctrl_window_sliced`, one-fin slices that each draw their own offset, which a sign-off netlist does not carry (the delay cell's note above). The offset deck moves each merged device by vt_sigma over the root of its slice count, one sigma of the slices' mean, and the fold bench holds the two forms' operating points together. A sliced copy made by hand gave the same thresholds, hysteresis and current to six digits at tt, but ran the window bench in 82 s against 12 s.

### DC sweeps for the offset
- Symptom: DC sweeps of vctrl through both thresholds found no operating point at tt with the bench's 1 TOhm shunt, and without it none at ff (-40 C), and at ss a sweep stopped short.
- Cause: the hysteresis makes each threshold a fold of the DC solution, and the kit's devices converge poorly there.
- Fix: the offset deck runs short transients through each threshold at the window bench's 0.1 mV/ns with the bench's own options. On the first cut at ff, five of the 13 runs still stopped with "timestep too small" before the high threshold, so its high figure there is not measured.

### One device moved by a whole sigma
- Symptom: moving one of four weak-inversion input slices by +10 mV moved the threshold by 2.8 mV, where the same slices moved together by 2.5 mV each gave 2.5 mV per 10 mV of their mean.
- Cause: a whole sigma on one slice is not small next to n·kT/q, so its share comes out about 10 % high.
- Fix: each device group moves by vt_sigma over the root of its slice count, one sigma of its mean.

## Run time of the block benches

### Larger steps that stalled or moved figures
- Symptom: in single-bench runs outside CI made to cut run time (on top of commit ef63f33, runs `new_refmon_ff`, `new_sampler_ff`, `exp3_sampler_ff`, `new_pfdcp_tt`, `new_pfdcp_ss`, `new_pfdcp_ff`, `exp6_pfdcp_tt`, `new_combiner_ff` and hand runs of their decks), several larger steps failed. The monitor deck at 10 ps stopped on a too-small step at ff, 11.0 ns into the run, at the reference input `clk`. The sampler run at 4 ps stopped at ff on `phi0`, at its start with a 0.1 ps first step and 1.12 ns in with a 0.01 ps one, and 3 ps stopped as well; at tt 6 ps stopped 0.34 ns in. With a 0.1 ps first step the PFD bench's 4 ps runs still stopped at ff at the replica bias's enable node (offset search 1.15 ns in, cases 0.47 ns in), and its cases at 6 ps stopped at tt 6 ps in. Other steps ran but moved figures: a 4 ps offset search moved the PFD offset by +0.086 ps at tt and -0.081 ps at ss, where the margin to the row is 0.43 ps, and a 2 ps combiner run moved the buffer skew at ff by 0.099 ps against a margin of 0.55 ps.
- Cause: the device models' convergence, mostly when cold, as in the entries on cold runs above; not traced further.
- Fix: the monitor, PFD and combiner benches keep their steps. The sampler runs at 4 ps and falls back to 2 ps where that stalls, which is ff. The divider deck runs at 4 ps and stops its 1.2 GHz reference after the last checked cycle.

### Bench time-outs on a slower day
- Symptom: CI run 16 (commit 72513df) stopped the output-path bench at ff after its 40 minutes, and CI run 17 (commit c8af2df, nothing else running) stopped it there again and the random-jitter bench at ff after its 10 minutes, so `duty_min`, `duty_max` and `rj_rms` had no value at ff and the sign-off failed.
- Cause: the machine ran every bench 2.5 to 3 times slower than on the day of CI run 13: the loop at tt, the same deck with the same figures, took 1523 s against 532 s, and the random-jitter bench at ff took 531 s in CI run 16 against 206 s. The output path at ff took 19 minutes in CI run 13.
- Fix: the two benches' time-outs are 30 and 90 minutes. The run's length against CI's 120 minutes stays open as `run_time`.

## Control logic after the third review

### Trim off its target once counted at the mid code
- Symptom: with the count moved from code 0 to the mid code, the logic bench's gain sweep on the hand-written tt parameters missed at four points, g 0.35, 0.54, 0.57 and 0.58 at the mid code trimmed to -5.0, -6.4, -7.4 and -5.8 % of the target against 5 % allowed, and the sweep's mean moved from -0.3 to -1.8 %.
- Cause: two parts. The curvature register's reset value (134) had been fitted with the count at code 0, and at the mid code each window moves the line twice as far, so a count of 14 to 43 windows replaces one of 28 to 86 and each count is worth 2.3 to 7 %. The high-gain end, where the code also steps by 6 %, gets both.
- Fix: the curvature was fitted again on the same parameters with the count at the mid code, 137 in place of 134, which gave -3.2 to +4.8 % over the sweep and a mean of +0.3 % (135 and 136 left three and two misses). The model's calibration-window block run now takes the mid code too (`CAL_WINDOW_CODE`).

### Status read a cycle behind cal_fail
- Symptom: the new cases `cal_fail_opposite` and `status_restarts` read status 0x60 and 0xa0, without `cal_fail`, in the register read that followed `cal_fail`.
- Cause: the sticky bit is a flop set from `cal_fail`, so for one logic cycle after `cal_fail` rises it still reads 0, and the bench's read fell in that cycle.
- Fix: each sticky bit of the status reads as the flop or the condition itself.

### A logic case that waited for ever under the band-search fault
- Symptom: with `tests/faults/band_search_direction.patch` applied, the logic bench did not finish: case `window_count` was still running after ten minutes.
- Cause: the case waited for the window counter's `done` with no bound, and with the search going the wrong way the loop never reached the trim.
- Fix: every new wait is bounded by reference cycles (700 for the trim, 400 for the search and for `locked` to drop), so a case that never gets there fails its checks and ends.

### Bandwidth over its limit at tt after the move to the mid code
- Symptom: the model bench at tt with the curvature at 137 (`signoff sim ... model --corner tt`, out folder `model_tt` of commit 1e3c85c) read bw_max 64.2 MHz against 60, at 1.2 GHz, and the trimmed g lay 5 to 10 % over the band's target at every reference.
- Cause: the calibration windows carry less charge over their DC figure at the mid code than at code 0, 0.98 against 1.05 in that run's block runs at tt. The trim then counts about 7 % more windows and asks for 7 % more current. The hand-written tt parameters still held 1.05, so the curvature fitted on them (137, the entry above) carried the error.
- Fix: the hand-written tt parameters take 0.98, and the curvature was fitted again on them, 127, which gave -4.0 to +4.0 % over the gain sweep and a mean of -0.2 % (128 and 129 gave means of +0.4 and +0.8 %, 130 one miss).

### Lock at the window's top once the clamp keeps its band
- Symptom: in the logic bench's `signoff sim` run at commit 9edc5b1 (tt block runs) case `cal_fail_rail` failed all five checks: at 2.2 GHz the loop locked in band 0 with Vctrl at 0.4184 V, 1.3 mV under the high comparator, and the trim clamped at code 31, where the case wants `cal_fail`. On the hand-written tt parameters the same case passed, because the first corrections at the mid code carried Vctrl over the comparator in each of the four tries.
- Cause: the first cut took a count past code 31 in band 0 as a failed try, and that was the only guard near the window's top besides the comparators. A clamp now keeps its band and end code (N2), which the plan needs where band 0 serves 1.2 GHz at ss, and the comparators guard only as far as the ripple of Vctrl reaches.
- Fix: none in the logic. A guard of a fixed voltage needs a second pair of thresholds inside the window in `vctrl_window`. The case stays in as a miss.

### Trim at the low end of the gain sweep
- Symptom: in the same run the gain sweep's lowest point, g 0.20 at the mid code, trimmed to 5.9 % under the target (code 29), against 5 % allowed; the sweep ran from -5.9 to +3.9 % with a mean of -0.2 %.
- Cause: at the mid code one count and one code step near code 29 are each worth over 2 %, and the sweep's error tilts by about 6 % from its low end to its high end, which one curvature value cannot follow.
- Fix: none yet. A curvature that follows the count, or a finer count, would be needed. The point stays in as a miss.

### Trim clamps at ss and ff
- Symptom: the model bench at commit 9edc5b1 printed `trim_failures` 1 at ss (1.2 GHz, band 1, code 31, g 0.166 against 0.230, 36.5 MHz) and 3 at ff (0.8, 0.9 and 1.0 GHz, code 0, 72.6 to 76.8 MHz); tt had none.
- Cause: the first cut's trim reaches 0.48 to 1.48 times the mid code's current, and the line's Kd at the lock points spreads much wider over the corners (M2).
- Fix: none in the logic, which now flags each clamp. The trim range is part of the bias and pump redesign.

### Gain sweep's low end traced to the trim's current line
- Symptom: the gain sweep's miss above, g 0.20 at the mid code trimmed 5.9 % low at code 29 on the tt block figures (parameter file of `logic_tt2`, commit 6120a0b), with -5.9 to +3.9 % and a mean of -0.2 % over the sweep. On the hand-written tt parameters the same sweep read -4.0 to +4.0 %.
- Cause: we printed the count and the trim's units at every point of the sweep on both parameter files, and ran the sweep again in steps of 0.004 from a scratch copy of the bench. At g 0.20 three parts add up. The straight line 15 + code asks for 0.9 of a code too little near code 31 (about -2 %), because the pump's current grows about 6 % slower a code above the mid code. The count of 44 reads the gain 3.6 % high (about -3.5 %), since on the block figures the count falls short of the trim's formula as the excursion in Vctrl grows: the mean over each count's span of gain is within 0.3 % at counts of 20 to 30, 1 % short at 34 to 37 and 2.5 % at 44. The hand-written line keeps within 0.5 % at every count. The units were rounded to a whole number before the code was formed, which cost another 0.4 of a code (about -0.9 %). The latency of two windows holds: at counts of 20 to 30 the mean count agrees with the formula within 0.1 window on both files, and at 17 it is 0.2 short.
- Fix: the trim stretches the units past the mid code's 31 by 17/16, which follows the pump's current within a quarter of a code from code 16 to 31 on both files. The units keep four fraction bits, truncated, and the code is rounded once. A first cut that also rounded the sixteenths moved the 1.2 GHz trim at tt from code 12 to 13 in the model bench (out folder `model_tt` of commit e0b0f8c, bw_max 58.97 MHz against 60). The curvature stays at 127.
- What is left: the sweep reads -3.8 to +3.9 % (mean 0.0 %) on the block figures and -2.7 to +4.0 % (mean +0.1 %) on the hand-written ones. The high end is the count's step at 17 windows (4.8 % of gain) against the code's step at code 1 (6 %), and the sweep in steps of 0.004 reaches +4.6 % at g 0.568 (count 18, code 2) on both files, 0.4 % inside the limit. Only a finer count closes that. A correction that follows the count could take the block line's drift, but the hand-written line does not show it, so we left it out.

## Replica bias with a supply floor

The figures below come from a running-line deck outside the project: refbuf driven through 1 kOhm by a clean reference with 25 ps edges, two delay cells with their tap loads ahead of the line of `core/vcdl.sp`, the replica bias, Vctrl held by a source and the band held, three static supplies (corner supply and ±10 mV, the reference's swing with them), a 3 ps maximum step, edges from the fourth reference cycle on (runs `base`, `c1`, `c2` and `c3` of that deck, by corner; against a 2 ps step over ten cycles the first cut's t7 agreed within 0.1 ps). Sensitivity is the movement of t7 against the reference, in % of T per % of supply, at the Vctrl where D = T in the fastest band whose D at Vmid is T or more.

### The first cut's line at its running lock point
- Symptom: at ss and 1.2 GHz the first cut locks in band 1 at 0.3436 V, where t7 moved 6.10 ps for 20 mV (0.243 %/%) against the 0.15 that `jitter_pp` needs. At 0.262 V in band 0 (the lock point of the first-edge bench) it moved 15.4 ps (0.614 %/%).
- Cause: the replica holds the starving current while the swing follows the supply (M1). The sensitivity falls as Vctrl rises, so the figure depends on where the band plan puts the lock point.
- Fix: the supply floor below.

### A floor of 14 % left the typical corner high
- Symptom: a floor of (vdd - Vgs)/180 kOhm through a one-fin slvt diode, mirrored 1:2 into the P diode, with Rdeg at 6.2 kOhm, gave +0.068 %/% at ss (band 1, 0.3423 V) but +0.343 at tt (band 2, 0.3670 V) and +0.331 at tt 1.0 GHz (band 3, 0.3700 V).
- Cause: without the floor the line at tt is about 0.25 %/% more sensitive than at ss, and a floor of about 14 % of the current cannot reach both.
- Fix: a larger floor, next entry.

### A one-diode floor of 25 % left ff past the row
- Symptom: Rsup 90 kOhm and Rdeg 7.5 kOhm (floor about 25 % of the current at the lock points) gave -0.083 %/% at ss (band 1, 0.3434 V), +0.135 at tt (band 2, 0.3657 V) and +0.198 at ff (band 4, 0.3929 V) at 1.2 GHz, and -0.190 at ss 1.0 GHz (band 2, 0.3825 V).
- Cause: the corners still differ by 0.28 %/%, and a one-fin slvt diode's floor rises about 1.45 %/% at every corner, so any share that brings ff under 0.15 takes ss past -0.15.
- Fix: two stacked one-fin diodes, (vdd - 2 Vgs)/56 kOhm, whose floor rises 2.08 %/% at ss, 2.29 at tt and 2.38 at ff, so the cold corners get more of it, at a share of about a fifth. Rdeg 6.9 kOhm keeps the current at Vmid. At 1.2 GHz this gave -0.116 at ss, +0.064 at tt and +0.099 at ff, and at 0.8 and 1.0 GHz -0.220 to +0.078 (runs `c3ss`, `c3ss2`, `c3tt`, `c3ff`, `c3ff2`).

### The NMOS bias settles past a quarter period at ss
- Symptom: a 5 mV step of Vctrl at the 1.2 GHz lock point at ss (band 1, 0.3477 V), with the line at rest as its load, settled vbp to 10 % in 205.5 ps and vbn in 272.5 ps (63 % in 151.5 ps, about 1.05 GHz), against a quarter period of 208 ps at 1.2 GHz. The first cut's bias gave 203.5 and 270.5 ps in the same run (`settle_ss_base`), so the floor did not cause it.
- Cause: vbn follows vbp through the replica stack, whose one-fin N diodes carry the whole NMOS bias into the gates of every N starver. Not traced further.
- Fix: none yet. A larger current in the replica stack or wider N diodes would move the pole; neither was tried.

## Line bench on the running line

### Line figures taken from a line at rest
- Symptom: the line bench took every figure from the first edge after the operating point. On the running line, in runs of the bench's sweep at five Vctrl levels a band (commit c9389c9), D at Vmid in band 0 reads 564 ps at tt and 673 ps at ss, where the first edge gave 618 and 758 ps. The bench's 1.2 GHz lock points moved accordingly (the closing figures below).
- Cause: the first edge meets stages whose nodes sit at rest, and it runs 9 to 12 % slow.
- Fix: every figure now comes from edges of the running line, clocked through refbuf, after the line has run at least two reference periods and each level has held 0.3 ns. Each band is one transient with Vctrl as a staircase, and each hop (buffer, dummies, stages, tap) is measured on its last rising pair inside the level.

### A short reference loses edges in the slow bands
- Symptom: in band 7 at tt and 0.262 V (D about 3.1 ns), a 1.0 ns reference left phase 1 with no rise inside a level. At 1.9 ns (0.62 of D) the line read 3.060 ns and still moved 2.6 ps over one period, against 3.095 ns at 2.6 ns (0.84 of D). In band 0 at Vmid, where the period exceeds D, 0.6 and 0.833 ns gave 563.49 and 563.68 ps.
- Cause: with half a period near one stage delay the starved ramps do not finish before the next edge, so edges are lost or the stages run fast.
- Fix: each band runs at 7/8 of its slow end's delay, as the trim's excursion to 8T/7 runs, with the period predicted from the bands before it. A band whose slow end lands outside 0.78 to 1.0 of its period runs again at its own delay.

### Running-line transients stall at a 5 ps step
- Symptom: "timestep too small" on the replica bias's enable node (`xbias.enb`) at 3.18 and 3.96 ns of running-line runs at tt at a 5 ps maximum step, and at 0.215 ns at 10 ps. With `rshunt=1e12` the 5 ps run stalled at 4.71 ns instead.
- Cause: the node is the one that stalled the first-edge sweep (see above); the longer runs meet it more often.
- Fix: the runs start at a 4 ps maximum step, which ran every run so far. The edges' own error control sets the steps (about 255 a nanosecond at 4 ps and 272 at 5 ps), so the smaller step costs little.

### The first level after the lead-in not quite settled at ss
- Symptom: at the 1.2 GHz lock point at ss the level two periods after the operating point read D 0.33 to 0.35 ps longer than the same level repeated at the end of the run, and a stage spread of 0.91 to 1.00 ps against 0.37 to 0.45 ps.
- Fix: the 1.2 GHz lock run repeats its first level at its end and takes the lock point, the stage delays and the supply points' reference from the repeat; the difference is printed as `settle_change_ps`.

### The running line costs more than twice the first edges
- Symptom: the line bench took 34,235, 35,969 and 41,614 time steps of a 906-device deck at tt, ss and ff, where the first-edge bench took 17,045, 17,891 and 18,308 of 766 devices: 2.4 to 2.7 times the work. Beside eight to ten other simulations it took 903, 936 and 1,127 s (the first-edge bench 230 to 283 s on the same machine an hour earlier, with fewer beside it). A first cut with five levels a band passed the 20-minute time-out at tt and ss. At ff seven runs stalled at 4 ps on the bias's enable node and ran again at 2 ps.
- Cause: a level on the running line lasts the settling time and 1.2 reference periods, and the period must stay near the line's slow end, so every point costs about a line delay and a half where a first edge cost one. The two dummies add 140 devices.
- Fix so far: three Vctrl levels a band (the window's ends and Vmid; five, for the tuning plot, by hand), Kd and the supply points of each lock point in one run, the lock's guess linear in 1/D so that no lock run is made twice, the 1 ps rerun of the lock point dropped, and a 4 ps step at which no run has stalled. The bench's time-out is 30 minutes. Not won back yet: a reference period set per level and all bands in one transient would save the lead-in of every band (about a fifth of the sweep).

### Supply sensitivity and band reach on the running line
- Symptom: t7 moves 0.612, 0.261 and 0.854 % of T per % of supply against the reference at the 1.2 GHz lock points at tt, ss and ff (row at 0.15), and band 0 at ss reaches 1.17 % short of the next band's delay at Vmid over the comparators' design window less three sigma of 4 mV.
- Cause: the replica bias holds the starving current while the swing follows the supply (finding M1), and band 0's step to band 1 at ss is 1.36, the widest of the plan's equal-capacitance steps.
- Fix: none in this change. The rows wait for the new replica bias and band plan.

### Spacing bench stops once the dummies are in the line
- Symptom: with `dpa` and `dpb` ahead of d0, the spacing bench at ss stopped on its first seed: "seed101: tap 5 does not rise after tap 4 at 2.8837 ns" (the seed's run ended at 3.03 ns).
- Cause: not traced. The run's stop (`t8` high after launch plus 0.75 T) and its warm start a quarter period before the fourth source edge were set for the line without the dummies, whose two stages add about 200 ps between refbuf and phase 0.
- Fix: none in this change; the spacing bench is outside the line bench's block and waits for its owner.

### The floor bias in the whole run
- Symptom: with the floor bias merged, the line bench met `supply_sens` at tt (0.104 %/% on the running line) but stopped at ss, where its 1.0 GHz lock search moved 8.1 mV from its last guess after three runs, and at ff, where the reference buffer's deck found no operating point ("trouble with node xbias.enb"). The logic bench on the block runs of the new bias failed 8 checks outside its listed miss, in `override_band`, `search_0`, `cal_fail_opposite`, `registers` and `trim_timeout`, and the model bench's trim clamped at two references at ss. Runs of commit ff354a2 outside CI, beside seven other simulations.
- Cause: not traced in full. The floor's diodes hang from the enable's inverter output, the node on which the cold operating points of this deck already stalled, and the logic's cases and trim constants were set on the first cut's line, whose lock points, Kd and Vmid the floor moves.
- Fix: none yet. The first cut's bias stays in the cell, and the floor bias waits for its line-bench stops and the logic's cases on its block runs to be mended.

### Dummy stages and the loop's model agreement
- Symptom: with the two dummy stages ahead of d0 the loop bench at ss read `model_agreement` 24.2 % against 20 (the transistors settled in 7.8 cycles, the model in 5.9) from a start error of 22.7 ps, where the same commit without them read 17.3 % from 27.5 ps. The line's stage spread on the running line was 0.43, 0.33 and 0.52 ps with them and 4.50, 4.58 and 4.24 ps without. At ff the model's line operating point found no solution with them until a 1 TOhm shunt was added, and the spacing bench's stop fired on the edge before. Runs of commit ff354a2 and its copy without the dummies, outside CI.
- Cause: not traced. The dummies add about 200 ps from the reference to t0 and move the loop bench's start point, and the settling-time comparison counts whole cycles, so a shorter start error shifts it by a cycle.
- Fix: the dummies are not landed, and `stage_spread` stays open with its figure. The shunt retry of the model's operating point and the later spacing stop stay, since they hold without the dummies too.

## Control logic through the OpenROAD flow

### The window gate's port in the first flow run
- Symptom: the first run of the flow bench, outside sign-off, ended with a setup slack of -14.0 ps at the slow corner on the path from the window counter's falling-edge `cal` flop to the `cal` port. The port's output delay was then 20 % of the clk_ref period (167 ps). Every register-to-register path met, and the count's own paths had over 200 ps to spare.
- Cause: the path has half a clk_ref period, less the 95 ps of clock tree ahead of the falling-edge flop, which the port's edge does not share. The 167 ps was a first guess, not what the pump needs.
- Fix: the output delay is now what the pump's calibration gate needs. `cal` passes one inverter in the pump before it gates the window, and must settle before t0 rises, so 100 ps covers the inverter and its wire at ss. The next two runs met the path by 49.3 ps.

### The model's running line out of its lowest level
- Symptom: in a scratch run of band 3 at tt, Vctrl held at 0.22 V and then stepped to Vmid, the edges of the Vmid level took 1.83 ns from φ0 to φ7 where the settled line takes 1.02 ns, and the level's measurement lost an edge. A step of 57 mV from 0.22 V, to the point halfway to Vmid, read 1593.1 ps and the same level repeated 1594.1 ps. Steps down to 0.22 V from Vmid, or from 0.45 V, lost edges the same way.
- Cause: the replica bias settles in about 115 ps at Vmid, but its time constant grows as the starving current falls, and at 0.22 V the current is less than half of Vmid's.
- Fix: each band's run climbs from 0.22 V through the point halfway to Vmid, and the first level, at 0.22 V, waits one reference period for the line's first edge.

### The model's running line stalls at ff
- Symptom: in the model bench at ff (-40 C, commit 4cf9bab outside CI) every band's running-line run stopped with "timestep too small" at a 4 ps step about 0.2 ns after its first Vctrl step, and ran again at 2 ps (band 4 at 1 ps); the line block took 437 s, where tt took 161 s. A flat Vctrl ran through; a 100 ps ramp, a series RC on Vctrl, gear integration, a capacitor on each tap output or on the reference input did not help.
- Cause: not traced beyond the Vctrl step at -40 C; the line bench reports the same stall on the bias's enable node.
- Fix: below 0 C the line's runs start at 3 ps, at which bands 0, 4 and 7 ran through at ff.

### Lock with a second trim takes past 500 cycles
- Symptom: in model bench runs of commits d3db4f2 and 7a303ae (ff) outside CI, the start states that restart the sequence after the first trim lock 766 and 782 reference cycles from reset release at tt (reference moved 2 % past band 4's reach when the sequence first reached tracking, and also at acquisition), 790 and 814 at ss and 746 and 754 at ff (the second step at ff lands at 1.263 GHz, outside the range, so the row counts 746), against the specification's 500. A band step in acquisition alone locks in 398, 414 and 382 cycles.
- Cause: a restart from tracking runs the whole sequence again, the bias step (64 cycles), the search (96), acquisition, the trim and the lock count, about 460 cycles, after a first try that had already taken about 300.
- Fix: none in the model. The row `lock_cycles` is open with these figures; a restart that keeps the band when the search would find it again, or a shorter bias step on a restart, belongs to the logic.

### Logic cases on the running line's table
- Symptom: the logic bench at tt on its block runs (commit d3db4f2, out folder `final_logic`, outside CI) failed 7 checks besides its listed miss, where CI run 9 failed none: `lock_0p8` trimmed g 7.0 % under its target (code 5), `override_band` did not lock again after band 4 was written at 1.0 GHz, `trim_timeout` never trimmed in band 1 at 0.78 GHz, and `three_losses` and `cal_fail_opposite` fired 2 and 27 range assertions (D under 0.5T, Vctrl up to 0.455 V). The same cases on the first-edge tt table of the same model code passed.
- Cause: the running line is faster than the first edge in the fast bands (D at Vmid 562 against 618 ps in band 0, 961 against 1,019 ps in band 2), so 1.0 GHz now lies in band 3, where the next slower band reaches it only above the high comparator; band 1 reaches 0.78 GHz just at the low comparator (0.2477 V), so the acquisition ends on it before any trim; and the Kd at the lock points, now from runs on either side, differs from the shape-derived one that the trim's curvature register (127) was fitted on.
- Fix: none in the model. The cases' references and the curvature register belong to the logic bench and the logic; the row `logic_bench` is open with these figures.

## Supply ammeters in the core
- Symptom: with a zero-volt source on each of four supply groups in `rimec_core` (line, loop, output, monitors), to give the datasheet its power by block, the loop deck at tt stalled under its uic start ("timestep too small" at 0.28 ns, node `xarm_drive.n_y_1`) at both the 2.5 ps and the 1 ps step, and holding the group nodes at vdd by `.ic` did not help. The same deck with the core as before ran through at 2.5 ps (scratch runs `loopdev/tt3` and `loopdev/stall`, band 2, code 12).
- Cause: not traced. The four added branch equations change the start from initial conditions, at the same arm buffer whose input already needs a short first step.
- Fix: the ammeters are taken out again, and the power by block waits for a run of its own.

## Steering pump

### Latched make-before-break left no operating point at ff
- Symptom: with a NAND latch driving the source pair and a NOR latch the sink pair, the pump-leak deck stopped at ff with "Transient op failed, timestep too small" after gmin and source stepping, every node NaN. tt and ss converged. Feed-forward NOR and NAND gates in place of the latches, each gate taking one polarity and the other polarity one inverter later, failed the same way at ff.
- Cause: not traced to one node. The singular-matrix warnings named internal nodes of several devices. The same cell with plain inverters in place of the latches converged at ff, so the stacked gates were the difference.
- Fix: skewed inverters drive the steering gates, a 4-fin device toward on and a 1-fin device toward off, so the gates of a pair cross near the on level and both devices conduct while they cross. The pump-leak deck now converges at tt, ss and ff (runs a3_leak_tt, a3_leak_ss and a3_leak_ff under /work/runs/pump).

### Offset of the first steering pump
- Symptom: `pfdcp` gave a zero-charge offset of 1.95 ps at tt and ss and 1.68 ps at ff against the row's 2 ps, where the switched pump had given 0.07, -1.57 and 0.94 ps (runs a3_pfdcp_tt, a3_pfdcp_ss, a3_pfdcp_ff and before_pfdcp_*).
- Cause: at equal up and dn pulses the sink pair's gates crossed about 2 ps later at the end of the pulse than at its start, so dn delivered about 0.09 fC more than up. The injection dummies moved it by 0.007 fC only.
- Fix: the split inverter that drives the sink pair's dummy-side gate has a 2-fin NMOS, which ends the dn pulse earlier. In the scratch deck at tt the net charge at zero offset went from 0.080 to 0.026 fC the other way, about -0.65 ps.

### Pulse gain of the PFD and pump is the PFD's
- Symptom: with the first steering pump the PFD bench's charge slope over the DC current stayed at 1.20 at tt, 1.14 at ss and 1.22 at ff (runs a3_pfdcp_tt, a3_pfdcp_ss and a3_pfdcp_ff under /work/runs/pump), as with the switched pump (1.22, 1.16 and 1.20, runs before_pfdcp_*).
- Cause: the net pulse width, read from up and dn in the bench's own offset runs, grows 1.22 ps per ps of input offset at tt, 1.21 at ss and 1.23 at ff, for either pump. The charge per ps of net width is 39.3 uA at tt against 40.0 uA DC and 49.8 against 50.1 at ff. At ss the three points do not lie on one line (41 uA between -6 and 0 ps, 24 uA between 0 and +6 ps, with either pump), so its fit of 32.6 against 34.8 uA says little; the run measures two cycles per offset and may not have settled there. Through kit inverters in place of the delay cells the same PFD gave 1.08 ps per ps at tt, so part of the gain comes from the PFD's inputs and part from the PFD.
- Fix: none in the pump. The loop's g takes the PFD's gain, which the block figures and the model do not yet carry.

### Source steering devices short of headroom at ss
- Symptom: with 12-fin source steering devices the pump's mismatch at ss and code 16 rose to -0.70 % at 0.42 V and -1.52 % at 0.45 V, against -0.35 % and -0.73 % for the switched pump, and `mismatch_overlap` to 1.016 ps against 0.885 (runs a4_pfdcp_ss and before_pfdcp_ss).
- Cause: the switched pump's source switch sat at vdd with its gate at vss, a drive of the whole supply. The steering device sits at vctrl, so its drive is only vctrl, and at 0.45 V its drop eats the source's headroom.
- Fix: 16 fins for both source steering devices, 4 for the replica's and 8 for the injection dummy. In the scratch deck at ss the mismatch at code 16 went to -0.42 % at 0.42 V and -1.00 % at 0.45 V. At code 31 it is still -2.5 % at 0.42 V and -5.0 % at 0.45 V (the switched pump: -3.5 % and -6.4 %), which the rows, read at code 16, do not see.

### Dummy node off vctrl at the top of the window
- Symptom: in the scratch deck (PFD through kit inverters, fb 30 ps late, Vctrl held, code 16) the net charge of a periodic pulse at 0.42 V was 6 % below that at 0.25 V at tt and 19 % below at ss, and at ss the first pulse after 25 ns of idle gave 1.04 to 1.06 of a periodic one where tt and ff gave 1.01 to 1.03 (runs scratch_a5_tt, scratch_a5_ss and scratch_a5_ff under /work/runs/pump).
- Cause: the dummy buffer holds its node 10 mV below vctrl at 0.42 V at tt and 16 mV below at ss, 5 mV above at 0.25 V, and each one-sided pulse pulls it down by about 10 mV more, which it recovers over several cycles. A source then meets a different voltage in each branch, and its tail node jumps when it is steered. At 0.42 V the buffer's PMOS pair has lost its tail and the NMOS pair's single-device mirror sets the offset, as it once did in the matching amplifier.
- Fix: the entry "Dummy buffer short of headroom" below.

### Calibration sink at 1/11 of the dn current
- Symptom: the PFD bench gave a calibration current of 3.62 uA at tt against 40.07 uA dn (1/11.1), 3.12 against 34.81 at ss and 4.49 against 50.17 at ff, where the switched pump had given 4.96 against 39.67 (1/8.0) (runs a5_pfdcp_* and before_pfdcp_*).
- Cause: the calibration sink still has its 1-fin switch at vss, but the vbn diode lost the switch copy that the main sink no longer needs, so the switch's drop now costs the sink about a quarter of its current.
- Attempt: a 7-fin switch beside it (8 fins in all) brought the sink to 4.80 uA at tt, but the idle pump then leaked 2.0 nA at ss and found no operating point at ff (runs a6_leak_ss and a6_leak_ff), so it was taken out.
- Fix: the entry "Calibration sink switched at its gate" below.

### Dummy buffer short of headroom
- Symptom: with each mirror device of the dummy buffer made a stack of two, as in the matching amplifier, the dummy node sat 18.1 mV below vctrl at 0.42 V and 28.1 mV below at 0.45 V at tt in the scratch deck's DC points, against 9.6 and 14.1 mV with single devices (scratch runs b1 and base under /work/runs/h2-pump).
- Cause: the buffer's NMOS tail was a single 4-fin device on vbn, which ran 18 uA at 0.42 V where the comment gave Icp/8, and the stacked PMOS diode needed 0.49 V for it. The input device then sat 80 mV from drain to source, in triode. With the headroom restored the offset that remained came from the pair itself: a single input device moved the pair by several mV with the 0.1 V between its two drains at the ends of the window.
- Fix: a tail stacked like the sink (4 and 4 fins, Icp/4), each input a stack of two 4-fin slvt devices, and slvt mirrors of 4 and 4 fins, whose diodes sit near the middle of the window. The node now sits -1.9 mV from vctrl at 0.42 V and +2.0 mV at 0.25 V at tt, -3.2 and +1.3 mV at ss (scratch run e4). The scratch deck's chain of operating points finds no solution at ff, so the offset there is not measured. A one-sided pulse still pulls the node down about 10 mV, which it recovers over about a cycle; a 30 ps periodic pulse through kit inverters delivered 0.92, 0.92 and 0.86 of its DC charge per ps of net width at 0.25, 0.335 and 0.42 V at ss, against 0.96, 0.91 and 0.74 before. Larger tails (8 and 8 fins, and 16 leg units) made the offset worse at tt, -6.0 mV at 0.42 V.

### Calibration sink switched at its gate
- Symptom: the calibration sink drew 1/11 of the dn current (the entry above). With both of its stacked devices' gates switched between vbn and vss, the pump-leak deck found no operating point at ff (every node NaN, scratch run leak_cp_e5_ff).
- Cause: with both devices off the node between them had no path but leakage, as the switched pump's nodes once had.
- Fix: the lower device's gate is switched between vbn and vss through a transmission gate and a pull-down, and the upper device stays on vbn. The sink draws 1/7.93 of the dn current at tt, 1/7.87 at ss and 1/7.94 at ff in the PFD bench (`signoff sim` runs c1_pfdcp_tt, c1_pfdcp_ss and c1_pfdcp_ff of commit b36644b, under /work/runs/h2-pump). Its off device has 2 fins in place of the old switch's 1, so the idle pump leaks 504 pA at ss against 254 pA before (runs c1_leak_ss of commit b36644b and base_leak_ss of commit cb928b3), against the row's 10 nA. The two planted faults on the sink were redrawn: 3 fins in place of 2 in its stack (one and a half times its share) and the gate switch's controls swapped. The swapped switch leaks 5.05 uA into vctrl at tt and 6.32 uA at ff in the pump-leak deck run by hand.

### Calibration windows short at ss
- Symptom: the model bench at ss on the gate-switched calibration sink (`signoff sim ... model --corner ss`, out folder c2_model_ss of commit 4f3fb46) read `cal_window_gain` 0.735, the windows' charge over the DC current times their width (0.685 at 105 ps and 0.785 at 155 ps), against 1.015 on the switched pump in a model run outside CI. The trim then clamped at code 31 at 0.9, 1.1 and 1.2 GHz, three failures of `trim_failures`.
- Cause: the window lost about 33 ps at its opening. The gate that makes calg took 41 ps to open the window and 25 ps to close it, since the window's input sat in the middle of a stack of three one-fin devices. The one-fin transmission gate then took about 25 ps to bring the sink's gate to vbn, where the pull-down took it back in about 10 ps.
- Attempt: switching the upper device's gate in place of the lower one's, with the lower one on vbn, gave 0.666 and 0.773 in the scratch deck, no better.
- Fix: win drives the device nearest the gate's output, still one fin so that the combiner bench's load on win does not change, and the static inputs cal and en have 3 fins. The bias switch is a 4-fin slvt transmission gate. In a scratch copy of the model's window deck at ss the windows carried 0.964 and 0.972 of their DC charge, and the model bench read 0.968 with one clamp at ss (1.2 GHz, band 1, code 31, g 0.162 against 0.230), as in CI run 9 (out folder c3_model_ss of commit 27d6dd2). At tt and ff it read 0.947 and 0.942 (c4_model_tt and c4_model_ff), against 0.982 and 0.991 for the switched pump, so the trim there counts about 4 % more windows than before.

## Output path bench

The figures below come from `outpath` runs of this change (`signoff sim ... outpath`, out folders named with each entry), on the line without dummy stages and the first cut's replica bias.

### Output duty under 47 % at ss
- Symptom: at ss the lowest duty is 46.34 % (4.8 GHz, 60 % reference, first output cycle high for 96.0 ps of 207.1 ps) against the row's 47 %, with 48.39 % at 50 % and 47.48 % at 40 %; the third cycle at 60 % reads 46.99 % (run `ss4`). At tt the lowest is 47.84 % (run `tt4`) and at ff 48.51 % (run `ff3`), both at 4.8 GHz and 60 %. The highest is 50.3 to 51.4 %.
- Cause: two parts. The first high time, t0 to t1, is the short stage of the line's alternation (finding L7): at 50 % it runs 3.1 to 4.5 ps short of the other three, about 1.5 to 2 % of duty. A 60 % reference then shortens all four high times by 2.5 to 4.5 ps, while D is held at T (next entry).
- Fix: none in this change. The two dummy stages ahead of d0 remove the alternation at 50 % in the line bench, and the bench runs unchanged on that line; whether they remove the 60 % part is not known yet.

### A 60 % reference moves the line and its alternation
- Symptom: with Vctrl held where D = T at 50 %, a 60 % reference ran the line 5.2 ps short at tt and 4.8 GHz (5.1 ps at 3.2 GHz), and 40 % moved it by under 0.6 ps. Held again where D = T at 60 %, the four high times still fell by 2.5 to 4.5 ps from their 50 % values, and the low times grew by as much (run `tt4`).
- Cause: not traced. Each rising edge of a true rail comes through the falling edge of the complement rail before it, and at 60 % the complement rails have risen only 0.4 T earlier, so the odd stages (the high times) run fast and the even stages slow.
- Fix: none in the design. The bench holds each duty at its own D = T, as the loop would, and prints each hold point.

### Bench readings taken from edges in flight
- Symptom: the first cut of the bench read D at each band on levels of 0.3 ns and 1.2 periods; at ss band 1 lost its pairs (edges 1.19 ns apart at t7 on a 1.0 ns reference), and band 3 read 1432.7 ps where the line bench reads 1451.7 ps. Its duty runs stepped Vctrl at the reference rise that starts a section, while the last measured edge was still in the line, and read D 1.3 to 2.4 ps off (run `tt2`, stopped).
- Cause: a band step moves D by a quarter or more, and the edges that were in the line at the step arrive late for a whole edge's way through it. A Vctrl step at a reference rise reaches the previous edge's last stages.
- Fix: each band's level lasts 2.5 periods, and the bands run in two groups, the second only when the first reaches no band past the longest reference. Vctrl steps half a period after the section's first rise, and the bench fails if a measured edge reaches t8 after the next step.

### Supply rails with no capacitor stall ff
- Symptom: at ff (-40 C) the band run stalled ("timestep too small") at 4, 2 and 1 ps on the rail nodes and the tap loads' inner nodes, with every rail fed through 0.1 Ohm and no capacitor (run `ff1`). With 20 pF on each rail behind 0.5 Ohm, runs still stalled at 4 ps within a nanosecond or two, and one of six at 2 ps as well (run `ff2`).
- Cause: the bare rails were nodes with a time constant of femtoseconds. The later stalls moved from node to node and run to run, as in the line bench's runs at ff, and were not traced.
- Fix: 20 pF on each rail, which puts the rail's pole near 18 GHz, well above the ripple. Once a run stalls at 4 ps the later runs start at 2 ps, and a run that stalls again goes down to 1 ps. This makes ff the costliest corner of the bench.

## Landing the line's floor bias with the steering pump and the logic's code
- Symptom: main with the floor bias and the dummy stages merged (branch `int-a`, commit 8bfd2e2 and its parent) ran the loop at tt and ss locked at the logic's codes, with `first_correction` 1.040 and 1.053, `phase_error` 1.52 and 1.37 ps and `jitter_pp` 7.63 ps at ss (4.44 on the first cut's bias), but the model bench at tt read `bw_max` 74.7 MHz on the old gain targets, and with targets refitted for 46 MHz the logic bench on its tt block runs failed 8 checks: `lock_0p8` and `lock_1p2` trimmed 5.6 and 9.9 % over target, `search_1` and `search_3` locked late, and `clamp_low_gain` timed out in band 3 in place of clamping in band 4. `duty_min` at ss read 46.95 % and `model_agreement` at ss 20.3 %. Hand runs `inta/*` outside CI.
- Cause: the floor's third of the current changes the line's curvature over the trim's excursion, so the curvature register fits 120 there against 127 on the first cut's line, while the logic's cases on the hand-written parameters hold 127; and the band gaps at ss leave the search's boundary cases short of room.
- Fix: none yet. Main keeps the first cut's bias; the floor bias waits for a curvature that follows the line (a register the fit writes per corner, or the trim's own reading of the curvature) and the band plan's fourth bit.

## Gain targets for 46 MHz on the first cut's line
- Symptom: targets fitted for 46 MHz at the middle of each band's references (`tools/fit_logic.py`, 55, 55, 58, 67, 75, 78, 78, 78) and a gain sweep spanning 0.68 to 2.0 times the band's target failed one point on the hand-written parameters: g 0.45 at the mid code trimmed 5.1 % low at code 2.
- Cause: near code 0 one code moves the current by about 6 %, so the trim's rounding and the count's step together pass 5 % at some points of a sweep.
- Fix: reverted. The first cut's targets stay, with `bw_max` 59.27 MHz at tt in the trial run of commit 8b9670b.

## The whole model settles fast at ss
- Symptom: in CI run 11 (commit 24d5341) at ss, `rimec_model` held at the loop's band 1 and code 26 from the transistors' first error of 24.6 ps settled in 7.40 cycles against the transistors' 9.72, so `model_agreement` read 23.9 % against 20. The loop's own models read 15.2 %. Rerun in Icarus on the run's kept parameter file with band 1 replaced by the loop bench's own line points, the whole model settled in 8.25 cycles, as the loop's own models do, so the gap between the two models lay wholly in the line table.
- Cause: two points of band 1 near the 1.2 GHz lock point sat off the running line. The lock point's Kd pair ran on its own, and its lower level, 0.3324 V, was read mostly on the second edge after the operating point, 863.2 ps, where a line clocked at that level for eight periods settles at 859.5 ps (the second edge 2.8 ps slow, the third 0.25 ps, hand runs in the scratch folder of this change). Between the pair sat the band run's level at 0.3465 V, which read 823.2 ps against 824.5 ps on a line running at 833 ps. D there moves with the reference period (826.7 ps at 909 ps, 825.0 ps at 1250 ps) and with the run's earlier levels. The table's slope from 0.3324 to 0.3465 V, where the loop acquires, was 2.85 ns/V against 2.49 ns/V on the running line, so the model's g read about 15 % high. The open list had read this as 1 to 2 ps of random scatter between runs; the larger part was the start of the lock point's run.
- Fix: a lock point's run waits three reference periods before its first level, which reads 859.7 ps on the same waveform, and its pair takes the place of the band's points between them, so the slope across the pair is the pair's own Kd. A band's run keeps one period, since its first level is 0.22 V, far from every lock point: three periods there moved the 0.22 V points by 0.09 to 4.7 ps (at most 0.4 %) and every other point by under 0.2 ps at tt, and took the line block from 152 to 317 s (model run `model_tt`, commit 73082ad). Only ss has lock point runs in CI run 11, so tt and ff are unchanged. In the model run at ss (`model_ss`, commit 7d3011f) Kd at the 1.2 GHz lock point reads 2.446 ns/V where it read 2.620, and the logic now trims to code 28. The loop bench at ss (`loop_ss`, same commit) closed the transistors at code 28: 9.28 cycles, the whole model 8.57 (7.7 %) and the loop's own models 7.82 (15.7 %), so `model_agreement` reads 15.7 %. The loop's own models keep the same fault: the lower level of the loop bench's own gain run, 0.3334 V, is read on the second edge after the operating point, about 2.7 ps slow against a curve through the hand runs.

## Pump trim short of the corners' spread
- Symptom: in CI run 11 (commit 24d5341) the model bench at ff trimmed 0.8, 0.9 and 1.0 GHz to code 0 with `trim_clamp` (g 0.4236, 0.3767 and 0.336 against 0.324 in bands 6, 5 and 4), three failures of `trim_failures`, while ss reached code 29 at 1.0 GHz. `bw_ratio` at ff read 0.097 against 0.1.
- Cause: the pump's 13 base units and binary legs of 1 to 16 units reached only 0.48 to 1.47 times the mid code's current, a 3:1 range. Icp/C_f alone moves 2.17:1 between ss and ff, since Rbias follows `res_scale` and C_f `cap_scale`, and Kd adds its own spread. At ff the slow bands needed 0.37 to 0.47 of the mid code's current. A single straight line of 31 codes wide enough for that (a base of about 7 units) would move the current by 14 to 16 % at its first code, past the gain sweep's 5 %.
- Fix: tried on branch h4-trim and not landed (the entries below say why): a trim of two segments. trim0 to trim3 switch legs of 2 to 16 fins onto a base of 22, and trim4 adds one and a half times the base and each switched leg through a second series switch, so the current is 22 + 2m fins below code 16 and 2.5 (22 + 2m) from it. The reference diode has 22 fins, so a leg fin carries about 0.28 µA and code 20, where the trim now counts, gives 41.6, 36.9 and 51.3 µA at tt, ss and ff against 40.0, 34.7 and 50.1 µA at the first cut's mid code. Codes 0 and 31 give 0.325 to 0.329 and 1.60 to 1.64 times code 20 at each corner, with one code worth at most 8.5 %. The trim's arithmetic takes the current as 12.5 + code and 29 + 2.25 (code - 16) units. The model bench read `trim_failures` 0 at tt, ss and ff (out folders `model_tt_3`, `model_ss_3` and `model_ff_3` under /work/runs/h4-trim).

## Gain sweep low on the first cut's curvature
- Symptom: with the two-segment trim the logic cases on the hand-written tt parameters failed two points of `gain_sweep`: g 0.39 and 0.48 at code 20 trimmed 5.9 and 5.2 % under the target (run `logic_cases_1`). The sweep's mean was -1.5 %.
- Cause: the curvature register's 127 was fitted for the first cut's pump, whose shape the trim took as 15 + code with a 17/16 stretch. The new pump's calibration windows carry 0.95 of their DC charge at code 20 against 0.98 at the old mid code, and the lines of the new arithmetic sit up to 1.4 % off the pump.
- Fix: `tools/fit_logic.py` on a model bench run at tt of the new trim (`model_tt_1`) gave curvature 129 and targets 63, 72 and 81 for bands 2 to 4 on the tt block runs, which are now the reset values. The sweep then read -4.5 to +4.3 % with no failure (`logic_cases_2`).

## PFD offset at ss closer to its limit with the new pump
- Symptom: with the two-segment legs and amplifier tails of 18 leg fins the PFD and pump bench at ss read `pfd_offset` -1.994 ps against ±2 (run `pfdcp_ss`), where CI run 11 read -1.393. The charge at zero error rose from 0.100 to 0.145 fC per cycle while the pump's gain rose 3 %. A reference diode of 24 fins, which brings code 20 back to 34.5 µA at ss, made it -2.296 ps (`pfdcp_ss_ref24`).
- Cause: not traced. The DC mismatch at Vmid is 0.04 %, so the extra charge comes in the overlap pulses; a lower pump current makes it worse, and the tails of the matching amplifier and the dummy buffer move it.
- Fix: tails of 22 leg fins, about 6 µA, read -1.851 ps at ss (`pfdcp_ss_tail22`), -0.541 ps at tt and -0.355 ps at ff. The margin at ss stays thinner than the first cut's.

## Gain sweep high on the tt block runs with the two-segment trim
- Symptom: the logic bench at tt on its block runs (`signoff sim ... logic`, out folder `logic_tt_3` under /work/runs/h4-trim, commit 00e86a9, 239 s) failed 6 checks of `gain_sweep`: g 0.21 to 0.32 at code 20 trimmed 5.5 to 6.7 % over the band's target at codes 19 to 27. With the curvature at 128 it failed 4 (g 0.21, 0.22, 0.23 and 0.28, +5.5 to +6.4 %, run `logic_tt_cv128`). The same sweep on the hand-written parameters passes at 128 and 129 (-4.5 to +4.3 %) and fails one point at 127 (g 0.45, -6.1 %, run `logic_cases_cv127`). In CI run 11 the first cut's trim held the block-run sweep within -2.5 to +4.2 %.
- Cause: for g at or under about 0.33 the block runs' line asks about 4 % more current than the hand-written line at the same g, one code higher at most of those points. The first cut's trim took them at codes 17 to 31, where one code is 2.2 to 2.6 %, so the 4 % fitted inside 5 %. The upper segment's codes there are 4.2 to 7.8 % apart, and rounding adds up to half of that. No single curvature serves both lines: the block-run sweep needs about 126 or less and the hand-written one 128 or more.
- Fix: none landed. The two-segment pump clears `trim_failures` at every corner but leaves `logic_bench` missed at tt, so it stays on branch h4-trim. Both the sweep's region (0.47 to 1.41 of the counting code's current at tt) and the corners' spread (0.33 to 1.3) fit in 5 bits only with steps of 6 % or more somewhere; a sixth trim bit (a base of 12 units and legs of 1 to 32, 6.25:1 with 2 to 6 % a code over the sweep's region) or a curvature the trim reads from its own line is the next step.

## Loop bench at ff finds no bias point with the two-segment pump
- Symptom: the loop bench at ff (`signoff sim ... loop --corner ff`, out folder `loop_ff` under /work/runs/h4-trim, commit 0e6649c) stopped at its first bias point, `bias_up6` (the logic's band 3 and code 6 at 1.2 GHz, Vctrl held at 0.3596 V, up on): "Transient op failed, timestep too small" in every variant the bench tries. By hand the same deck at -40 C gave no operating point at codes 0, 2, 6 and 20, nor with gmin from 1e-14 to 1e-8, more gmin or source steps, or gear. Main's pump converges on the same deck (34.2 µA), and so does the new pump with its upper legs removed (25.1 µA) or main's pump with the 22-fin reference and tails.
- Cause: not traced. The series pair of switches in each upper leg leaves the node between them floating while both are off, but a copy with one switch a leg, gated by a NAND of its bit and trim4, failed the same way (kept in /work/runs/h4-trim/charge_pump_nand.sp, not landed, with no bench run).
- Fix: none. The loop bench's rows at ff (and the other corners) are not measured for this pump.

## The output path's duty against the reference's duty

### The first combiner let the other taps into its edges
- Symptom: in CI run 11 at ss (4.8 GHz) a 60 % reference took 2.5 to 4.5 ps from each of the four output high times (95.98, 100.09, 96.88 and 100.31 ps against 99.92, 104.32, 103.34 and 104.51 ps at 50 %), with D held at T for each duty. Split on the run's own waveforms, the taps' windows (t1 less t0, t3 less t2 and so on) moved by under 0.4 ps except one window by 1.5 ps, while the combiner's set less reset delay grew from 3.0 to 3.5 ps to 4.8 to 6.1 ps and the buffer's rise less fall from -1.5 to -1.8 ps to +0.4 to +0.6 ps. At tt the buffer's part alone moved by 2.3 ps.
- Cause: each level of the first combiner's pull-down stacks was a pair in parallel, a complement of an even tap and an odd tap, and every other tap sat somewhere in the four stacks. Whether a level conducted through one device or two, and which inner nodes were tied to out, followed the levels of taps outside the product, and those are set by the reference's duty: at 60 % the tap four stages on falls 0.025 T before each reset edge, at 40 % the tap five stages on falls 0.025 T after each set edge, and at 50 % both fall on the edges. So the reset edge's strength and the slope of out, and with it the buffer's delays, changed with the duty. The combiner bench drove its phases at 50 % only and could not see it.
- Fix: each product is now a NAND of its own even tap and the odd tap's complement, low from the rise of t2k to the rise of t2k+1, and a NAND of the four products, through four rotated stacks, drives out. At any output edge the other three products rest high whatever the duty, and each tap drives one gate of eight fins. On CI run 11's ss deck of the duty runs with the new combiner (hand run `hand/ss_nand2`), the set less reset delay stays within -0.3 to +0.7 ps and the buffer's rise less fall within -0.4 to +0.3 ps at 40, 50 and 60 %, so each high time follows its tap window within 0.7 ps. The combiner bench now also drives its phases at 40 and 60 % and prints the largest change of a high time (`duty_shift_ps`): -6.15 ps at ss with the first combiner (run `combiner_old_ss`, on a copy of the tree with that cell), -0.13, 0.09 and -0.05 ps at ss, tt and ff with the new one (runs `combiner_ss`, `combiner_tt`, `combiner_ff`). The outpath bench then read `duty_min` 49.21, 49.03 and 48.61 % at ss, tt and ff (runs `outpath_ss3`, `outpath_tt3`, `outpath_ff3`). What stays is the line's: the first high time 2.3 to 5.0 ps short of the others at 50 % (L7), and one window 1.2 to 2.0 ps shorter at 40 % and at 60 % than at 50 %, where the reference's falling edge enters the line while the rising edge crosses stage 3 or 5.

### Operating points with a NOR combiner
- Symptom: the first form of the new combiner took its products as NORs of the even tap's complement and the odd tap and merged them in a NOR of four rotated PMOS stacks and an inverter. With it the combiner bench's operating point failed dynamic and true gmin stepping at ss and tt (source stepping then finished, and the run check voids such a run), the outpath bench's rest point failed every stepping method at ss and ff (runs `outpath_ss` and `outpath_ff`), and with a 1 TOhm shunt on every node a hold run at tt took 24 Newton iterations a time point and had not ended after 12 minutes (run `outpath_tt`, stopped). Its duty figures on the runs that ended were good (49.04 % at ss, 48.67 % at tt).
- Cause: not traced to one node. The merge's pull-up was four PMOS in series against gmin stepping's pull to ground, so the stepping's path had to turn the merge node over, and the outcome changed with a fin count of the output inverter. The slow hold run was slow with the first combiner too at the same Vctrl (0.1 mV from CI run 11's), so that part lies near the bias point rather than in the combiner; the shunt made the rest point at ff fail where it passed without.
- Fix: the NAND form above, whose merge pulls down through NMOS stacks. Its rest points converge at tt and ff by gmin stepping and at ss by source stepping on CI run 11's rest decks (hand runs `hand/*_rest_nand3`), and the outpath bench runs without a shunt. The combiner bench starts from uic with vdd and Vctrl set, since the idle pump's operating point is marginal on its own; its settling cycle ahead of the measured one gave the same figures as the operating-point start on the first combiner (0.915 ps of skew at ss both ways).

## Floor bias and dummy stages on a branch of main, with band capacitors for the search

The floor bias and the two dummy stages come from branch `h2-bias` unchanged (commit 002c5c4), on branch `h4-line`, which is not landed: on its line the trim at ss clamps at code 31 (the last entries below). The runs below are `signoff sim` runs outside CI, beside other simulations, with out folders under `/work/runs/h4-line`.

### Band capacitors on an 8.8 fF base left ff without a band at 0.8 GHz
- Symptom: with band capacitors of 1.8, 3.8 and 8 fF on an 8.8 fF base (commit 629e0ec) the line bench at ss met `band_reach` at 6.10 % and every fast-side reach was positive (1.85 % at the least), but the 1.2 GHz lock point moved to band 0 at 0.3778 V, 9 mV under the window's top, where Kd fell to 1.49 ns/V and `supply_sens` read -0.2344 %/% (out folder `vcdl_ss`, 318 s). At ff the bench stopped: "no band reaches 1.2500 ns at Vmid" (out folder `vcdl_ff`). Band 7 there gave about 1.11 ns at Vmid.
- Cause: the capacitors were chosen on fits of the line bench runs of commit e0f6cfc, a delay linear in the switched capacitance with the off switches' capacitance in series, to give steps of nearly equal ratio inside the floor's fast side at ss (1.16). Those fits ran 5 to 6 % fast on the slow bands, and they held the slow side of band 7 at ff to 8/7 of 1.25 ns where the bench wants 1.25 ns at Vmid. The two ends of the plan, band 0 reaching 4.8 GHz at ss and band 7 holding 0.8 GHz at Vmid at ff, need D(7, Vmid) at ff at least 1.5 times D(0) at the window's fast end at ss. On the floor's window three binary capacitors give that only with some steps near 1.18, past the fast side at ss.
- Fix: the entry below.

### Band 0 at ss 0.3 % short of 4.8 GHz on a 9 fF base
- Symptom: with 2.2, 4.8 and 12 fF on a 9 fF base (commit a5e0214) the line bench at ff met every row, with band 7 at 1.326 ns at Vmid and the 0.8 GHz lock point at 0.3703 V (out folder `vcdl_ff2`, 366 s). At ss it stopped in its 1.2 GHz lock search: "D = 0.8333 ns lies outside 0.8357 to 1.1790 ns" (out folder `vcdl_ss2`). Band 0's fast end at ss gave 4.786 GHz, under the 4.8 of `fout_max`.
- Cause: the fits, now with the 8.8 fF base's runs at ss, were still about 1 % off, and the plan's two ends leave less than that to spare on a 9 fF base.
- Fix: an 8.6 fF base, which moves band 0's fast end at ss to about 0.81 ns, and 11.5 fF for the top bit, which narrows the widest step (band 3 to band 4, 1.26 at Vmid at ss) and uses part of the 6 % that band 7 had to spare at ff.

### Supply sensitivity at ss with the 1.2 GHz lock point near the window's top
- Symptom: on the 8.6 fF base (commit af30b8a) the line bench at ss met `fout_max` (4.954 GHz), `stage_spread` (0.253 ps) and `band_overlap` (13.1 %), with the fast-side reach at the boundaries that 0.8 to 1.2 GHz uses at -0.16 and -1.28 % over the window less three sigma (out folder `vcdl_ss3`, 223 s). But `supply_sens` read -0.2061 %/%, which the row takes as a sign error and leaves unmeasured, and `band_reach` -2.00 % in band 3, which no reference at ss uses.
- Cause: the 1.2 GHz lock point at ss now lies in band 0 at 0.3688 V, 18 mV under the window's top, where the floor bias overcompensates. At ss the figure runs -0.085, -0.156 and -0.206 %/% at the 0.8, 1.0 and 1.2 GHz lock points (0.3294, 0.3546 and 0.3688 V); on the capacitors of commit e0f6cfc the 1.2 GHz point sat in band 1 at 0.3185 V and read -0.039. A lock point nearer Vmid at ss would need band 0 at ss about 10 % faster, which takes band 7 at ff under 1.25 ns at Vmid with three band bits.
- Fix: none in this change. The floor's share at ss (its two diodes leave it least headroom there) or a fourth band bit would bring the ss lock point back toward Vmid.

### The model's line sweep at ss lost band 0 on the old guesses
- Symptom: the loop bench at ss stopped in its block runs: "no lock point at 1.20 GHz: D = 0.8333 ns lies outside 0.8662 to 2.7158 ns" (out folder `loop_ss`, commit ef845e6). The model bench at tt had run through on the same commit.
- Cause: the sweep starts band 0 from guessed delays of the first cut's line at tt (0.562 ns at Vmid), where band 0 at ss now runs 0.94 ns. Its first two runs lost edges, each lengthened the guesses by 1.5, and the third plan placed 1.2 GHz in band 0 by the guess at Vmid but past the guess's fast end, where the plan stopped instead of leaving the lock pair to the measured band.
- Fix: the guesses come from the model bench run at tt of this line, and a period past a band's guessed fast end gets no lock pair in the plan, so that the lock point's own runs place it once the band is measured (commit 4009e35, with a unit test).

### The trim at ss short of gain on the floor bias's line
- Symptom: the model bench at ss (out folder `model_ss`, commit 4009e35, 274 s) clamped the trim at code 31 at 0.9, 1.0, 1.1 and 1.2 GHz (`trim_failures` 4, where CI run 11 read 0), with g 0.181, 0.205, 0.202 and 0.150 against targets of 0.289, 0.258, 0.230 and 0.230, and `lock_cycles` read 504 (the reference stepped in acquisition and in tracking, 858 cycles counted from the step's start) against 500 and 488 in CI run 11. `bw_ratio` read 0.046 and `cal_window_gain` 0.968.
- Cause: the floor carries a share of the current that Vctrl does not steer, so Kd at the lock points at ss falls to 1.61 to 2.98 ns/V (1.2 GHz in band 0 at 0.369 V reads 1.61), and the pump's current at code 31 does not bring Icp·Kd/C_f up to the targets. The restart with a second trim at code 31 takes longer to lock.
- Fix: none in the line. The pump's trim range is being re-set on its own branch; the line's figures for it are Kd 1.61 to 2.98 ns/V at ss, 2.54 to 3.48 at tt and 2.98 to 4.40 at ff at the line bench's lock points (runs `vcdl_ss3`, `vcdl_tt` and `vcdl_ff3`).

### The loop at ss settles too late for its spur
- Symptom: the loop bench at ss (out folder `loop_ss2`, commit 4009e35, 611 s) locked at the logic's band 0 and code 31 from 28.5 ps, with `phase_error` 0.698 ps, `first_correction` 1.027 and `model_agreement` 12.3 % (23.9 % in CI run 11), but printed no spur: "fewer than 20 cycles settled within 1 ps (from cycle 19 of 35), so no spur", so the row `spur` is not measured there (-35.1 dBc in CI run 11).
- Cause: the trim clamped at code 31 (entry above), so the loop ran at g 0.141 (29 MHz predicted) and took 19 cycles to settle within 1 ps of the bench's 35.
- Fix: none in the line. A trim that reaches the target at ss brings g back to about 0.23 and the settling near 10 cycles, as at tt.
## Pump trim of six bits

The six-bit trim stays on branch `h4-trim6` and is not landed, since the logic bench on the tt block runs fails three checks with it (the second entry below). The figures below come from `signoff sim` runs of that branch (out folders under
/work/runs/h4-trim6, named with each entry) and from runs of the pump alone in copies of CI run
11's pump decks (scratch folder `dc`).

### Trim arithmetic off the pump's shape below the counting code
- Symptom: with the six-bit pump (a base of 12 units, legs of 1 to 32) and the arithmetic taking its current as 13.5 + code up to the counting code, 28, and 35/32 a unit past it, the logic cases on the hand-written tt parameters with the fitted targets failed two checks at curvature 129: g 0.50 at code 28 trimmed 6.1 % high at code 11 in `gain_sweep`, and `lock_0p8` 5.2 % high at code 17 (`logic_cases_2`). At 128 `lock_0p8` still failed (`logic_cases_cv128`).
- Cause: the legs lose current as vbn rises, so the current bends below the counting code as well as above it (13.3, 21.3, 29.1 and 40.5 µA at codes 0, 8, 16 and 28 at tt). A line through codes 0 and 28 reads about 1 % low at codes 8 to 20, where most trims at tt land, so the trim took a code too high there.
- Fix: the arithmetic takes the current as 14 + code up to code 28, a line through codes 8 and 28 that reads 1.7 % high at code 0, and 17/16 a unit past it, which follows the pump within 0.7 % up to code 63. The hand-written cases then passed at curvature 127 (`logic_cases_3`) and 128 (`logic_cases_cv128b`, sweep -4.1 to +3.8 %, mean +0.1 %).

### Curvature fit and the hand-written line disagree
- Symptom: `tools/fit_logic.py` on the model bench run at tt with curvature 127 (`model_tt_2`) gave targets 59, 59, 63, 72, 81, 83, 83, 83 and curvature 131. At 131 the hand-written cases failed four checks, three points of `gain_sweep` at +6.1 to +7.1 % and `lock_0p8` at +5.2 % (`logic_cases_cv131`), and at 129 `lock_0p8` alone. At 128 they passed, but the logic bench at tt on its block runs (`logic_tt_cv128`, 259.9 s) failed three checks: g 0.20 and 0.25 at code 28 trimmed 6.1 and 5.0 % high at codes 50 and 36, and `lock_0p8` 5.5 % low at code 13, and the same three at -5.6 % for `lock_0p8` with the final pump (`logic_tt_4`, 245.3 s). The model bench at tt read the five references 5.5 % low to 2.8 % high of their targets (`model_tt_3`).
- Cause: the two lines differ, not the pump. For g at or under 0.33 the block runs' line trims 1 to 4 codes higher than the hand-written line at the same g (+2.5 to +6.1 % against -1.2 to +1.0 %), and from 0.34 up both land on the same codes. At 0.8 GHz in band 4 the block runs' trim lands 1.5 codes under the hand-written one's. Both come from the line's Kd over the trim's excursion to 8T/7, which one curvature register cannot follow: `lock_0p8` needs 128 or less on the hand-written line and about 131 on the block runs. The two-segment trim of branch `h4-trim` met the same split.
- Fix: none in the logic. The register keeps 128, the highest value at which the hand-written cases pass, and `logic_bench` stays missed at tt on the block runs. A curvature that follows the line (written per corner by the fit, or read by the trim from its own excursion) is the next step, as for the floor bias.

### Combiner deck at ff with no operating point at code 28
- Symptom: the model bench at ff stopped at its combiner run ("Transient op failed, timestep too small", trouble with node phi0), with the pump at code 28 and its amplifier and buffer tails of eleven leg units (`model_ff_3`). Main's pump gets through the same deck by dynamic gmin stepping.
- Cause: not traced. Copies of the deck converged by dynamic gmin stepping with the same pump at codes 0 and 16, with tails of eight or ten units at every code from 0 to 63 in steps of 4, and with the first cut's bias (eight reference units on 66 kOhm) at code 28 (scratch folder `comb`).
- Fix: tails of ten leg units, about 5 µA.

### Six-bit trim against `trim_failures`
- Symptom: CI run 11 read `trim_failures` 3 at ff (0.8, 0.9 and 1.0 GHz clamped at code 0 of the first cut's 5-bit trim), and the two-segment 5-bit trim of branch `h4-trim` met it but failed six gain-sweep checks on the tt block runs and left the loop bench at ff with no bias point.
- Cause: the corners ask 0.35 to about 1.3 of the counting current, and 5 bits cover that only with steps of 6 % or more somewhere.
- Fix: a base of 12 units and binary legs of 1 to 32, one switch a leg, on a reference of eleven units and 68 kOhm. Codes 0, 28 and 63 draw 13.3, 40.5 and 71.9 µA at tt, 11.7, 35.5 and 61.0 µA at ss and 16.7, 50.5 and 89.6 µA at ff in runs of the pump alone. The model bench read `trim_failures` 0 at tt, ff and ss (codes 13 to 21, 1 to 9 and 28 to 44), and the loop bench at ff locked at the logic's band 3 and code 6 with `first_correction` 1.154 and `phase_error` 0.50 ps (run `loop_ff`, 721.6 s). The logic bench at tt still fails three checks (the entry on the curvature above), so the change is not landed.

## Dummy stages alone on main's line

The two dummy stages `dpa` and `dpb` of branch `h2-bias` ahead of d0, with their tap loads, on main's replica bias and band capacitors (branch `h4-dummy`), since the model's line table is now run where the loop acquires (design review row M8). The runs below are `signoff sim` runs outside CI, beside a CI run, with out folders under `/work/runs/h4-dummy`.

### The model's first line level lost φ8 at ss
- Symptom: the loop bench at ss stopped in its block runs, "line_b0: the reference periods never came within (0.87, 1.15) of D" (out folder `loop_ss`, commit dfcbb67 without its change to the model's levels, 130 s). The model bench at tt had run through on the same line.
- Cause: band 0 at ss runs 0.67 ns at 0.315 V where the guess from tt is 0.56, so the first attempt missed the fit (period over D 0.84). The second, at the measured delays, lost φ8 in its first level at 0.22 V: the second edge left φ0 at 1.533 ns and reached φ8 at 2.633 ns, 1 ps after the level's end. The dummies put two more stages between the reference and φ0, about a quarter of D, and a level lasted 0.3 ns and 1.2 periods from its start. The third attempt, at guesses 1.5 times longer, again missed the fit (1.36 to 1.54).
- Fix: a level lasts 1.45 periods after its settling time, 1.2 and the dummies' quarter of D.

### Supply sensitivity from the reference to t7 rose with the dummies
- Symptom: the line bench read `supply_sens` 0.612, 0.261 and 0.854 %/% at tt, ss and ff (out folders `vcdl_tt`, `vcdl_ss` and `vcdl_ff`, 218, 222 and 321 s), against 0.467, 0.191 and 0.649 on main. `stage_spread` read 0.433, 0.328 and 0.518 ps, and every other row of the bench held as on main. The row was already missed on main.
- Cause: the row times t7 against the reference with Vctrl held, and the two dummies add two starved stages to that path, whose delay follows the supply like every stage of the line. The loop holds φ0 to φ8 at T but not the reference to φ0.
- Fix: none with the dummies. A line that follows the supply less (design review row M1) brings down both parts.

### The loop's own model at ss and the start error with the dummies
- Symptom: the loop bench at ss (out folder `loop_ss2`, commit dfcbb67, 733 s) locked at the logic's band 1 and code 27, with `phase_error` 2.39 ps, `first_correction` 1.147 and `spur` -37.0 dBc, but `model_agreement` read 23.7 % against 20 (the loop's own models; `rimec_model` 3.3 %) and `initial_error` 19.92 ps against at least 20. CI run 13 read 16.38 % and 24.58 ps at ss on main. The transistors settled in 12 cycles.
- Cause: not traced. The dummies add about a quarter of D from the reference to φ0, which moves the edge that the armed PFD pairs first and with it the start error. The loop's own models count the settling in whole cycles, so a smaller start error moves the comparison by a cycle, as in the entry on the dummy stages and the loop's model agreement.
- Fix: none. The dummies are not landed, and `stage_spread` stays open.

### Bandwidth at tt over 60 MHz with the dummies
- Symptom: the model bench at tt read `bw_max` 61.54 MHz against 60 (out folder `model_tt2`, commit dfcbb67, 305 s), at 1.2 GHz in band 2, where the trim took code 12 (g 0.257), and 1.0 GHz read 60.39 MHz at code 11. CI run 13 read 59.27 MHz on main, at code 11 at 1.2 GHz. `bw_min` 54.40 MHz, `bw_ratio` 0.0706, `lock_cycles` 472 and `trim_failures` 0 met their rows. Before the model's levels were lengthened the same line read 63.31 MHz at code 12 (g 0.263, out folder `model_tt`, 256 s).
- Cause: not traced. Main sits 1.2 % under the row, and a code moves g by about 4 %, so a small change in the line table or in the bias's time constant carries the trim over a code. With the dummies the bias drives twelve cells in place of ten, and its time constant rose from 114.9 to 133.5 ps. The run does not separate the dummies from the longer levels, since main was not run with them.
- Fix: none. The row has no room for a code step at tt, which the trim's targets would have to give.

## Calibration sink during the trim

### The pump's calibration sink shut while the trim counts
- Symptom: with the model's pump gated as the cell gates it, the model bench at tt timed out the trim at code 16 at every reference from 0.8 to 1.2 GHz, `trim_failures` 5, with bandwidths of 74.2 to 95.1 MHz (`bw_max` and `bw_ratio` missed). The PFD and pump bench read the sink at the trim's levels (`en` low, `cal` and `win` high, code 16) as -0.47 nA against the pump's 40.06 µA sink, `trim_sink_ratio` -1.2e-5 (`signoff sim` runs `model` and `pfdcp` at tt, commit 4721f39, 465 and 193 s).
- Cause: the cell's sink gate was a NAND of `win`, `cal` and `en`, and `rimec_seq` holds `cp_en` low for the whole trim. The real-number pump gated its sink by `cal` and `win` alone, and the block runs held `en` high with `cal`, so no run put the trim's levels on the transistor pump.
- Fix: the gate no longer reads `en`, and `cal` still holds up and dn off by itself. It was first a two-input NAND of `win` and `cal` (commit 544abbb, which the entry below replaced), and its stack now keeps a third device held on. The model's pump gates as the cell does, and the block runs measure the sink and its windows at the trim's levels. At tt the sink reads 5.054 µA, 0.1262 of the pump's sink, `cal_window_gain` 0.9465, and the model trims to codes 7, 6, 11, 6 and 11 at 0.8 to 1.2 GHz, `bw_min` 53.06 and `bw_max` 59.27 MHz, `bw_ratio` 0.0674, `trim_failures` 0 (`signoff sim` runs `pfdcp` and `model` at tt on the three-device stack, commit c8af2df, 312 and 673 s). The logic bench's cases on that run's parameters had 0 failures and the 7 listed misses (`benches/logic.py --params`, 63 s).

### The two-input sink gate moved the trim at tt off its targets
- Symptom: CI run 16 (`.ci/run` on a fresh clone of commit 72513df, empty HOME, 8 cores, 60 minutes) failed `logic_bench` with 3 failures at tt, a row that CI run 13 met: on the tt block runs `lock_0p8` trimmed g 9.2 % under its target at code 5, `lock_1p0` 6.0 % under at code 10, and `registers` 6 % under a written target, against 5 % allowed. The model bench at tt read `bw_min` 47.49 MHz at 0.8 GHz, where CI run 13 read 53.21 MHz at its worst reference. Every other row held as in CI run 13 (at ss the logic's code at 1.2 GHz moved from 28 to 27).
- Cause: the two-input gate opens the window sooner, and `cal_window_gain` at tt rose from 0.9465 to 0.9623 (0.9873 at ss, 0.9550 at ff). The window count then falls by about 1.7 %, which at the mid code crosses a count step at some references, and the code's rounding adds to it. On the same block runs the gain alone moves the trim at 0.8 GHz from code 7 to code 5 and at 0.9 and 1.0 GHz by one code (model runs outside the bench with each gain). The curvature register (127) carries the window's charge as the three-input gate delivered it, and `tools/fit_logic.py` on that run's model bench at tt asked for 132 with new targets.
- Fix: the gate keeps its three-device stack with the third device and its PMOS held at vdd, so the window opens as it did with `en` high and the register's fit stands. A refit of curvature and targets would move the codes at every corner and the hand-written cases with them, and is not part of this repair.
