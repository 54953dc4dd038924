# alyramp

alyramp is a charge-pump PLL clock generator for the double-sampled switched-capacitor front end of a
400 to 600 MS/s converter, in SKY130 at 1.8 V ±5% and -40 to 125 °C. It multiplies a 50 MHz reference by
4, 5 or 6 and delivers two non-overlapping phases, 180° apart, at 200 to 300 MHz into 1.2 pF each.

The oscillator runs at the phase rate. It is a relaxation VCO whose two ramp capacitors are reset to vdd
and discharged in turn by the tuning current, through cascodes over sinks that never switch, into one
NAND SR latch level. Two identical ramp cells, triggered
from opposite oscillator phases, discharge the ramp that ends their phase at 1.5 times the oscillator
current, which ends each phase early and opens the non-overlap gap (F. Rezzi, F. Montecchi and
R. Castello, "A PLL-Based Frequency Synthesizer for 160-MHz Double-Sampled SC Filters", sections II.A and
II.B). Edge spacing rests on the match of the three cells, not on a divide-by-two. The one-level latch
has a second stable state with both ramps below threshold and both phases high; there the phase
outputs, taken from each phase generator's complement side, stay low, and a weak release lifts the
oscillator's ramps until it runs again.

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

Every figure below comes from transistor netlists (junction areas, kit resistors and capacitors),
with the ramp core extracted from its drawing wherever a bench holds it, from the loop model fitted
to them, from the extracted layout alone, or from the logic's flow, as the last column says. Figures
marked CI 8f505ad come from the clean-clone CI run of that commit (`.ci/run`), which exited 0 in 65.5 minutes on 8 cores with 409 CPU-minutes (signoff/alyramp.toml SIGNOFF OPEN
with vtoi_fine_linearity on signoff/pending, signoff/ramp_core.toml SIGNOFF PASS). The whole transistor loop takes over 30 minutes a
corner on the extracted core (39.7 and 32.5 minutes at typical and slow, 61.5 at fast with the
tighter tolerance it needs there, in signoff sim), so the lock bench judges the loop at divide by 6 by the
specification's two runs at every corner: a settling run whose oscillator and divider are the
model's and every other block is transistors (spread, static error, settling), and ten reference
cycles of the whole loop on transistors, preset from a transistor run of their pre-roll (power,
phase rate, correction); the model is compared with both. `make lock-whole` runs the whole
transistor loop at the three corners outside CI, and the datasheet gives its figures. lock_typical
runs the whole transistor loop at divide by 4. The jitter is an estimate from simulated impulse
sensitivity and device noise, not a measured jitter. The corners are those of the specification: tt
1.8 V 27 °C, ss 1.71 V 125 °C with high resistors and capacitors, and ff 1.89 V -40 °C with low ones.

