## Kit flip-flops give no operating point at 25 C and -40 C

- Symptom: a deck with one DFFHQNx1_ASAP7_75t_R stopped with "Transient op failed, timestep too small", and every node read NaN during gmin and source stepping. The same deck ran at 26, 27 and 125 C.
- Cause: the operating point of the kit's flip-flop netlist (with its parasitic subcircuits) does not converge under the BSIM-CMG OSDI model at those temperatures. `.nodeset`, `gmin`, `rshunt` and gear integration did not help.
- Fix: every transient that holds kit flip-flops starts with `uic`, with `.ic` on the nodes that matter (Vctrl in the loop), and its measurements begin after the biases have settled.

## Line gain measured on the whole core took minutes

- Symptom: the loop bench's open-loop run of 9 ns on the whole core (1,269 devices at the first cut) had not finished after 7 minutes; 0.5 ns of it took 25 s, 47 ms a time point.
- Cause: the thirteen kit flip-flops of the sampler and PFD carry their parasitic networks, and every time point solves them although only the line matters for D.
- Fix: the φ0 to φ8 delay is measured on refbuf, replica bias and line alone. φ0 and φ8 are starved nodes that see only tap inputs, so what the taps drive in the core does not move that delay. The run takes about a minute.
