# alyramp

alyramp is a charge-pump PLL clock generator for the double-sampled switched-capacitor front end of a
400 to 600 MS/s converter, in SKY130 at 1.8 V ±5% and -40 to 125 °C. It multiplies a 50 MHz reference by
4, 5 or 6 and delivers two non-overlapping phases, 180° apart, at 200 to 300 MHz into 1.2 pF each.

The oscillator runs at the phase rate. It is a relaxation VCO whose two ramp capacitors are reset to vdd
and discharged in turn by the tuning current into NAND SR latches. Two identical ramp cells, triggered
from opposite oscillator phases, discharge the ramp that ends their phase at 1.5 times the oscillator
current, which ends each phase early and opens the non-overlap gap (F. Rezzi, F. Montecchi and
R. Castello, "A PLL-Based Frequency Synthesizer for 160-MHz Double-Sampled SC Filters", sections II.A and
II.B). Edge spacing rests on the match of the three cells, not on a divide-by-two.

```
ref_in ─► pfd ─► charge_pump ─vcp─► loop_filter ─vctrl─► vtoi ─itune─► ramp_core ─p1, p2─► clock_buffer ×2 ─► phi1, phi2
           ▲         ▲                                    │  │              │ phi                          (1.2 pF each)
           │         └────────── iref_cp = itune/3 ───────┘  │ vlow, vhigh  ▼
           └──────────────────── fb ─────────────────────────┼──────── divider ÷ 4, 5, 6
                                                             ▼
                         alyramp_ctrl (logic): sequencer, band search, lock, gates, registers  
bias: beta multiplier with start-up, nbias and vmid = vdd/2 for every block
```

## Results

Every figure below comes from the schematic (transistors with junction areas and estimated wire loads,
kit resistors and capacitors), from the loop model fitted to it, or from the extracted layout, as the
last column says, with the run that made it. The figures marked CI dd6791a come from the clean-clone
CI run of that commit (`.ci/run`, SIGNOFF OPEN on both configurations, every failure on
signoff/pending), those marked CI 03138b2 from the run of that earlier commit, whose benches have not
changed their circuits since. The lock bench runs the whole transistor loop at divide by 6 at typical
and slow (1 ns of start error, 150 reference edges, the 20 cycles judged from cycle 130 and settled
before it). At fast, where that loop takes over 30 minutes, its spread, static error and model
agreement come from a settling run whose oscillator and divider are the model's and every other block
is transistors, and its power, phase rate and correction from ten reference cycles of the whole loop
on transistors. The jitter is an estimate from simulated impulse sensitivity and device noise, not a
measured jitter. The corners are those of the specification: tt 1.8 V 27 °C, ss 1.71 V 125 °C with high resistors and
capacitors, and ff 1.89 V -40 °C with low ones.

| figure | limit | typical | slow | fast | bench, from |
|---|---|---|---|---|---|
| lowest band, lowest frequency (MHz) | at most 200 | 99.1 | 111.0 | 118.0 | vco, schematic, CI 03138b2 |
| highest band, highest frequency (MHz) | at least 300 | 452.2 | 380.0 | 579.5 | vco, schematic, CI 03138b2 |
| sampling-edge spacing, no mismatch (%) | at most 1.5 | 0.029 | 0.011 | 0.222 | ramp, schematic, CI dd6791a |
| sampling-edge spacing, worst of 20 seeds (%) | at most 1.5 (0.7 stretch) | 1.383 | | | ramp, schematic, CI dd6791a |
| non-overlap at 300 MHz into 1.2 pF (ps) | at least 120 | 298 | 238 | 345 | ramp, schematic, CI dd6791a |
| loop bandwidth, divide by 4, 5, 6 (MHz) | 1.5 to 3 | 2.30, 2.21, 2.34 | 2.04, 2.10, 2.18 | 2.30, 2.47, 2.48 | model, CI 03138b2 |
| phase margin, worst ratio (deg) | at least 55 | 64.3 | 64.6 | 63.1 | model, CI 03138b2 |
| cold start to lock, band search included, worst ratio (us) | at most 15 | 5.58 | 5.68 | 5.54 | model, CI 03138b2 |
| integrated jitter at 300 MHz, 10 kHz to 25 MHz (ps rms) | at most 15 | | 13.3 | | model, estimate from the schematic, CI dd6791a |
| the same, locked at the vlow and vhigh thresholds (ps rms) | at most 15 | | 14.6, 12.9 | | model, estimate, CI dd6791a |
| closed loop at divide by 6: phase-error spread, last 20 cycles (ps) | at most 50 | 1.0 | 1.2 | 0.002 | lock, whole loop (fast: settling run), CI dd6791a |
| static phase error at divide by 6 (ps) | at most 150 | 20.1 | 36.7 | 12.3 | lock, as above |
| power at 300 MHz, both phases loaded (mW) | at most 10 | 7.81 | | | lock, whole loop, CI dd6791a |
| model against the loop after a 1 ns start error (%) | at most 20 | 5.6 | 10.2 | 8.1 | lock, whole loop (fast: both runs), CI dd6791a |
| closed loop at divide by 4, whole transistor loop: spread (ps) | at most 50 | 24.4 | | | lock_typical, schematic, CI dd6791a |
| reference spur (dBc) | at most -35 (stretch) | -82.3 | -84.5 | -76.3 | pfdcp, schematic and vco gain, CI 03138b2 |
| drawn ramp core: latch delay (ps) | at most 350 | 388 | 681 | 302 | ramp_core, extracted layout, CI dd6791a |
| drawn ramp core: gap before the buffers (ps) | at least 250 | 312 | 62 | 376 | ramp_core, extracted layout, CI dd6791a |