| figure | limit | typical | slow | fast | bench, from |
|---|---|---|---|---|---|
| lowest band, lowest frequency (MHz) | at most 200 | 88.5 | 99.9 | 105.1 | vco, schematic with extracted core, CI 8f505ad |
| highest band, highest frequency (MHz) | at least 300 | 442.6 | 367.6 | 559.6 | vco, as above |
| sampling-edge spacing, no mismatch (%) | at most 1.5 | 0.183 | 0.104 | 0.219 | ramp, schematic with extracted core, CI 8f505ad |
| sampling-edge spacing, worst of 20 seeds (%) | at most 1.5 (0.7 stretch) | 0.905 |  |  | ramp, as above (RMS 0.396%, 1 over 0.7%) |
| non-overlap at 300 MHz into 1.2 pF (ps) | at least 120 | 373 | 348 | 384 | ramp, as above |
| loop bandwidth (closed-loop -3 dB), divide by 4, 5, 6 (MHz) | 1.5 to 3 | 2.40, 2.32, 2.47 | 2.36, 2.21, 2.28 | 2.52, 2.54, 2.57 | model, CI 8f505ad |
| phase margin, worst ratio (deg) | at least 55 | 64.0 | 63.9 | 63.2 | model, as above |
| cold start to lock, band search included, worst ratio (us) | at most 15 | 5.70 | 5.60 | 5.70 | model, as above |
| integrated jitter at 300 MHz, 10 kHz to 25 MHz (ps rms) | at most 15 |  | 12.3 |  | model, estimate, as above |
| the same, locked at the vlow and vhigh thresholds (ps rms) | at most 15 |  | 13.5, 12.0 |  | model, estimate, as above |
| closed loop at divide by 6: phase-error spread, last 20 cycles (ps) | at most 50 | 0.10 | 0.70 | 0.52 | lock, settling run, CI 8f505ad |
| static phase error at divide by 6 (ps) | at most 150 | 12.9 | 12.4 | 16.7 | lock, settling run, as above |
| power at 300 MHz, both phases loaded (mW) | at most 10 | 7.98 |  |  | lock, ten transistor cycles, as above |
| model against the loop after a 1 ns start error (%) | at most 20 | 5.8 | 6.9 | 9.1 | lock, larger of both runs, as above |
| closed loop at divide by 4, whole transistor loop: spread (ps) | at most 50 | 0.205 |  |  | lock_typical, schematic with extracted core, settled 78 cycles after a 100 ps error, CI 8f505ad |
| phi1 at divide by 6, from cycles without correction (MHz) | 299.7 to 300.3 | 299.982 | 299.974 | 299.881 | lock, pre-roll of the ten cycles, as above |
| reference spur (dBc) | at most -35 (stretch) | -82.3 | -84.7 | -76.6 | pfdcp, schematic and vco gain, as above |
| drawn ramp core: latch delay (ps) | at most 350 | 232 | 323 | 185 | ramp_core, extracted layout, CI 8f505ad |
| drawn ramp core: current for 300 MHz (uA) | at most 180 | 137.1 | 134.2 | 133.3 | ramp_core, as above (170.5 at ss, 1.71 V, -40 °C in signoff sim) |
| drawn ramp core: gap before the buffers (ps) | at least 250 | 423 | 391 | 439 | ramp_core, as above |
| drawn ramp core: both phases together, started in the dead state (% of vdd) | at most 10 | 0.04 | 0.20 | 0.04 | ramp_core, as above |
| drawn ramp core: phi edges from 10 to 30 ns after the dead state | at least 5 | 9 | 9 | 9 | ramp_core, as above |
| drawn ramp core: sink drains where each ramp trips, against the unit's vdsat (mV) |  | 410, 321 | 441, 407 | 388, 249 | ramp_core, as above (274, 282 at ss, 1.71 V, -40 °C in signoff sim) |
| logic: routing, antenna and unrouted-net violations | at most 0 | 0 |  |  | flow, stock OpenROAD flow on sky130hd, CI 8f505ad |
| logic: worst setup and hold slack at the slow and fast Liberty corners, 5% derate (ns) | at least 0 | 0.0310, 0.0593 (slow); 1.1712, 0.0638 (fast) |  |  | flow, as above (phi at 620 MHz) |

The spread of the lock benches comes from a noiseless transient, so it is no measure of random jitter.
The V-to-I's fine linearity at fast stands open in signoff/pending, with its figure. The logic takes
10,392 um2 of standard cells (901 cells) in the stock OpenROAD flow. The switch and pass core that the cascode core replaces gave an edge-spacing RMS of 0.57% of a
half-period over 100 seeds, above the plan's 0.45% budget. The cascode core's 20 CI seeds give
0.396%, and make seeds and make seeds-corners have not been run on its drawing. The datasheet
(doc/datasheet.rst) gives every row at every corner, the jitter by block, and the drawn core's
extracted figures.

## Using it

