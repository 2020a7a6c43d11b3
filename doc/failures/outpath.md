# Design failures: combiner, output buffer and phase sampler

## Combiner with a NAND-NAND structure
- Symptom: the first combiner (NAND2 per product, NAND4 for the OR) set its output 11.3 ps later than it reset it at tt, so the high time was 90 ps in place of 104 ps.
- Cause: the set edge passed a two-high NAND2 pull-down and the reset edge a four-high NAND4 pull-down after the complement inverter. Sizing could not balance two different paths of three and two stages without a large corner spread.
- Fix: the combiner is now one OAI2222 gate on the odd taps and the even-tap complements. The set edge passes the complement and a two-high pull-up, and the reset edge a four-high pull-down. With pull-up fins of 3 and 4 the skew is -0.4, +1.1 and -0.9 ps at tt, ss and ff.

## Products differ by their place in the stack
- Symptom: with a single four-high stack the four products gave set delays of 16.8 and 19.2 ps for products 0 and 1 (2.4 ps apart), so the four high times differed.
- Cause: a product whose transistor sits near the output charges fewer stack nodes than one near ground, and the stored charge of the internal nodes depends on which product switched last.
- Fix: four stacks in parallel, each a rotation of the order, so every product sits once at each height. The four high times are now equal to 0.01 ps at every corner.

## Lock window sampled on a delayed t0
- Symptom: sampling `up` on t0 delayed by the PFD's reset delay plus 10 ps (45 to 50 ps) reads `up` and `dn` high at zero phase error, so the window never closes.
- Cause: the kit flip-flops are slow at 0.7 V. At tt, DFFASRHQNx1 takes 51 ps from CLK to QN and 62 ps from RESETN to QN, so with a 30 ps reset delay both PFD outputs stay high until about 195 ps after the reference edge.
- First fix tried: a replica of the PFD path (a DFFASRHQNx1 with its own reset delay) in front of the sampling flops. It ended 30 ps before the real `dn` pulse, because the PFD's reset net drives two RESETN pins and waits for both outputs. In addition the sampler's t0 tap, loaded by ten clock pins, lags the PFD's t0 tap by 14 ps. Neither offset can be held to a few ps across corners without the final PFD.
- Fix: each PFD output is sampled on the other one's rising edge, delayed by 21 ps, then re-timed to t0. The window then follows the PFD's own edges and does not depend on its reset delay or on tap loading. Measured window edges are about -11 and +13 ps at tt, -14 and +16 ps at ss and -8 and +10 ps at ff.
- Note that the sampling flops are clocked by the PFD outputs, so `upl` and `dnl` hold their last value while the PFD is held in reset.

## Sampler testbench artefacts
- The first cycle reported a wrong tap pattern because phases 5 to 7 had not yet risen at the first t0 edge. Phases 4 to 7 now start high.
- The window moved by about 4 ps when t8 drove a sampler data pin and t0 did not. The testbench now gives t0 an equal dummy pin and every phase a second tap. The real line must keep the main taps of t0 and t8 equally loaded for the same reason.
- Near a window edge the result depends on the previous cycle by about 1 ps, because the sampling flop is close to metastable there. The re-timing flop gives it a full reference period to settle.

## Sampler testbench run time
- Symptom: one case of five reference cycles took 187 s at tt.
- Cause: the 550 BSIM-CMG devices cost about 10 us each per iteration, and 1 ps steps are needed for the timing.
- Fix: KLU (1.7 times faster) and one transient in which the t8 error changes every cycle. The PFD resets in every cycle, so each case needs only one. The bench takes 160 s at tt.
