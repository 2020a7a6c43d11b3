# Design failures: ref_monitor, div4, vctrl_window

## ref_monitor re-tripped after the reference returned

- Symptom: in the first refmon run at tt, monitor a (t0 stopped high) cleared 110 ps after the first returning edge and tripped again 1.1 ns later. The bench counted one false trip.
- Cause: the reset pulse was about 40 ps wide (four stacked inverters) and the 12 fF ramp started from the full supply after the stop. Nclear only brought it down to 0.27 V, which is close to the sense threshold, so it crossed again before the second edge.
- Fix: six stacked delay stages (pulse 81 ps at tt, 60 ps at ff, 114 ps at ss), ramp capacitor cut to 8 fF and bias resistor raised to 600 kOhm to keep the trip time. The first returning pulse now takes the ramp below 30 mV at every corner and the clear takes 58 to 128 ps.

## Comparison operators in ngspice control blocks

- Symptom: refmon_false_trips read 24421, and files named `half` and `above_a[0,n-2]` appeared in the run folder.
- Cause: inside `.control`, `>` and `<` in `let` and `if` lines are taken as output and input redirection.
- Fix: the benches use `gt`, `lt`, `or` and `and` throughout.

## Operating point with kit gates at -40 C

- Symptom: refmon at ff stopped with "Transient op failed". The nodes of the kit NAND2 and NOR2 were NaN. The window bench at ff failed the same way once its comparators had four-instance pairs, with kit or with plain transistor inverters as loads.
- Cause: the kit trap for flip-flops also hits plain gates at -40 C. Without a load on lo and hi the operating point converges.
- Fix: refmon and div4 run from `uic` with `.ic` on the reset and output nodes (the first 2 to 3 ns are reset time). The window bench cannot start from `uic` (see below), so it sets `.options rshunt=1e12`, which gives the operating point at every corner and moves no figure.

## vctrl_window transient stalls at the comparator edges

- Symptom: "Timestep too small" at a lo or hi edge in the slow ramp, at steps of 0.2 to 0.5 ns, and at 80 ps into a `uic` start at ss. The node that ngspice named was always the first internal node of the cell, so it did not identify the cause.
- Cause: the failure needs a gate load on lo or hi, and it went away with steps of 50 ps or less once the run started from an operating point. It is not the hysteresis loop (it stays with the switches held), not the PMOS switch (it stays with the switches replaced by resistors), not gate tunnelling (it stays with igcmod and igbmod off) and not trap ringing (gear and xmu fail as well). A step of 1 ps, as the loop deck uses, ran in the one test made (tt, `uic` start, Vctrl swept in 40 ns).
- Fix: the window bench caps the step at 50 ps (100 s a run). The first design's PMOS switch at the top of the divider was replaced by NMOS switches at its foot, which is a better switch at 0.7 V but was not the cause. Any other bench that ramps Vctrl slowly through this cell must cap its step in the same way.

## vctrl_window offset from vt_sigma

- Symptom: a 10 mV threshold shift on each device in turn moved the trip points by 9 to 10 mV for each input transistor and each mirror load, so about 20 mV sigma a comparator. That is close to the 30 mV between each threshold and the edge of the Vctrl window.
- Cause: in weak inversion the load has the same gm/Id as the pair, and the kit gives every device the same sigma whatever its fin count.
- Fix: the pair and the loads are four one-fin instances each. The sensitivity sum now gives 11.4 mV (hi) and 11.5 mV (lo) sigma at tt. The offset moved the tt trip points 2.5 mV low, so the divider was trimmed to put the centres back at 0.250 and 0.420 V.
