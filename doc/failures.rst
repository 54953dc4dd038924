Design failures
===============

Each failure met while the blocks and benches were brought up, with its cause and the fix taken.

bias
----

Supply current rang by 13 uA with en low
   Trapezoidal integration rang on capacitors driven by ideal bench sources. The bias bench uses
   gear integration, and the off current now reads 1.3 nA.

vmid sat 0.92 mV low
   The on-resistance of the top switch of the divider unbalanced it. A matched nfet switch at the
   bottom brings the error to 0.03 mV (w = 1 overcorrected to +0.94 mV, so it is w = 2).

Start-up took 0.3 us
   The first kick ran into nbias, and the start-up loop held nbias near 0.64 V, so pbias with its
   1.1 pF of user gates slewed slowly. The kick now pulls pbias straight down, which brings
   start-up to 170 ns at typical with a brief current overshoot.

loop_filter
-----------

C1 came out 27.4 pF
   The MIM model is 2.0 fF/um2 on (w + 0.15)(l + 0.15), not a flat 2.06 fF/um2. The capacitors
   are sized from the model's own equation.

Precharge divider offset of 1.7 mV
   The 20 ohm of the switch in the bottom leg. The bottom leg is shortened by that much.

Precharge offset up to 4 mV with mismatch
   Narrow divider legs (w = 1.41). They are w = 2.85, and the worst of five seeds is 1.95 mV.

pfd
---

Reset pulse of 450 ps
   The first reset chain of three long-channel inverters was far too slow. Two short inverters and
   a driver give 221 ps at typical.

Reverse dead zone (gain 1.21 near zero error)
   The four-input reset NAND loaded the arm node of the late side and kicked it back, and reset
   came before the three-stack output gate had settled. A light NAND2 on each side into a NOR2 with
   swapped stacks, wider output pfets and a stronger reset driver bring the gain to 1.03.

Complement skew of 14 ps
   A weak pfet in the inverter of the complement path made upb late. It is resized to 0.8/2.4 um
   for 8.5 ps.

Reset pulse of 283 ps and complement skew of 12.2 ps at slow
   The reset chain and its release were slow, and at slow the pass path of each output lagged its
   inverting path. A stronger delay chain alone gave 272 ps, narrower latch pfets in the output
   NAND3 lengthened the pulse to 290 ps, and a faster pass gate and up driver gave 235 ps with
   13 ps of skew. The devices were then sized from the measured effect of each of the eight output
   devices on pulse and skew, with a wider reset pfet in the output NAND3. The pulse is 187, 238
   and 156 ps at typical, slow and fast, the skew at most 2 ps, and the dead-zone gain 1.007 to
   1.028.

charge_pump
-----------

No single input pair covers 0.5 V to vdd - 0.5 V
   The nfet threshold rules out an nfet pair at 0.5 V and the pfet threshold a pfet pair above
   0.65 V. Both amplifiers have complementary input pairs summed into one output.

Servo could not drive the up-source gate
   Its output nfet entered triode at high vctrl. The up-source gate is a pfet diode fed by a fixed
   copy and a trim current from a long nfet that the servo drives.

Up current 18.6% high
   The replica resistor returned to the dummy node, which sits 60 to 100 mV off vctrl while the
   buffer carries a one-sided current. It returns to vctrl, and to the dummy node only while cal is
   high.

Servo loop unstable (-20 degrees of phase margin)
   Too many poles between 10 and 30 MHz. Quarter-current stacked tails, lighter loads and 2.7 pF
   with a 9 kohm zero give 61 to 72 degrees.

Ratio trims 0.5% short
   The narrow-width effect of 1.0 um trim legs. They are 1.16 and 1.21 um.

Pump capacitance on vcp
   The pump puts about 0.25 pF on vcp against 0.1 pF assumed when C2 was sized. The drawn C2 is
   reduced from 385 fF to 235 fF, so that C2 with its parasitics stays near 0.5 pF.

clock_buffer
------------

A single enable latch lost disables
   With one latch open while in was low, gate_en falling 200 ps before in rose was lost, because
   the latch could not charge the gate input in time and the keeper restored the enable. A stronger
   latch only moves the setup race and can start a runt. The enable is sampled by a latch open
   while in is high and passed on by a second latch open only while in is low, so it takes effect
   one to two phase cycles after gate_en moves.

Pulses 65 ps narrow
   The series pull-up of the gate and a weak output pfet slowed the rising edge. Wider gate devices
   and output pfets (100 um) bring the width error to 5 ps.

Falling edge of 89 ps at slow
   The output nfets were sized for typical only. A stronger output stage gives 54, 73 and 40 ps at
   typical, slow and fast against 80.

Sample latch at random after power-up
   With en low the sample latch is never clocked, so its state after the supply ramp was whatever
   the simulator settled on, and a first pulse could pass with gate_en low. A timer on a 50 fF MIM
   capacitor clears the latch while en is low.

Gate check tests blind to three faults
   The first tests of the gate rule could not tell a 10% width tolerance from 20% or 5%, a swapped
   -100/+300 ps aperture, or a last pulse cut off by the end of the data. Mutated copies of the
   check showed it. The tests now have a 15% wide and a 7% narrow pulse, gate edges 200 ps either
   side of the fall, and a file that ends 200 ps after the last fall.

Gate toggles changed by the port to C++
   std::mt19937 seeds differently from the generator that wrote the deck's toggle pattern, so a
   plain port would have changed the pattern. The C++ generator follows CPython's seeding, 53-bit
   fractions, bounded draws and shuffle order, and a test holds it to values typed in from Python.

ramp_core
---------

Latch delay of 1.02 ns at typical (1.57 ns at slow)
   The first latch's ramp inputs were NAND inputs with a weak long nfet (w = 1, l = 2, for the
   2 um2 matching rule) in the series stack and a pfet that turns on only about 1 V below vdd, so
   the latch fired about 0.5 V below its DC threshold on a 0.6 V/ns ramp. The oscillator gave
   210 MHz at 120 uA instead of 300 MHz.

   The ramp inputs now drive a skewed threshold inverter each (pfet w = 13.3, l = 0.15 and nfet
   w = 2, l = 1, both 2 um2), followed by a NOR that restores the polarity, so both NAND latches are
   built from short devices. The latch delay from the 60 and 200 uA fit is 315 ps at typical and
   372 ps at slow, and 300 MHz comes at 124 uA.

Ramp start held back by the pass device
   The pass nfet to vdd stays on until the other phase falls, one NAND delay after the discharge
   switch turns on. At equal widths it took half the sink current at the start of every ramp. The
   discharge switch is twice the pass device (w = 4 against 2, later w = 6), which cut the slow
   latch delay from 453 to 372 ps.

Sinks in triode with a weak pass device
   A pass device of w = 1 flattered the delay fit (251 ps at slow) while the idle sinks fell to
   0.3 to 0.46 V. It went back to w = 2.

Gap of 155 ps at slow
   A three-stack of w = 3 in the second latch made the falling edge of p late. It is w = 8, for
   293 ps at slow and 300 MHz at the p outputs.

Sense pfet of 6 um2 at l = 0.25 lowers the threshold and loads the ramp
   w = 24, l = 0.25 with the sense nfet unchanged (w = 2, l = 1) cuts the threshold sigma from
   3.1 to 1.9 mV at typical (DC sweep of 200 mismatched instances), but the static threshold at
   slow falls from 1.04 to 0.93 V and the gate loads the ramp. The ramp_core bench at slow gave
   436 ps of latch delay (371 before), 167 uA for 300 MHz (127 before) and 130.6 MHz at 60 uA
   (162.8 before). Two fingers with a shared drain gave 422 ps and 164 uA.

Weak sense nfet leaves the sense node high through the reset
   A long sense nfet (w = 0.5, l = 4) would have raised the threshold, but the sense node then
   stays high for about 3 ns after the ramp reset, so the other side's set input is still low
   when its ramp crosses. At 120 uA and slow the oscillator ran at 190 MHz with the ramps down
   to 0.1 V. w = 1, l = 2 stopped at 200 uA, and w = 1.42, l = 1.42 left a gap of 99 ps at slow.
   The sense nfet stays at w = 2, l = 1.

