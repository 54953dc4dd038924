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
                         alyramp_ctrl (logic, not built yet): sequencer, band search, lock, gates, registers
bias: beta multiplier with start-up, nbias and vmid = vdd/2 for every block
```

## Results

Every figure below comes from the schematic (transistors with junction areas and estimated wire loads,
kit resistors and capacitors), from the named bench of `signoff sim` or `signoff run`. Nothing is drawn or
extracted yet.

RESULTS_TABLE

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
`make signoff` (the whole sign-off run, as CI does it).

## Contents

| folder | contents |
|---|---|
| cells/ | one subcircuit a block, and alyramp.spice, the top level |
| benches/ | ngspice decks of the blocks and of the whole IP |
| model/ | the measurement code (C++17): edges, phase error, edge spacing, gap, tuning and spur |
| tests/ | tests of the measurement code, with tests/cases (own inputs) |
| signoff/ | the configuration, the copy of the locked limits, and the pending list |
| doc/ | datasheet, design review, design failures and plots |
| tools/ | set-up |
