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
kit resistors and capacitors), from the named bench in the sign-off run that CI makes
(`signoff run signoff/alyramp.toml` on a clean clone of commit e4ee46d, 42 minutes on 8 cores). The
corners are those of the specification: tt 1.8 V 27 °C, ss 1.71 V 125 °C with high resistors and
capacitors, and ff 1.89 V -40 °C with low ones. Nothing is drawn or extracted yet.

| figure | limit | typical | slow | fast | bench |
|---|---|---|---|---|---|
| lowest band, lowest frequency (MHz) | at most 200 | 108.2 | 112.6 | 133.4 | vco |
| highest band, highest frequency (MHz) | at least 300 | 470.0 | 385.7 | 629.7 | vco |
| smallest band overlap (%) | at least 10 | 68.3 | 65.8 | 70.7 | vco |
| sampling-edge spacing, no mismatch (%) | at most 1.5 | 0.039 | 0.033 | 0.186 | ramp |
| sampling-edge spacing, worst of 20 seeds (%) | at most 1.5 (0.7 stretch) | 1.18 (seeds from 0.08) | | | ramp |
| non-overlap at 300 MHz into 1.2 pF (ps) | at least 120 | 289 | 224 | 345 | ramp |
| closed loop at divide by 4: phase-error spread, last 20 cycles (ps) | at most 50 | 1.46 | | | lock_typical |
| static phase error at divide by 4 (ps) | at most 150 at divide by 6 | 21.0 | | | lock_typical |
| power at 200 MHz, both phases loaded (mW) | at most 10 at 300 MHz | 5.11 | | | lock_typical |
| reference spur (dBc) | at most -35 (stretch) | -78.6 | -82.8 | -72.1 | pfdcp |

The spread of lock_typical comes from a noiseless transient, so it is no measure of random jitter. The
loop bandwidth, phase margin, cold start and jitter rows need the loop model, and static phase error,
power at 300 MHz and the lock at every corner need the lock bench at divide by 6. Neither is built yet,
so those rows stand open in signoff/pending with the logic, its flow, the drawn ramp core and the
faults. The pending list also holds the block rows missed at a corner, each with its figure. The
datasheet (doc/datasheet.rst) gives every row at every corner.

## Using it

The project needs ngspice, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the sign-off tool installed on
the machine. Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that everything that failed stands in signoff/pending.

On a fresh machine, two commands do all the set-up:

| command | what it does |
|---|---|
| `tools/setup && make lock` | the main job: builds the measurement code and runs the closed loop on transistors at typical (lock_typical), printing its figures and writing doc/lock_transient.png |
| `tools/setup && make test` | builds and runs the tests of the measurement code |

Other targets: `make tuning` (vco bench at the three corners and the tuning-curve plots) and
`make signoff` (the whole sign-off run, as CI does it). A whole run takes about 40 minutes on 8 cores.
The closed loop alone takes about 20 minutes of one core.

## Contents

| folder | contents |
|---|---|
| cells/ | one subcircuit a block, and alyramp.spice, the top level |
| rtl/ | alyramp_ctrl, the control logic (SystemVerilog) |
| tb/ | the logic's reset test (Icarus) and its bench closed around the loop model (Verilator) |
| benches/ | ngspice decks and scripts of the blocks and of the whole IP |
| model/ | the event-driven loop model around the Verilated logic (C++17) |
| measure/ | the measurement code (C++17): edges, phase error, edge spacing, gap, tuning and spur |
| tests/ | tests of the measurement code and the model, tests/cases (own inputs) and tests/faults (deliberate test bugs) |
| signoff/ | the configuration, the copy of the locked limits, and the pending list |
| doc/ | datasheet, design review, design failures and plots |
| tools/ | set-up, and the generator of the datasheet's results table |