Latch delay of 391 ps at slow with the larger sense pfet
   This is the third attempt at the latch delay. The ramp now crosses the static threshold about
   320 ps before the sense node reaches mid-supply (slow, 120 uA), against 226 ps with the former
   pfet, and the four gates behind it take about 225 ps. Sizing those gates gave a few ps each on
   the ramp_core bench at slow: set nfet w = 6 with a w = 2 pull-up 413 ps, NAND input stage at
   w = 10, 10 and 14 412 ps, discharge switch w = 6 407 ps, all three 391 ps (from 422). A
   three-stack of w = 12 in the output NAND gave 445 ps, and a sense nfet of w = 3 gave 386 ps
   but needed 170 uA for 300 MHz. The row stays at 391 ps against 350 at slow (317 typical,
   245 fast). Closing it needs a faster threshold stage, not sizing.

Range lost to the sense gate
   With the 6 um2 gate, 300 MHz needed 164 uA at slow instead of 127 uA, and the vco bench at
   slow gave 314 MHz at the top band (386 before). The MIM capacitors went from 8.6 to 7.2 um
   square (152 to 107 fF), which brings 300 MHz back to 127 uA at slow and the top band to
   380 MHz.

Edge spacing over 20 seeds barely moved with the sense devices
   On the same 20 seeds of the ramp bench at typical the mean went from 0.507 to 0.432% and the
   worst from 1.428 to 1.355% (seed 20 both times), so the implied sigma is about 0.54% against
   0.4%. The sense pfet was not nearly the whole spread. On seed 20, with the kit's mismatch
   switched off in one group of devices at a time (scratch copies of the kit models), the figure
   fell to 0.85% without the threshold cells, 0.85% without the ramp cells' switch, reset and
   pass devices, 0.99% without the sink units, and 0.31% without every ramp_core device but the
   sinks. The latch NANDs and the clock buffers changed it by under 0.06%. Within those groups
   the sense devices alone gave 0.81% and the pass devices (w = 2, l = 0.15) alone 0.81%. A pass
   device of w = 4, l = 0.3 gave 1.00% on that seed but 412 ps of latch delay at slow, and was not
   taken without a 20-seed run.

Latch delay of 466 ps at slow on floorplan wire loads
   The wire loads were estimates of 1 to 5 fF a net, below what the devices' own strips carry. With
   loads from a floorplan estimate of a compact drawing (20 fF on phase and phase_b, 10 beyond each
   ramp capacitor, 15 on each sink, 5 on set, 6 on sense, 9 on p1 and p2, 10 on en and en_b), the
   two-level latch gave 466.2 ps at slow, a gap of 248.4 ps and 137.2 uA for 300 MHz. Each ramp's
   threshold now drives one NAND latch level directly, which gives 276.4 ps at slow (254.3 typical,
   198.1 fast) on the same loads.

Set pulse outlasting the other ramp's crossing
   With one latch level the set input stays low until its own ramp is reset, and at 200 uA the other
   ramp crossed before it rose, so both phases stayed high. A 1/0.15 nfet on each sense node, gated
   by the phase that resets its ramp, ends the set pulse at that reset.

en parking the single latch level with both phases high
   Pulling set low on one side alone leaves the latch in its second stable state (both ramps at 0 V,
   both set inputs low, both phases high). en low now pulls set_a low and holds set_b high through a
   stack under the set nfet, so every latch rests with its phase low. Both threshold sides carry
   both stacks, so they load and switch alike. A start-up case from both oscillator ramps at 0 V is
   a row of the ramp_core bench (8 to 9 edges in 20 ns at every corner).

Pass device of w = 2, l = 0.3 not taken
   It gave a smaller fitted latch delay, but its W/L is that of the w = 1 pass device that earlier
   let the idle sinks fall out of saturation, and the sink voltage was not checked with it.

Larger sink and master units did not help matching
   Over six seeds of a scratch copy of the ramp_core bench at typical, 24/6 units gave an edge-spacing
   RMS of 0.50% against 0.44% with the 16/4 units, so the 16/4 units stay. Over the 20 seeds of the
   ramp bench at typical the one-level core gives an RMS of 0.55% and a worst of 1.14% (seed 20),
   still above the 0.45% the budget allows for its sigma.