The spread of the lock benches comes from a noiseless transient, so it is no measure of random jitter.
The OpenROAD flow of the logic, the drawn ramp core's latch delay and gap at slow, the drawn core in
the loop's rows, and two block rows missed at one corner stand open in signoff/pending, each with its
figure. A one-level latch, designed and drawn, met every row of the drawn core (329 ps and a 340 ps gap
at slow, extracted) but is held back because the model disagreed with its ten transistor cycles at
fast (doc/failures.rst). The datasheet (doc/datasheet.rst) gives every row at every corner, the
jitter by block, and the drawn core's extracted figures.

## Using it

The project needs ngspice, Verilator, Icarus Verilog, Yosys, Magic, Netgen, KLayout with its Python
module (`$PYTHON_EXE`), g++ with Eigen, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off tool installed on the machine (tools/setup installs or checks
each of them). Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed stands in signoff/pending.

On a fresh machine, two commands do all the set-up:

| command | what it does |
|---|---|
| `tools/setup && make lock` | the main job: builds the measurement code and the model and runs the closed loop on transistors at typical (lock_typical), printing its figures and writing doc/lock_transient.png |
| `tools/setup && make test` | builds and runs the tests of the measurement code, the fit and the model |

Other targets: `make layout` (the ramp core's GDS from layout/ramp_core.tcl and
doc/ramp_core_layout.png), `make phase-noise` (the model bench at slow and doc/phase_noise.png),
`make seeds` (the ramp bench over 100 mismatch seeds, outside CI, not yet run at 100), `make tuning` (vco bench at the
three corners and the tuning-curve plots),
`make model-params` (the model bench at typical and fast, writing the logic bench's fitted parameter
files), `make logic-lint`, `make logic-reset` and `make logic-bench`, `make clock_buffer_toggles`
(regenerates the seeded gate_en toggles of the clock buffer bench) and `make signoff` (the whole
sign-off run, as CI does it). The CI run of commit dd6791a on a clean clone took 44.0 minutes on 8 cores and exited 0: the sign-off of
signoff/alyramp.toml took 34.8 minutes for its spec check and 8.4 for its faults, and
signoff/ramp_core.toml, which runs beside it, 5.5 and 3.3. In signoff sim on a shared machine the
lock bench took 41.8 and 36.2 minutes at typical and slow with its fit and 14.7 to 18.3 at fast, so
its limit is 84 minutes, twice its longest corner; that limit is above the 60 minutes the whole run
must stay under, although the run itself took 44. The ramp bench takes 1.9, 2.6 and 5.4 minutes a
corner and about 2.2 minutes a seed, and the divider bench at most 6 minutes (signoff sim).
tools/results_table, which writes the datasheet's results table from a run, needs python3 (3.11 or
later).

## Contents

| folder | contents |
|---|---|
| cells/ | one subcircuit a block, and alyramp.spice, the top level |
| layout/ | the ramp core's layout, a Magic Tcl script |
| rtl/ | alyramp_ctrl, the control logic (SystemVerilog) |
| tb/ | the logic's reset test (Icarus) and its bench closed around the loop model (Verilator) |
| benches/ | ngspice decks and scripts of the blocks and of the whole IP |
| model/ | the event-driven loop model around the Verilated logic, and the jitter estimate (C++17) |
| measure/ | the measurement code (C++17): edges, phase error, edge spacing, gap, tuning and spur |
| tests/ | tests of the measurement code and the model, tests/cases (own inputs) and tests/faults (deliberate test bugs) |
| signoff/ | the configurations (alyramp.toml for the IP, ramp_core.toml for the drawn ramp core), the copy of the locked limits, and the pending list |
| doc/ | datasheet, design review, design failures and plots |
| tools/ | set-up, the generator of the datasheet's results table, and the layout plot |
