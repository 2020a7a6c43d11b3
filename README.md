# RIMEC

RIMEC is a delay-locked clock multiplier for the transmit clock of a die-to-die link. It takes a 0.8 to
1.2 GHz reference and gives four times that frequency, 3.2 to 4.8 GHz, by locking an eight-stage
current-starved delay line to one reference period and combining its phases. The even phases set the
output and the odd phases reset it, so each reference cycle holds four output cycles, each high for one
stage delay. The design is at transistor level on the ASAP7 predictive FinFET models at 0.7 V (±5 %),
from -40 to 125 °C, and is simulated in ngspice. It is pre-layout: every figure below comes from the
schematic netlists.

## Block diagram

```
 ref ──► refbuf ──► d0 ─φ0─► d1 ─φ1─► … ─► d8 ─φ8─► d9 (dummy)
                     ▲ band[2:0], vbn, vbp                 
                     └──────────── replica_bias ◄── vctrl ◄─────────────┐
 each φk ──► two taps ──► tk (main) and a matched second tap            │
   t0, t8 ──► pfd ──► up, dn ──► charge_pump + C_f ─────────────────────┤
   t0 … t7 ──► combiner ──► out_buffer ──► clk_out (3.2 to 4.8 GHz)      │
   t1 … t8 ──► phase_sampler (clocked by φ0's second tap) ──► smp, upl, dnl
   ref ──► div4 ──► clk_logic        φ0 ──► ref_monitor ──► ref_lost     │
                                     vctrl_window ◄─────────────────────┘
```

| block | file | role |
|---|---|---|
| refbuf | `cells/refbuf.sp` | single-ended reference to the differential input of d0 |
| delay_cell | `cells/delay_cell.sp` | starved differential stage with a 3-bit capacitor band |
| tap | `cells/tap.sp` | matched inverter pair that reads a starved phase |
| replica_bias | `cells/replica_bias.sp` | vctrl to the starving biases, and Vmid |
| pfd | `cells/pfd.sp` | tri-state PFD of kit flip-flops, armed on the falling reference edge |
| charge_pump | `cells/charge_pump.sp` | 5-bit trimmed pump with C_f, the Vmid preset and the calibration path |
| vctrl_window | `cells/vctrl_window.sp` | comparators at 0.25 and 0.42 V |
| combiner | `cells/combiner.sp` | AND-OR of rising true-rail edges |
| out_buffer | `cells/out_buffer.sp` | CMOS buffer into 20 fF |
| phase_sampler | `cells/phase_sampler.sp` | sampled tap pattern and the fine lock window |
| ref_monitor | `cells/ref_monitor.sp` | reference-loss timer with no clock |
| div4 | `cells/div4.sp` | TSPC divide-by-4 for the control logic's clock |

The line (`core/vcdl.sp`) and the whole core (`core/rimec_core.sp`) are levels above the cells and are
included by the benches. The control logic, the real-number model and the jitter estimate are not
built yet; the closed loop runs from preset band and trim codes.

## Results

<!-- results: begin -->
<!-- results: end -->

## Using it

The project needs ngspice 45 with the BSIM-CMG OSDI model, the ASAP7 kit under `$PDK_ROOT`, Python 3
with NumPy, Matplotlib and pytest, and `signoff`, the project's sign-off command. The last line of
`signoff run` is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failing item is on the list of open items in `signoff/pending`.

Two commands do all the set-up on a fresh machine (the Python packages come from Debian):

```
make loop    # the transistor loop at tt; writes doc/lock_transient.png
make test    # unit tests, the lock check and signoff run on signoff/rimec.toml
```

One bench at one corner runs with `make bench BENCH=vcdl CORNER=ss`. After a full `signoff run`,
`tools/results_table.py` rewrites the table above from that run.

## Repository

| folder | contents |
|---|---|
| `cells/` | one hand-written subcircuit per leaf block |
| `core/` | the line and the analog core |
| `benches/` | ngspice decks and the command benches that drive them |
| `rimec/` | measurement code (crossings, phase error, lock, power) |
| `signoff/` | the configuration, the locked limits and the open items |
| `tests/` | unit tests, with their inputs in `tests/cases/` |
| `doc/` | design review, failures, plots |