One-level latch held back from the release
   The one-level latch met every row of the drawn core's configuration in the CI run of commit
   f486474 (extracted latch delay 296, 329 and 236 ps, gap 378, 340 and 415 ps). In the same run the
   lock bench at fast compared the model with the whole loop's ten transistor cycles and found 38%
   against the 20% row (3.6% against the settling run): the transistor cycles started 0.049% fast
   after the pre-roll and corrected 29 of their 100 ps of start error, the model started at that
   offset 67. With the two-level latch the same comparison gave 4.6% at a 0.015% offset. Two
   transistor runs of the ten cycles with the vctrl preset 1.4 and 2.8 mV lower (ngspice on the CI
   run's fast deck) moved the pre-roll fb period from 19990 to 20182 and 20192 ps, about twenty times
   what the oscillator gain gives, and the error then grew to 775 and 817 ps, so the ten cycles
   start from a state that the pre-roll has not settled, not from a trimmable offset. The
   schematic, benches and drawing of the one-level latch stay in the history, and the released core
   is the two-level latch until the comparison is understood. The cause was found later (model,
   "Ramp fit read 0.4% short with a step of a hundredth of a cycle", and lock, "Ten transistor cycles
   started 0.26% slow at fast"), and the one-level latch and its drawing are released.

Pass devices carrying most of the edge-spacing spread
   On the released extracted core at typical and 134 uA (285.8 MHz), over seeds 1 to 10 of a scratch
   copy of the ramp_core bench's 300 MHz run, with the kit's mismatch zeroed in every group but one
   (the random draws kept in place, so each device keeps its own values), the pass devices alone
   gave an edge-spacing RMS of 0.456%, the sense pfets 0.235%, the sinks and master 0.137%, the
   latches, buffers and enable 0.146%, and the sense nfets, switches, resets and ramp capacitors
   under 0.1% each, against 0.389% with every device mismatched. Per seed the offsets add, and the
   variance shares of the sum are about 68% pass, 18% sense pfet, 8% sinks and 5% the rest. The pass
   device sets the idle sink node about a threshold below vdd, and the switch shares that node's
   charge with the ramp, so its threshold (about 11 mV of sigma at w = 2, l = 0.15) moves some 50 fF
   of sink node and wiring by the same voltage.

Ramp revision attempts, schematic with wire loads
   These ran on scratch copies of the ramp_core bench at slow (ss, 1.71 V, 125 C), where the
   released schematic gives 309 ps of latch delay, 129.9 uA for 300 MHz, a gap of 344 ps and 9
   start-up edges.

   - Sinks straight on the ramps, no switch or pass (reset w = 4): the reset pfet carries the sink
     current while the ramp idles, which left the ramps 143 to 223 mV below vdd, and at 120 uA the
     oscillator fell into the dead state after the first reset.
   - A cascode between each sink node and its switch, with the pass on the node between (ideal gate
     voltage): 290 ps and 129.5 uA at 1.5 V, but with the pass at w = 2 that node idles at 0.64 V at
     slow (0.55 V in a phase generator), so the cascode sits in triode while idle and the sink node
     still follows the pass. At typical and 1.4 V the cascode holds (0.23 V across it while idle),
     and 20 seeds of the schematic gave an RMS of 0.352% against 0.447% (different draws, 276 MHz).
   - The same with a low-threshold pass: 350 to 368 ps and 136.7 uA, since the stronger pass takes
     more of the sink current while both phases overlap.
   - The same with a pass of w = 4: 386 to 402 ps and 135.5 uA, for the same reason.
   - A pfet pass gated by its own phase, which has no overlap: at typical the node idles near vdd and
     has to fall about 0.6 V before the switch conducts, which cost 8% of frequency.
   - No switch or pass, the cascode's drain on the ramp and a reset pfet of w = 12 that holds the
     ramp against the sink current (30 to 57 mV below vdd): 276 to 286 ps and 134 uA, but the
     start-up case failed at a cascode gate of 1.5 V (0 edges, 9 at 1.4 V). At en's release the
     phase rises before the en_b side lets set_a go, and ramp_a crosses while set_a is still held.
     With the latches' hold side released by en_d, an inverter of en_b, the start-up case gave 9
     edges at 1.4, 1.5 and 1.6 V.

   That last arrangement was drawn (branch ramp-cascode, commit eefbde0): w = 16 cascodes and
   w = 12 resets in place of the switch and pass, 7 um MIM squares, the cascode gate at 0.83 vdd
   from six equal xhigh_po segments (about 10 uA) with a w = 16, l = 8 nfet of 1.1 pF on it, and
   en_d. It passes DRC and LVS (13,201 um2 against 12,260). signoff sim of the ramp_core bench on
   its extraction gave latch delays of 235, 285 and 206 ps at typical, slow and fast (296, 329 and
   236 released), 136.9, 133.0 and 134.5 uA for 300 MHz (141.5, 135.8, 138.7), gaps of 399, 356 and
   429 ps and 9 start-up edges at every corner. The ramp bench's 20 seeds at typical on it gave an
   RMS of 0.435%, a worst of 0.709% and one seed over 0.7% (0.558%, 1.093% and five released), so
   the pass devices' share is gone but the RMS is still above the 0.4% aimed at. The model, the
   kept parameter sets and the benches have not been refit to it, and it has not been through CI.

Both phases high in the dead state at slow
   With en high, both oscillator ramps below threshold is a stable state of the one-level latch:
   both set inputs low and both phases high, so every ramp discharges and both phase generators
   drive their p outputs high. At slow the pass devices lift the ramps only to about 0.64 V, below
   threshold, and the state holds. A case of the ramp_core bench starts every ramp at 0 V with en
   held high at 200 uA. On the released schematic p1 and p2 were both at the supply from the start
   at every corner (dead_overlap_pct 100 to 101%), and at slow the oscillator never ran again (0 phi
   edges from 10 to 30 ns, 7 and 9 at typical and fast).

   Each p output now comes from an inverter on its phase generator latch's complement side, which
   is high whenever both ramps of that cell are below threshold, so a phase generator in the dead
   state drives its phase low. A weak NAND of phase and phase_b, with an l = 2 foot so that the
   normal overlap of one gate delay does not reach its output, turns on a pfet on each oscillator
   ramp, which lifts both ramps above threshold until the latch falls to one side. On the schematic
   with wire loads the case gives 0.01 to 0.06% of the supply as the highest level both phases
   reach together and 6 to 9 phi edges at every corner and at the slow-and-cold crossing. The lifts
   were w = 4 first (133.3 uA for 300 MHz at slow against 131.7 released, 177.4 against 175.4 at the
   crossing); at w = 2 they still release the core at 200 uA at slow and at the crossing, for
   132.6 and 176.6 uA. The output inverter lengthens the gap at slow from 344 to 390 ps.

Cascode with a replica bias, schematic
   The cascode arrangement of "Ramp revision attempts" was rebuilt with its gate from a diode of a
   sixteenth of a sink unit's W/L (w = 1, l = 4) fed with a quarter of the unit current through a
   pfet mirror from a quarter sink unit, so that the gate sits about a threshold plus twice the
   unit's overdrive above vss and follows current and temperature. It has no resistor. A 1.1 pF nfet
   holds the gate, which moves by about 7 mV as the ramps switch. w = 16 cascodes, w = 12 resets,
   7 um MIM squares and the dead-state release above (lifts of w = 4 at typical and slow, w = 2 at
   fast and the crossing), on the ramp_core bench with wire loads:

   ======================  =======  =======  =======  ===================
   figure                  typical  slow     fast     slow, 1.71 V, -40 C
   ======================  =======  =======  =======  ===================
   latch delay (ps)        228      308      173      265
   current for 300 MHz     138.1    135.1    131.7    170.7
   gap (ps)                435      392      461      422
   sink drains' lowest
   level (mV)              207      260      193      95
   sink unit vdsat (mV)    322      408      247      282
   ======================  =======  =======  =======  ===================

   The lowest levels in that table are taken over whole cycles, so they are the phase generators'
   sink drains after their ramps have crossed, when the 1.5 times ramp goes on down until its phase
   ends. Over seeds 1 to 10 of the ramp bench at typical on the schematic with wire loads (signoff
   sim --schematic, the edge spacing read from each seed's waveforms by alymeas phases), the cascode
   core gave a root mean square of 0.237% of a half-period, a mean of 0.193% and a worst of 0.438%,
   against 0.424%, 0.390% and 0.632% for the switch and pass core with the dead-state release on
   the same seeds.

Phase generator sinks out of saturation at the crossing
   Sampled where each ramp trips (a latch delay before the edge it sets), the schematic's sink
   drains sat 73, 24 and 123 mV above the unit's vdsat at typical, slow and fast, but the phase
   generators' 1.5 times sinks, which share the w = 16 cascode size, came to 259 mV against 285 mV
   at the slow-and-cold crossing, where the sense pfet trips only at 0.37 to 0.41 V. Those two
   cascodes are now w = 24 (six fingers), the oscillator's current density, which brings their
   drains to 281 mV there, level with the oscillator's, at no cost in latch delay. The cascodes
   moved to the top level of the core beside their sink units for that. At that crossing every sink
   unit still ends its ramp about 10 mV inside triode, because the whole stack of sink, cascode and
   trip level has about 0.4 V to fit in.

Cascode core drawn, 300 MHz at 176 uA at the crossing
   The drawing keeps the floorplan. Each cascode takes the columns of the switch and pass it
   replaces, in fingers of 4 um that share their drain on the ramp, and the w = 24 pair grows into
   the row's outer margins. The resets are two fingers of 6 um, en_d comes from an inverter beside
   the enable inverter, the bias sits in the sink row beside the master, and its 1.1 pF bypass under
   the right dummy capacitor. vcas takes its own track below the sink tracks, since on the spare
   track beside phase it loaded phase alone (44.8 against 40.8 fF on phase_b). The area is 12,263
   um2 against 12,260. With 7 um MIM squares the extraction needed 176.0 uA for 300 MHz at the
   slow-and-cold crossing (signoff sim of the ramp_core bench at slow with temp = -40), 2.2% below
   the 180 uA the band DAC reaches, so the squares are 6.8 um: 170.3 uA there, and 137.0, 134.0 and
   133.2 uA at typical, slow and fast.

Shares of the cascode core's edge-spacing spread
   On the schematic with wire loads (7 um squares) at typical and 140 uA, over seeds 1 to 10 of a scratch copy of
   the ramp_core bench's 300 MHz run, with every device outside one group given mult = 1e12 (which
   divides only its mismatch term, so every device keeps its own random draw), the signed offset
   between the two half-periods had an RMS of 0.269% with every device mismatched. The groups alone
   gave 0.175% for the sense pfets, 0.100% for the sink units and master, 0.070% for the latches,
   buffers, enable and release, 0.047% for the ramp capacitors, 0.042% for the resets, 0.029% for
   the cascodes, 0.026% for the sense nfets and 0.020% for the cascode bias. As shares of their
   summed variance that is 60% sense pfets, 20% sinks, 10% the latches and the rest, 4% capacitors,
   3% resets and under 2% each for the cascodes, sense nfets and bias. The pass devices' 68% is
   gone. The sense pfet's threshold now sets the spread, and its gate is the ramp, so a larger sense
   pfet trades against the ramp capacitor and the latch delay. The seeds were not rerun on the
   extraction.

Edge spacing of 0.2% without mismatch on the cascode drawing
   The extraction gives 0.194, 0.226 and 0.207% at typical, slow and fast on the ramp_core bench
   (0.069 to 0.124% on the drawing before), and the ramp bench 0.301% at typical at phi1 and phi2.
   The p2 fall comes 0.197% of a half-period early after the p1 fall in every period. 0.5 fF more on
   vco_b or on pg1_a moves it by a further 0.12 and 0.17%, so the offset is about 0.6 fF of
   effective ramp load. The ramps' own totals differ by only 0.1 fF, and 1.2 fF more on phase_b
   changed nothing. Their couplings to switching nets differ: pg2_a couples 0.18 fF to the dummy
   buffer's output, pg1_a 0.27 fF to en_d instead, and vco_a 0.48 fF to release_b against vco_b's
   0.20 fF to release_b and 0.27 fF to release_f. Over the 13 of 20 ramp bench seeds at typical that
   finished within 18 minutes on a machine loaded to about 20 (signoff sim, seeds 1 and 9 to 20),
   the edge spacing had an RMS of 0.464% and a worst of 1.175% (seed 15, 1.116% at 200 MHz), so
   the offset takes a large part of the spread. Moving only pg2_a's coupling to dummy_out onto vss
   in a copy of the extraction took the offset to -0.097%. The drawing now has vss columns at the
   outer edges of the end cells, between pg2_a's columns and the dummy inverter and in the same
   place beside pg1_a, and between each lift's ramp column and the release nfets. The enable tracks
   of the latch row run across all three cells, so pg2's latch nets cross them as pg1's do (their
   loads differed by up to 0.56 fF), and the phase tracks sit one track nearer the ramp, which
   halves the difference in length between the reset and clear gate columns of the two halves.
   signoff sim then gave 0.052, 0.073 and 0.061% at typical, slow and fast and 0.082% at the
   slow-and-cold crossing. Matching the remaining phase couplings exactly in a copy of the
   extraction made the offset worse (-0.05 to -0.075%), so a smaller source of about -0.05% is
   still unknown and partly cancelled.

vtoi
----

Fine converter could not reach vctrl = 0.5 V
   An nfet Vgs of about 0.6 V pulled the source of a degenerated pair to ground. The converter is
   two grounded-resistor followers with their bodies tied to their sources, and a pfet mirror
   returns the vmid side to the summing node.

Fine converter curved at 0.5 V (6.1%)
   The w = 40, l = 1 followers needed too much Vgs. At w = 80, l = 0.5 (the same gate area) the
   deviation is 4.7% at typical.

No room for the band DAC under a pfet diode master
   A degenerated pfet diode sits near 0.4 V with its 1.1 V Vsg. The master is a diode lifted by an
   nfet follower, with its dominant pole on the summing node.

Band 0 current 39% high at slow
   At low codes the summing node rose above the source of the flip copy, so the vmid side of the
   fine converter was not subtracted. A wider follower and 0.2 V of degeneration in the flip units
   bring it to 44.8 uA.

vmid noise at -95 dBc/Hz with the real bias
   The noise bench had a 98 kohm stand-in for the bias cell's 194 kohm vmid divider. vmid enters
   itune twice in phase, through the reference branch and the fine converter. With the bias cell
   itself in the bench, the band sinks now take their gate from a line filtered by 4 Mohm and
   5 pF, bypassed while en is low and briefly after en or a band bit changes, and the fine current
   reaches itune through its own mirror. The figure is -104.9 dBc/Hz at slow.

Fine converter 6.15% off a straight line at fast
   At -40 C the fine converter's nfet runs out of gate drive near vctrl = 0.5 V. Three attempts
   did not meet 5%: its own output mirror (6.12%), a channel of l = 0.25 (7.37%), and twice the
   width (5.005%, still over the limit, with twice the gate load on the converter). The row stays
   open with 6.15%.

ramp_core layout
----------------

0.56% edge spacing from unequal sink wires
   The first clean layout gave 0.56% edge spacing at typical against 0.006% for the schematic
   (signoff sim ramp_core, extracted). Each sink net had its own track in one channel, so the
   oscillator's two sink nodes carried 22 and 27 fF and the phase generators' differed by up to
   2.6 fF. A sink node shares its charge with the ramp as the switch closes, so its wire shifts the
   ramp's end. Each sink track now lies between two vss tracks, mirrored cells get mirrored track
   spans, and the sink drains face the row's centre: 29.7 against 29.4 fF, and 0.07% at typical.

Slow corner out of range with top-aligned rows
   With the resized latch (sense pfet 24/0.25 in two fingers), the layout whose pfets hung from the
   vdd rail and whose nfets stood on the vss rail gave 96 fF on phase, 27 fF on each ramp and 28 fF
   on first. At slow the oscillator topped out near 272 MHz and the ramp_core bench failed its
   measure. Standing every device against the channel shortened the gate and drain columns, and an
   empty track on each side of phase and phase_b removed most of their coupling: 60 fF on phase,
   21 fF on each ramp, and the slow run reaches 303 MHz at 200 uA.

Latch too slow on the extracted core
   The first clean drawing carried about ten times the estimated wiring (60 against 5 fF on phase,
   21 against 3 on each ramp, 22 against 2 on first). Extracted, its latch delay was 434, 812 and
   327 ps at typical, slow and fast (schematic 317, 391 and 245), 300 MHz needed 164, 186 and
   154 uA, and at slow the phases overlapped by 138 ps. An nfet and a pfet on one gate net now
   share a slot across the channel, with one drain column where the drains are one net, so a half
   cell takes 12 slots instead of 21 and the row is 135 um long instead of 216. The wiring fell
   from 1412 to 1105 fF (phase 49.5 fF, each ramp 19 fF, first 19 fF): 417, 742 and 320 ps, 161,
   163 and 152 uA, and at slow the phases still overlap by 65 ps. The kit generator's fingers
   are not joined, so the wide devices are single fingers with long diffusions, and every latch
   net still runs to one shared channel; the next revision must fold them and keep each latch
   beside its own ramp. The drawn core is not yet in the loop's transistor rows, which still
   simulate the schematic core.

Metal1 spacing beside the long sense nfet
   In the first paired drawing the 1 um channel of the sense nfet put its source strap 0.11 um from
   the switch's drain strap in the next slot (m1.2 in both DRC decks). The sense nfet now shares a
   slot with the second sense pfet finger, next to the set nfet.

Latch internal nets shorted to phase_b
   In a slot that holds an nfet and a pfet, the nfet's column runs up to its track and the pfet's
   down to its own, so a track order with phase_b below the shared NAND middle track merged phase,
   phase_b and the NAND middles in LVS. The script now checks every pair of columns at one x before
   it writes the GDS and stops with the two net names.

Sink drains opened by partial contact coverage
   Drawing every transistor with 30% source and drain contact coverage, to shorten the metal1,
   left the sink units' drain contacts short of their taps, and LVS found 30 unmatched nets. The
   kit generator's full coverage is kept.

Overlapping phases read as a gap of one period
   The ramp_core bench looked for the rise of p2 after p1 had fallen to 10% of the supply, so phases
   that overlap gave the next period's edge, and 3132 ps of gap at slow on the extracted core. Each
   rise is now looked for from a quarter period before the other phase falls, and that run reads
   -138 ps.

Sink nodes of three cells merged in the compact drawing
   Each cell's sink column from the ramp row down to its sink track crossed a sink unit's drain
   column at the same x, which merged pg1_sink_a and vco_sink_a in LVS. The script's column check
   now includes the sink drain columns, and the sink column moved to the last column of its slot.

Metal1 spacing and area at the far gate contacts
   For two fingers or more the kit generator alternates gate contacts between both ends, and the far
   pads sat 0.11 um from the rails and below the minimum metal1 area. The rails moved 1.1 um from the
   rows, and the far pads are joined on metal1 above a poly bar that joins the fingers.

en shorted to phi
   At the left end, en's track ran over the phi buffer's drain column. The enable inverter now sits
   next to the en crossing column.

Phase at 44 fF on an 84 um spine
   Three cells side by side, each half a ramp row with its latch row above, gave a cell pitch of
   28.2 um. The phase tracks lay between the vss and vdd tracks, 49 fF, and an empty track on each
   side brought phase and phase_b to 43.6 and 44.9 fF, over the 20 fF the floorplan allows. With
   the two-level latch this drawing gave 387.5, 681.0 and 301.6 ps of latch delay and a gap of
   62.3 ps at slow.

divider
-------

Clock load of 24 fF
   The first sizing had 2.5 times the speed needed. Halving the clocked and first-stage devices
   gives 15 fF, and the divider still works at 750 MHz at slow.

Fast-clock rows at fixed rates behind a faster core
   The fast-clock rows ran at 480, 400 and 640 MHz chosen by corner name, and a faster latch raises
   the slow corner's top band to about 400 MHz. The divider is now clocked by the ramp core itself
   at band 15 and vctrl = vdd - 0.5 V through R3 and C3, and prints its rate (452.2, 380.0 and
   579.3 MHz with the two-level core).

Ramp bench repeated its whole search in every seed
   Each run probed twice, swept vctrl at 9 points for each target and swept all 16 bands, at about
   3 s a point at fast. The search now starts from the fit without mismatch, reads each run 75 ns in
   and extrapolates its settled rate (Aitken), searches bands from the MSB with single operating
   points and takes vctrl from one secant step: 3.9, 3.6 and 7.5 minutes a corner became 1.9, 2.6
   and 5.4, and 176 s a seed 134 s (signoff sim, two-level core).

Fault run at fast stopped before its fourth fb edge
   The divider_oscillator deck sized each run for the ratio it selects, so with the deliberate test
   bug of the circuit fault (divide by 5 and 6 swapped) the divide-by-5 run ended before four fb
   edges of a divide by 6 at fast, where the cascode core clocks the divider at 560 MHz. The deck
   quit with no figure, and the fault check, which needs the row to go from pass to fail, failed in
   the clean-clone CI run of commit 26fcaf5. Every run is now long enough for divide by 6.

Probe read 1% high at 55 ns
   At slow a 200 MHz run read 201.19 MHz at 53 ns against 199.26 MHz settled. Readings are now
   extrapolated from three two-period readings at 75 ns.

logic
-----

hold_gates left open by a loss of lock on the edge of its write
   Clearing the gate register on the write of hold_gates alone missed a loss of lock taken on the
   same edge, because the locked state's own clear reads the old hold_gates. The random-writes case
   of the logic bench found it (65 cycles with gate_en high and lock low in 1000 writes). Every
   cycle with hold_gates set and lock low now clears the gate register, and gate_en is masked by
   the same condition for the cycle between.

Setup missed at slow on phi's falling edge
   In the first flow run the phi toggles on the falling edge missed 620 MHz at slow by 0.037 ns,
   because dfrtn_1, the only falling-edge flop with a clear, has more clock to output and setup
   than dfrtp_1. dfrtn_1 is kept out of synthesis, so those registers are dfrtp_1 behind a clock
   inverter.

Removal missed at slow on the reset synchronisers
   At slow a clear's removal time (0.95 to 1.2 ns) is about a synchroniser's clock to output into
   eight clears, and hold slack was -0.137 ns. The resizer's delay cell is slower than the
   recovery slack allows and was never inserted. After the clock tree each reset net that misses
   removal gets a buf_4 behind its driver.

An or2 between the sample flops cost 0.21 ns
   Sampling up and dn through their own flops put an or2_4 (0.64 ns at slow) between the second
   sample flop and the combined sample, and setup slack at slow fell to -0.211 ns. The combined
   samples now hold the quiet level, so a nor feeds them, and slack came to +0.008 ns (+0.028 ns
   on the release, after a change of one gate in the clk_ref domain moved the placement).

Band two above the start after a drift
   The drift_in_lock case of the logic bench scales the oscillator current by three bands and back,
   and checked that the band returns within one of the start. With the parameter sets refitted on
   the drawing with the dead-state release (ramp charge 1.3% higher at typical), the band went 6 to 9
   and back to 8. The lock point at band 6 needs about 116.5 uA, 6.5 uA above band 6's current, and
   band 8 reaches down to 114.3 uA with vctrl at vlow, so after the drift band 8 holds vctrl inside
   the window and the tracking rightly stops there. On the sets before the refit the same case ended
   at band 7. The window's hysteresis allows up to about 1.6 band steps beyond the start, so the
   check's bound does not follow from the design. It stays in the bench as a listed miss, printed
   apart from the failures (listed_misses), and the old RTL gives the same result on the new sets.
   On the sets refitted on the cascode core the case goes 6 to 8 and back to 7, and the listed
   check is met.

model
-----

dc sweeps of 7.5 minutes under the sign-off settings
   A dc sweep of vctrl through the V-to-I needed gmin stepping at every point with the simulator
   settings that sign-off applies, and took 7.5 minutes at typical against 10 s without them. The
   fit drives vctrl with a 120 us triangle in a transient instead, about 8 s.

Half-periods 1.3% short
   Half-periods counted 15 ns after enable were 1.3% short, because the sink gate line (a pole of
   9 to 27 MHz) had not settled. Counting starts 3.5 time constants after enable, estimated per
   band from the measured band current.

Ramp fit deck of 286 s at fast
   At -40 C the ramp deck needed about nine Newton iterations a time point. Its runs are sized from
   the measured band currents and the gate line's settling, and three bands were fitted instead of
   four, which brought the whole model bench to 269 s at fast. The fit takes four bands again for
   the latch delay's second term (below).

Precharge resistance from the dc conductance
   Matching the dc conductance at vcp gave 11.7 kohm against about 3 kohm of real dynamics, and
   matching vctrl's rise failed because the model's hold settles vctrl in about 1 ns. The fit
   matches the rise of the C1 plate after cal, 2.2 to 3.3 kohm.

Start-up meter current ringing under trap
   The meter current of the V-to-I start-up run rang by 1.3% from step to step under trap, which
   made itune look unsettled. That run uses gear.

Bandwidth of 1.49 MHz at the low threshold
   The first threshold rows took the search band's current with vctrl at the threshold, which is
   off the target frequency and never a locked state. The rows now take the lock point after a
   drift, with the lock current kept and the fine gain taken at the threshold.

Model half-periods 0.6% short between the fitted bands
   The half-period was fitted as q/I + t_d with one latch delay, from bands 0, 8 and 15. The core's
   half-period does not fall as 1/I alone: over bands 0, 5, 10 and 15 at fast that form misses band
   5 by 8.3 ps (0.56%). At the lock point the model's oscillator was 0.5 to 0.6% faster than the
   transistors', so the lock bench started every corner off frequency by that much, and the
   correction gave its start a 50 to 60% overshoot and a tail still near 400 ps at the step. The
   latch delay now grows as 1/sqrt(I), the threshold inverter being slower on a slower ramp, and
   the fit takes four bands again: its largest residual is 0.36, 0.67 and 0.65 ps at typical, slow
   and fast (model bench, CI run of commit 056dd2c).

Ramp fit read 0.23% short at slow
   With the half-period fit exact at the measured bands, the lock bench still found the transistor
   oscillator 66 ps a fb period (0.33%) slow at slow at the model's lock point, while a settling
   run of the same V-to-I with the model's oscillator was within 9 ps. Starting the core kicks the
   sink gate line up by tens of mV, and at 125 C the half-period at band 10 still grew by 0.23%
   between the fit's count, 3.5 time constants of that line after en, and 100 ns, and by 0.04%
   more to 400 ns. The count now starts eight time constants after en.

Ramp fit read 0.4% short with a step of a hundredth of a cycle
   On the extracted one-level core the lock bench's ten transistor cycles at fast started 0.56%
   slow at the model's lock point (signoff sim of lock at fast). The ramp fit ran each band with a
   largest step of a hundredth of the guessed cycle, 37 ps at band 5 at fast, where the loop decks
   take 20 ps, and read four periods. Its band 5 periods scattered by 15 ps from one to the next and
   their mean was 0.4% short of a run with a step of 2.5 ps; a run of the fit's deck at band 6 and
   the lock point gave a half-period 0.43% longer than the model's. The fit now runs with the lock
   deck's 20 ps and reltol of 1e-4 and reads eight periods: at fast band 5 reads 0.02% short of the
   2.5 ps run, against 0.16% with the default reltol. A first try with a first step of 10 ps stopped
   on a time step too small at slow (band 5); the fit takes 20 ps for both.

jitter
------

Every noise probe gave the same spectrum
   Each ngspice noise run adds a spectrum plot and an integrated plot, and ``setplot noise1`` picked
   the first run's spectrum every time, so all seven tables held the sink sum and the estimate read
   16.3 ps. The deck now takes ``setplot previous`` after each run. With the right tables the slow
   estimate is 13.3 ps (model bench at slow, schematic).

Pump flicker noise scaled by the duty instead of its square
   The pump's on-state noise was weighted by the 1.2% reset-pulse duty at every offset. Slow noise
   passes a switched window as its mean, so it goes with the square of the duty, and only white
   noise with the duty. The pump fell from 2.2 to 1.5 ps and the total from 13.4 to 13.3 ps.

ISF transient with the whole tuning path took 10 minutes
   With the bias and V-to-I driving the core, one transient ran at 0.39 s of CPU per simulated ns,
   against 0.09 s for the core alone (slow). The ISF deck feeds the lock current from a bench
   source, and the V-to-I's noise, which reaches the core as sink current, is read by the noise
   deck with the gate line in place. The transient now takes about 1.5 minutes.

Trip-point sweep took 7 minutes
   Each point of the DC sweep that finds the threshold inverter's trip needs gmin stepping, and the
   sweep ran 2 mV steps over 1.4 V. 10 mV steps over 0.6 to 1.5 V, with interpolation of the zero
   current, bring the whole noise deck to about 70 s.

ngspice's ASCII raw file puts a blank line between points
   The noise table reader took it as a missing point line and refused every file. It now skips blank
   lines inside the values.

Kicks left a gap of 0.13 cycles on an extracted core
   The kicks are spaced from the fitted model's lock period. A trial on an early extracted core fed
   with the schematic's fit (band 10 current on a slower core) drifted its phases until a gap passed
   the 0.125-cycle limit, and the estimate failed as it should. In the model bench the fit and the
   kicks use the same netlist, so the period matches. On that extraction the kicks on the phase
   cell's ramp also left the p1 edges unmoved, and the estimate now fails in that case rather than
   print a near-zero phase-cell figure.

Kicks left a fifth of a cycle unkicked on the one-level core
   The kicks are placed on the model's cycle, and the one-level core at slow runs 0.2% off it, so
   24 kicks three cycles apart drifted by a sixth of a cycle and left a gap of 0.20 cycles on the
   oscillator ramp. Each net now gets 30 kicks at 1/24-cycle steps, 1.25 cycles in all.

Filter noise counted twice
   The sink runs hold the pump node, so they carry R3's noise through vctrl, and the filter run
   added the filter's resistors again. The sink runs now leave the filter out: 13.28 against
   13.35 ps at slow, the filter's part 1.28 against 1.83 ps.

lock
----

Settling judged from the pre-roll
   The lock measurement took its settling time from the first paired reference edge, a pre-roll
   pulse about 130 ps off, with a 5% band, and the bench never judged it. It now counts from the
   start error with a band of 0.5% of that error and fails when settling ends after the judged window
   begins: 74 cycles at typical and 104 at slow, against 130.

Ten-cycle comparison at the model's own rate
   Started at its own fb rate, the model differed from the ten transistor cycles at fast by 7.47% of
   their 100 ps start error. Started at their measured offset (0.0145% fast) it differs by 4.64%.

Whole loop at fast past 30 minutes
   The whole-loop transient at fast had not ended after 41 CPU-minutes with 150 edges, so the two runs
   remain at fast.

Whole-loop transient holds about 4.4 GB
   With five vectors saved, ngspice reached 4.4 GB at typical and 4.3 GB at slow. Three lock corners
   and lock_typical at once stay inside the machine's 24 GB, but the figure is not reduced.

lock_typical presets left at the former core's lock point
   With the one-level latch, band 2 and 1.10 V left the loop about 7 MHz off at divide by 4, and
   80 reference cycles ended at 333 ps of spread while still pulling in. At the model's lock point
   (band 3, 0.939 V) it gave 4.9 ps in the CI run of commit f486474.

No operating point for the whole loop
   The closed loop's operating point failed Newton, gmin and source stepping, and ngspice's
   fallback, a 10 us pseudo-transient of a 300 MHz oscillator, took over 13 minutes a time. The
   lock bench presets the oscillator latch and ramps (phase low) and the divider's dynamic latches
   (count 000), which brings the operating point to about 10 s, and it pauses and resumes one
   transient in place of a second run.

Breakpoint syntax error
   ngspice rejected "stop when time > 6E-08" with a syntax error in the breakpoint
   specification. The time guard was dropped.

Control variable read as a node
   $&vlow in the control script took the DUT's vlow node from the transient's data, not the
   constant of that name. It is renamed fb_low.

Short first fb period after the preset
   The first fb period after the preset state is about 1 ns short, which doubled the start
   transient and gave 37% (typical) and 30% (slow) of model error at 90 cycles. For its first four
   fb edges the reference now follows fb 10 ps behind, and the reference train starts 1 ns after
   the fifth. Model error is then 18.7, 10.6 and 21.4% at typical, slow and fast.

Pre-roll pulses of 130 ps
   The pre-roll's reference pulses, placed 10 ps after each fb edge, reach the detector one driver
   delay (about 115 ps) later, so the loop saw four lags of about 130 ps before its start error,
   and that error was 1123 ps, not 1 ns. The first two pulses still follow fb; the next is placed
   from the nominal period to come early by their sum, the rest meet fb, and the reference train
   arrives at ref_in exactly the start error after the next fb edge. This alone moved the model
   error at typical from 33.1 to 29.7%.

Model started from the transistors' state
   Starting the model at the step from the transistors' phase error and C1 offset gave 35 to 50%
   of model error, so the model runs the same start as the transistors instead.

Residual of 81.8 ps at slow
   At 90 reference cycles the filter zero's tail had not decayed at slow. The run is 100 cycles
   (about 2.1 us), for 41.6 ps.

Model agreement of 28 to 34%
   The transistor loop answered the 1 ns start error with an overshoot 2.5 to 3 times the fitted
   model's (about 500 against 170 ps), and that tail, still about 300 ps at the step, set the
   difference. The three attempts above (90 cycles, the model started from the transistors' state,
   the pre-roll) brought it to 18.7, 10.6 and 21.4% on the lock bench's own branch, and the CI run
   of commit d515ab9 gave 33.1, 33.7 and 28.1%. The cause was the model's oscillator, fitted 0.1 to
   0.6% fast at the lock point (the two ramp-fit notes under model): the transistors started that
   far off frequency, and the tail was the loop pulling it in. With the latch delay that grows as
   1/sqrt(I) and the ramp fit counted after the core's start, the CI run of commit 056dd2c gives
   10.2, 2.6 and 3.1% at typical, slow and fast (fast from the settling run).

Lock bench of 41 to 47 minutes at fast
   At -40 C the whole loop needs about 6.4 Newton iterations a time point against 4.1 at typical,
   and 14% more time points (measured on a 0.3 us run with ngspice's rusage): 2843 s with the fit,
   against 1307 s at typical and 1259 s at slow, and 41 minutes in the CI run of commit d515ab9.
   A larger transient iteration limit and a 1e12 ohm shunt on every node changed nothing, and gear
   took 30% longer at typical. That is over the 30 minutes beyond which the specification lets two
   runs serve, so at fast the lock bench runs a settling run with the oscillator and divider
   fitted at the corner (benches/lock_settle.spice, the detector, pump, filter, V-to-I and bias on
   transistors) and ten reference cycles of the whole loop on transistors, started in lock: 22
   minutes with the fit in the CI run of commit 056dd2c.

No correction seen in ten cycles at fast
   The ten transistor cycles first judged the share of a 100 ps start error removed at the tenth
   cycle. It read -2% at fast in a trial run, because the oscillator at the model's lock point ran
   20 ps a period fast (0.1%), which over ten cycles matches the correction of 100 ps. The figure
   now compares the fb period over the five cycles after the start error with the three before it,
   which a steady offset leaves unchanged: 18.8% at fast in the CI run of commit 056dd2c. The
   pre-roll is eight edges, since the core's start (its tuning gate kicked up, about 100 ps short in
   its second fb period) lasts about five.

No operating point at fast with the resized latch
   With the 6 um2 sense pfets the whole loop's operating point at fast failed gmin and source
   stepping, and the transient op that followed had not ended after 23 minutes (signoff sim of
   lock at fast). The deck now also presets every ramp at vdd, each threshold's sense node low and
   its set output high, and dynamic gmin stepping then finds the point at once.

lock_typical started 2 ns behind fb
   With the resized latch the first fb edge after the preset came at 1.9 ns, before the 2.5 ns
   that the deck needed to place a reference 2 ns ahead of it, so the deck placed the reference
   2 ns behind instead. That start overshot by 111% and had not settled in 60 cycles (761 ps of
   spread, signoff sim of lock_typical). Leading the next fb edge instead left the first one with
   no reference before it, which holds the pump's down switch on for about 15 ns, and the loop
   slipped a cycle (862 ps in a clean-clone CI run of commit d665d48, stopped after it, with vctrl
   preset at the resized core's 200 MHz point of 1.10 V). The reference now leads the first fb
   edge by 2 ns, or by as much as the edge allows, and the run is 80 reference cycles.

Lock bench of 21 to 24 minutes a corner
   In the CI run of commit 7e38873 the whole transistor loop of 100 reference cycles took 19 and
   18 minutes at typical and slow, and the fit of the blocks another 2.3 to 6.5 minutes, with its
   four decks in series. That left no room for the drawn core under the 15 minutes a bench may take
   at a corner. The lock bench now runs its two runs at every corner, side by side, and the fit runs
   its decks side by side with one ramp deck a band. A trial with signoff sim on this machine, with
   other runs beside it, took 9.6 minutes at fast (fit 2.4), 7.7 at typical and 10.9 at slow,
   where the settling run is the longer of the two, with the fast figures unchanged. The whole transistor loop at typical stays in CI as lock_typical.

Ten transistor cycles started 0.26% slow at fast
   With the ramp fit at the loop's 20 ps step the ten cycles of the extracted one-level core still
   started 0.26% slow at the model's lock point, and the model against them read 30.6% (signoff
   sim of lock at fast); with the default reltol two transistor runs of the same preset, which
   differed only in length, started 0.02% and 0.26% slow. A transistor run of the pre-roll alone
   now measures fb's period at the model's preset, the model's oscillator is slowed or sped up to
   match (alymodel retune) and its lock point presets the ten cycles. With the default reltol that
   still gave 24.6%, phi1 at 299.48 MHz and a correction of 3.1%, because the ten cycles again
   started 0.26% slow; with reltol 1e-4 in the ten cycles, their pre-roll and the ramp fit, the
   ten cycles started 0.037% slow, and the model read 9.7%, phi1 299.78 MHz and the correction
   14.5% (signoff sim of lock at fast). The whole loop at typical and slow keeps the default reltol,
   which it needs for time, and prints its starting offset.

lock_typical at 490 ps with the schematic core's presets
   In the CI run of commit 9f31521, the first with the extracted core in the loop, lock_typical gave
   490 ps of spread: its presets (band 3, 0.939 V) were the lock point of the model fitted to the
   schematic core on floorplan loads, and the extracted core locks at 1.076 V on that band
   (alymodel analyse of the parameters fitted at typical on the extracted core). With the presets
   at 1.076 V (signoff sim of lock_typical) the spread is 254 ps: the first fb edge comes at 16 ns,
   the reference starts 1.87 ns ahead of it, the error swings to 4.9 times that and the loop has not
   settled within the 80 cycles (settling 1.58 us). The bench now starts as the lock bench does:
   the reference follows fb through eight pre-roll edges, so that the core's start is over, and then
   leads it by the start error (benches/lock_typical.sh, with the lock bench's deck). With 1 ns and
   80 reference edges the spread was 11.4 ps (29.0 minutes), and with 0.5 ns and 64 edges 6.49 ps
   (29.6 minutes with three lock runs beside it), both in signoff sim of lock_typical at typical.
   The bench keeps the second.

Lock bench of 57 minutes in CI with the extracted core
   In the same run the whole loop took 57.2 and 54.9 minutes at typical and slow and the ten cycles'
   plan 38.9 at fast, with the machine's load near 10 on 8 cores, against 32, 31 and 18 minutes in
   signoff sim with fewer runs beside it; the run took 67.4 minutes in all, over the 60 allowed, and
   the vco bench at fast passed its 24-minute limit. The lock bench's limit is now twice its CI time;
   the CI time is open.

Ramp bench searched twice in every seed
   The ramp bench's search started from the schematic core's half-period constants (k = 57.5 fC,
   t_d = 0.333 ns), so on the extracted core the first pass missed both windows in every run (182.8
   and 280.3 MHz at typical without mismatch) and each run needed a second pass. The search now
   starts from the extracted core's refit at typical (64.3 fC, 0.310 ns) and lands at once (199.68
   and 303.33 MHz): 4.3 minutes against 6.2 at typical in signoff sim, on each of the 20 seeds too.

Block fit made twice at each corner
   The lock bench and the model bench each fitted the same netlist at the same corner, six fits of
   about 13 minutes of CPU in every run. benches/fit.sh keeps the first fit in build/fit, under a
   key of everything it reads, and the other bench copies it (a second signoff sim of the model
   bench at typical gave the same figures).

Whole loop over 50 minutes a corner on the extracted core
   With 130 reference edges (the judged window from cycle 110, settled at cycle 70 and 94) the
   whole transistor loop at typical and slow took 51 and 55 minutes wall in signoff sim of the lock
   bench at the three corners side by side, with other runs beside them, and in the CI run of commit
   9f31521 (150 edges) 57 and 55 minutes: beyond the 30 minutes a corner within which the
   specification asks for the whole loop, and with it the CI run beyond its 60. The two runs now
   serve at every corner, and make lock-whole runs the whole loop at typical and slow outside CI.
   The two-run plan's transistor runs took 9 to 15 minutes each at reltol 1e-4 (about three times
   the default's time a cycle) and waited for the fit's 6 to 7 minutes, so they are now preset from
   the parameter sets kept in tests/cases and start at once, beside the fit, which must agree with
   the kept set. signoff sim of the lock bench at typical and slow then took 19.9 minutes.

Lock bench at typical failed with the model bench's fit
   In the first clean-clone CI run of this plan (commit 77e7281, stopped after 21 minutes) the model
   bench at typical started beside the lock bench and made the shared fit, which took over 15
   minutes with the machine's load near 20, so signoff stopped it at the model bench's 15-minute
   limit. The lock bench, waiting for that fit, found its maker gone and failed, and its own runs
   were stopped. A waiting bench now makes the fit itself where its maker was stopped without a
   result, the model bench's limit is 40 minutes, the detector-and-pump and divider limits are 20
   and 30, and the lock script stops only runs that still run under it.

Block fit shared through a cache
   The shared fit of "Block fit made twice at each corner" broke the rule that benches share no
   results and write no cache: a later run in the same tree copied an earlier run's fit, or its
   failure, whose marker was never cleared, and the key left out the kit's model files and the
   simulator. Each of the lock and model benches now makes its own fit from the netlists, with no
   cache, and pays for it by running the fit's decks one at a time beside its transistor runs (dc,
   ramp, filter and timing took 6.0 minutes at typical in signoff sim of the lock bench, with six
   other ngspice runs on 8 cores).

Nine ngspice processes in one lock bench
   signoff holds a place for each bench, but a lock bench ran its pre-roll run and its settling run
   beside the fit's three decks and then its four ramp decks, up to nine processes, and reniced
   itself ahead of the rest, so three lock corners and lock_typical put the load near 19 on 8 cores
   in the first 20 minutes of CI and every limit in minutes was measured under that load. A bench
   now runs at most two ngspice processes at once and never renices. The lock bench starts the
   settling run and the pre-roll run together, the fit follows the pre-roll run, and the ten cycles
   follow the settling run, preset from the kept parameter set's retune so that they need not wait
   for the fit. signoff sim of the lock bench took 22.1 minutes at typical and 24.3 at fast (two
   runs, with five other ngspice runs beside them on 8 cores), against 27.4 and 31.2 in the CI run
   of commit f4a947f, with the same figures.

One thread in every ngspice run
   ngspice built with OpenMP runs two threads a simulation unless told otherwise, so a bench's two
   ngspice processes can use four cores. With num_threads set to 1 in every deck (commit 1ca4ba7),
   one deck of the ramp_core bench at slow took 6.75 s at 89% of a core against 7.91 s at 154%
   with two threads, but the clean-clone CI run of that commit took 63.7 minutes: lock_typical's
   one whole-loop run took 46.5 minutes and the lock bench 35.1 to 39.0, against 23.9 and 27.4 to
   31.2 in the CI run of commit f4a947f with two threads. These are the longest runs of CI and each is
   one transient, which only threads can share out, so the decks keep ngspice's default of two
   threads.

phi1 read while the loop corrected
   lock.phi1_mhz was read over the ten transistor cycles while the loop corrected their 100 ps start
   error, which lowered it by about 0.054%: 299.775 MHz at fast against the row's 299.7, after a
   retune that left fb 0.037% slow. phi1 is now read from its rising edges over the three pre-roll
   cycles before the start error, in which the reference meets fb and the loop does not correct,
   and the phi1 periods in each fb period are counted there (lock_count_low and lock_count_high,
   which must both be 6). signoff sim of the lock bench gave 300.022 MHz at typical and 299.874 at
   fast, six periods in every fb period, with every other figure as before.

lock_typical judged a window that had not settled
   lock_typical called the lock measurement without the error's start, so its 11.8 ps (0.5 ns of
   start error, 48 edges) was the tail's slope. It now makes the lock bench's call with a 2 ps band.
   Attempts in signoff sim at typical: 100 ps and 100 edges with a 1 ps band settled 83 cycles after
   the error against a window from cycle 80 (32 minutes); 30 ps and 96 edges settled at 92 against
   76; 50 ps and 96 edges left the last cycle outside the band. In all three the error moved from
   about -35 to -23 ps between 75 and 85 cycles after the start, whatever the start error. 100 ps,
   110 edges and 2 ps settled at 83 against 90, with 2.59 ps of spread (26.6 minutes).