The project needs ngspice, Verilator, Icarus Verilog, Yosys, OpenROAD with the OpenROAD flow scripts
under `$FLOW_HOME`, Magic, Netgen, KLayout with its Python module (`$PYTHON_EXE`), python3, g++ with
Eigen, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off tool installed on the machine
(tools/setup installs or checks each of them). Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed stands in signoff/pending.

On a fresh machine, two commands do all the set-up:

| command | what it does |
|---|---|
| `tools/setup && make lock` | the main job: builds the measurement code and the model and runs the closed loop on transistors at typical (lock_typical), printing its figures and writing build/lock_transient.png |
| `tools/setup && make test` | builds and runs the tests of the measurement code, the fit, the model and the flow's report reader |

Other targets: `make layout` (the ramp core's GDS from layout/ramp_core.tcl and
doc/ramp_core_layout.png), `make phase-noise` (the model bench at slow and build/phase_noise.png),
`make plots RUN=... NAME=...` (the committed plots of doc/ from one signoff run's spec folder, with
the run's name in each title),
`make lock-whole` (the lock bench with the whole transistor loop outside CI: typical and slow
side by side, 40 and 33 minutes, then fast at reltol 1e-4, 62 minutes and over 6 GB), `make seeds` (the ramp bench over 100 mismatch seeds at typical on the extracted core,
outside CI; its command took 92 minutes with five workers beside other runs, on the drawing before
the dead-state release), `make seeds-corners` (50 seeds at slow and 50 at fast, outside CI; not run
yet), `make tuning` (vco
bench at the three corners and the tuning-curve plots in build/), `make model-params` (the model bench at each
corner, writing the parameter sets of the logic bench and the lock bench's presets), `make
logic-lint`, `make logic-reset` and `make logic-bench`, `make flow` (the logic through the stock
OpenROAD flow at slow and fast, about 3 minutes), `make clock_buffer_toggles` (regenerates the
seeded gate_en toggles of the clock buffer bench) and `make signoff` (the whole sign-off run, as CI
does it). The CI run of commit 8f505ad on a clean clone took 65.5 minutes on 8 cores
(nproc = 8) and 409 CPU-minutes, over the 60 minutes that the whole run must stay under. The spec
check of signoff/alyramp.toml took 50.9 minutes and its faults 13.5, and signoff/ramp_core.toml,
which runs beside it, 9.4 and 5.4. The machine's load, sampled every 30 s, averaged 9.8 and peaked at
23.7; for its first 7 minutes the benches of a stopped run of the commit before still shared the
machine. The benches ran at most two ngspice processes each and never reniced. The run is bound by
its CPU time, and cutting it is open.
The ramp bench takes about 4 minutes a seed on the extracted core. tools/results_table, which writes the datasheet's results table from a run, needs python3
(3.11 or later).

## Contents

| folder | contents |
|---|---|
| cells/ | one subcircuit a block, and alyramp.spice, the top level |
| layout/ | the ramp core's layout, a Magic Tcl script |
| rtl/ | alyramp_ctrl, the control logic (SystemVerilog) |
| flow/ | the logic's run through the stock OpenROAD flow: settings, constraints and the report reader |
| tb/ | the logic's reset test (Icarus), its bench closed around the loop model (Verilator) and the check that the asynchronous inputs meet flip-flops first (Yosys) |
| benches/ | ngspice decks and scripts of the blocks and of the whole IP |
| model/ | the event-driven loop model around the Verilated logic, and the jitter estimate (C++17) |
| measure/ | the measurement code (C++17): edges, phase error, edge spacing, gap, tuning and spur |
| tests/ | tests of the measurement code and the model, tests/cases (own inputs) and tests/faults (deliberate test bugs) |
| signoff/ | the configurations (alyramp.toml for the IP, ramp_core.toml for the drawn ramp core), the copy of the locked limits, and the pending list |
| doc/ | datasheet, design review, design failures and plots |
| tools/ | set-up, the generator of the datasheet's results table, and the layout plot |
