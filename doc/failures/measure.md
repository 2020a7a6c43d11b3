# Failures met in the measurement code and the behavioural loop

## wrdata repeats times around breakpoints

- Symptom: `read_wrdata` rejected the first behavioural loop output with "time does not increase strictly" at 8.01666667e-09 s, where five rows carried the same time.
- Cause: wrdata prints 8 significant digits by default, and ngspice takes steps far below 1e-16 s next to a source breakpoint. The steps were real, but the printed times were equal.
- Fix: the deck sets `numdgt=15` before `wrdata`. The reader keeps the strict check, because a repeated time would break interpolation, and its message now points at `numdgt`. Every deck that writes waves for `rimec.waves` needs the same line.

## XSPICE flip-flop delays default to 1 ns

- Symptom: the behavioural loop settled, but the error fell by 0.77 only every third reference cycle, so g read as 0.073 against 0.23. vctrl moved once every 2.5 ns, about 170 ps after a t0 edge.
- Cause: `d_dff` has `rise_delay` and `fall_delay` on its outputs besides `clk_delay` and `reset_delay`, and both default to 1 ns. The arm, up and dn flops answered a nanosecond late, so up and dn were paired across cycles.
- Fix: every delay of every digital model in the deck is set explicitly. We then checked the digital nodes with `eprvcd`: the dn pulse is 30.0 ps and the up pulse 30 ps plus the error.

## XSPICE rejects digital delays under 1 ps

- Symptom: warnings "Value 1e-13 below limit 1e-12 for parameter 'rise_delay'" for the 0.1 ps delays that were first written.
- Fix: 1 ps everywhere. The and gate of the reset path takes 27 ps, so the later of up and dn falls 30 ps after it rises (and 27, or 1, flop reset 1, flop output 1).

## PFD dead zone set by the analog time step

- Symptom: the phase error stopped moving at 0.151 ps and stayed there for 36 cycles, with a peak-to-peak of 1e-11 ps.
- Cause: `adc_bridge` only sees its input at analog time points. When t0 and t8 cross mid-rail inside the same step, up and dn get the same width and the pump delivers no net charge.
- Fix: the maximum step was cut from 0.2 ps to 0.1 ps. The frozen error fell to 0.033 ps, measured g moved from 0.2288 to 0.2292, and settling stayed at 13 cycles. The run takes 48 s instead of 25 s.

## Design-review bandwidth figure is the -3 dB point

- Symptom: -ln(1 - g)·fref/2π gives 59.06 MHz for g = 0.31 at 1 GHz, while the review quotes 59.7 MHz. That is off by 0.7 MHz, outside the 0.1 MHz check.
- Cause: the review's 59.7 MHz, and its 65 MHz for g = 0.393 at 0.8 GHz, are the exact -3 dB frequency of the sampled transfer g/(z - (1 - g)), arccos((1 + (1-g)² - 2g²)/(2(1-g)))·fref/2π. The same review's targets (g = 0.325, 0.270, 0.230) and its fref/10 limit at g = 0.466 use the logarithm.
- Fix: `loop_bandwidth_hz` keeps the logarithm, and a test checks it at 59.06 MHz. `loop_bandwidth_3db_hz` gives the -3 dB point, and the review's case is tested on it (59.75 and 64.93 MHz). The model measures bandwidth from its phase transfer, so the -3 dB point is what it will report. The trim targets then read 50.7, 50.5 and 50.2 MHz, the trimmed cap of g = 0.40 at 1.2 GHz reads 0.083·fref, and fref/10 is reached at g = 0.456. Every limit still holds.