Whole loop wandering at fast
   The whole transistor loop at fast with the default reltol failed its settling check (127 cycles
   against 110, 11.6 ps of spread, 43.0 minutes). At reltol 1e-4 the same run settled at cycle 60
   with 1.62 ps (61.5 minutes, over 6 GB; a first try was stopped by the machine running out of
   memory beside two other whole-loop runs), so the wander is numerical. The model against that run
   read 20.3%, over the row's 20, from a 0.20% start offset. Open: make lock-whole keeps the default.

Integration
-----------

Inline comments read as netlist tokens
   Device lines carried trailing comments after a `*`. ngspice ignores them, but the netlist that
   sign-off reads took the words as nodes and asked for a subcircuit named "low". Trailing comments
   start with `$`.

Results lost between transient runs
   Vectors made with `let` after an analysis belong to that analysis's plot, which `destroy all`
   removes, so the lock bench lost the time of its first reference edge and the detector bench its
   slopes. Every result vector is made in the constant plot before the first analysis.

Oscillator drifted 4% in its first 80 ns
   A transient started from the operating point of the running core, whose tuning node and sinks
   then settled for about 80 ns. The ramp bench measured that drift as 3 to 4% of edge spacing. The
   ramp bench now waits 100 ns before its thirty sampling edges, and its band and fine-control
   probes measure after 50 ns.

No operating point at the fast corner
   A running relaxation oscillator has no DC solution, and at the fast corner gmin and source
   stepping both failed, so the vco and ramp benches hung. The ramp core's en no longer clamps the
   tuning node: en low only forces the latches, which gives the core a DC state with its sinks
   biased. The benches hold the core's en low for the first nanosecond, and it starts at once.
   itune is still removed by the V-to-I when the shared en is low.

Lowest band out of its measuring window
   At band 0 and vctrl = 0.5 V the oscillator needs more than 35 ns for three periods after start.
   The vco bench measured two periods after 25 ns in each 55 ns step of vctrl.

Oscillator frequency read before it settled
   Starting the core kicks the itune gate up by about 47 mV, which recovers with a time constant
   near 16 ns at band 0, so the reading 25 ns after start put band 0 5 to 7% high (110.4 against
   103.1 MHz at typical). A later reading at 45 ns with a 30 ps step was still 2.1% high at slow.
   The vco bench now reads four periods (one divider cycle, since single periods vary by 0.2% with
   the divider's state) from 80 ns on, with a 20 ps maximum step, because 100 ps read the settled
   band 0 0.22% high.

Residual of 17.6 ps with a coarse time step
   The lock bench with a 40 ps maximum step wandered by 8 ps in lock, from the charge quantization
   of 200 ps pump pulses. With 20 ps it stays within 2 ps.

Detector and pump bench at 17 to 21 minutes a corner
   Three runs of 415 ns kept every node. The bench now runs 145 ns an offset, takes its slopes
   from cycles 5 to 7, and saves two vectors, for 156 to 201 s a corner.

Pump gain match of 3.6% from a per-run normalisation
   Dividing each slope by its own run's iref_cp over-corrected (3.6, 2.6 and 5.6% at typical,
   slow and fast), because the up current follows a change of iref_cp only in part while the sink
   follows it at once. Running the three offsets in one run carried the servo state from block to
   block, and alternating the offset cycle by cycle swung iref_cp by 2.5%. The pump's reference now
   comes from a second V-to-I held at vdd/2 through 1 kohm, while the loop's own V-to-I stays on
   vctrl as the filter's load. The match is 1.9 to 2.3%.

Pump gain taken from the raw slope
   The first detector-and-pump bench took the pump current from the filter slope at +2 ns and -2 ns
   alone, so the static offset current of the pump (16 nA) entered the up and down gains with
   opposite signs. The gain is now the change of slope against the zero-offset run.

Lock reported with fb stopped
   The lock measurement dropped reference edges with no fb edge and took the last 20 paired
   cycles, so fb stopped, at half rate or at twice the rate still read as lock. It now takes the
   last 20 reference edges, needs exactly one fb edge within half a period of each, and needs the
   window to reach the end of the data.

Divider clock chosen from the supply
   The divider's fastest clock followed the bench supply, which at slow ran it below the
   oscillator's top. It is chosen from the corner name.

Closed loop past its time limit on a clean clone
   lock_typical kept every node, grew past 2.5 GB and ran past 40 minutes. It saves only the
   vectors it reads and ends after 60 reference cycles (about 1.2 us). Its residual is then 39 ps
   against 1.5 ps at 2.4 us, because the filter zero's slow tail has not died out by the end.

Ramp bench past its limit at fast
   With the resized latch the ramp bench at fast took 11.6 minutes in the clean-clone run of commit
   d665d48, against a 14-minute limit, and in the run of commit 03138b2, with lock_typical at 80
   cycles beside it, it ran past the limit, so that run ended with an error. The ramp, lock and
   lock_typical limits are now 28, 36 and 50 minutes, twice the longest time seen. The whole run was
   not repeated after this change.
