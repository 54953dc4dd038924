Design review
=============

The plan was reviewed before design began. Each finding below is a failing case that the reviewers
worked through by hand, with its fix and the run that covers it. A run named "not built" has no
bench yet and stands in signoff/pending.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - The open-loop crossover was set at 2.2 MHz, but the rows bound the closed-loop -3 dB
       bandwidth, which came out 3.3 MHz at typical. C3 loads C2, so the filter poles were at 7.7
       and 71 MHz rather than 20 and 25 MHz.
     - serious
     - Pump current of one third of the ramp current (crossover near 1.5 MHz), R3 = 20 kohm and
       C3 = 0.3 pF, giving poles near 10 and 52 MHz.
     - lock_typical: the transistor loop's response to its start with 1.77 ns of phase error
       settles within 5% of the step in 0.38 us, with 26.5% overshoot. The start also holds the
       oscillator's own start-up drift, so these two figures are not a clean step response. The
       bandwidth and phase margin rows need the model, which is not built.
   * - R2
     - The vmid divider charged the 29 pF filter while cal was high (0.65 us time constant), so
       the first band decision was taken with band currents 19% low and the search ended one band
       too high at divide by 5.
     - serious
     - The loop filter has its own switched precharge divider (10 kohm total), on only while cal is
       high, and vmid drives gates alone.
     - startup bench at the slow corner (rows startup_vmid and startup_vctrl): vmid and vctrl
       error at 0.8 us from an empty filter and from 0.25 V below vdd/2.
   * - R3
     - phi drove the divider, logic and port while its complement drove nothing, which skewed the
       sampling intervals by 0.6 to 3.7% at 300 MHz with no mismatch.
     - serious
     - Identical buffers on both oscillator latch outputs inside ramp_core, one driving phi and
       the other an equal dummy load.
     - ramp bench with the real divider on phi and the clock buffers into 1.2 pF
       (edge_spacing_corners at every corner, edge_spacing over 20 seeds).
   * - R4
     - fb reaches 87 to 123 MHz in the first search step at the fast corner, so a wrapping 6-bit fb
       counter keeps every bit and ends at band 14.
     - moderate
     - The fb counter saturates at 63, and the flow constrains fb at 160 MHz and phi at 620 MHz.
     - not built (logic bench case, flow slack).
   * - R5
     - The search cannot tell a reachable end band from an unreachable target, and a target just
       past reach lets lock toggle once per beat.
     - moderate
     - Window comparators on vctrl (built in vtoi). Calibration failed needs an end band and
       vctrl outside the window 256 cycles after cal falls, and lock needs vctrl inside it.
     - vtoi bench for the comparator thresholds; the logic cases are not built.
   * - R6
     - A calibrated band cannot follow temperature: from -40 to 125 C at slow the band moves by up
       to 2.6 steps against a fine reach of 1.5, so vctrl rails and nothing recalibrates.
     - serious
     - While locked, vctrl held past a comparator for 16 cycles steps the band toward the centre.
     - not built (logic bench drift case).
   * - R7
     - A stopped reference freezes the logic with lock and gate_en high while vctrl falls to the
       rail.
     - serious
     - A reference watchdog clocked by fb clears lock and, with hold gates, closes the gates.
     - not built (logic bench cases).
   * - R8
     - The jitter budget left out the current reference, which adds about 13.7 ps after the loop at
       the slow corner, for 18 ps in all.
     - serious
     - The reference runs at the band-current level, and the reference, DAC units and mirror master
       each carry about 0.3 V of res_high_po degeneration.
     - vtoi_noise bench at the slow corner (row vtoi_noise): relative itune noise at 1 MHz and
       the phase noise it implies. It gives -96.3 dBc/Hz against the -102 dBc/Hz of the budget
       line and stands open; a third of the noise is the vmid divider itself, which the review
       did not count.
   * - R9
     - The edge-spacing budget held sigma at 0.65% against 1.5%, only 2.3 sigma, so one seed in 20
       failed with a chance of about 30%.
     - moderate
     - sigma at most 0.45% of a half-period, with unit sinks of large area and latch inputs of at
       least 2 um2.
     - edge_spacing row over 20 mismatch seeds: worst 1.18% against 1.5%, seeds from 0.08% (mean
       0.45%). The mean implies a standard deviation near 0.56% of a half-period, above the 0.45%
       budgeted, so the margin comes from the small systematic error (0.03 to 0.19% without
       mismatch).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - S1
     - With the pump current copied from the band current alone, temperature drift in lock moves
       the fine current to one comparator threshold. At fast and divide by 4 the pump current and
       loop gain are then about 27% high (40% with latch delay and pump mismatch), and the
       bandwidth passes 3 MHz where no row looks.
     - serious
     - iref_cp is one third of the total tuning current (band plus fine), so the fine current no
       longer moves the loop gain. The model is still to report bandwidth and margin with vctrl
       at both comparator thresholds.
     - vtoi bench (beta from the total current); the model rows at both thresholds are not built.
   * - S2
     - A band step in lock moves the clocks by about 5 ns (1.6 oscillator cycles) while lost-lock
       detection is masked, so lock and the gates stay up and the converter takes wrong samples.
     - serious
     - Clear lock at every band step until the lock count passes again, apply hold gates as for
       any loss of lock, and add a sticky band-moved status bit.
     - not built (logic bench case).

Found during block design
-------------------------

These plan figures were not borne out by the first-cut blocks. None changes a limit.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - plan figure
     - what the blocks showed
   * - loop filter ports vctrl, cal, vdd, vss
     - The third pole needs the pump node apart from vctrl, so the cell has vcp as well.
   * - precharge of 0.15 us on 29 pF from a 10 kohm divider
     - A 10 kohm divider drives 2.5 kohm, about 0.1 us with its switch.
   * - 160 ps of edge lost from the non-overlap gap at slow
     - The gap loses the 50% to 10% fall of one phase and the 10% to 50% rise of the other, about
       180 ps at slow with the clock buffer.
   * - 1.6 mW for the ramp core
     - Seven always-on sinks at the 300 MHz current already take about 1.6 mW, and the core draws
       2.8 mW with its latches and buffers.
   * - ramp capacitance from the MIM alone
     - Latch inputs of 2 um2 add 40 to 55 fF to each ramp node.
   * - 0.1 pF of pump on C2 and 0.03 pF of V-to-I on C3
     - The pump puts about 0.25 pF on vcp (C2 is drawn smaller to match) and the V-to-I an
       estimated 50 to 100 fF on vctrl.
   * - current-reference noise from the reference, DAC and master
     - The vmid divider's own noise is a third of the itune noise at slow.
   * - tuning node window of 0.6 to 1.1 V
     - The ramp core's master needs 1.10 V at 230 uA at slow, the edge of the window.

Review of the first loop
------------------------

The first transistor loop (every block, locked at typical at divide by 4) was reviewed from its
netlists, benches, measurement code and sign-off configuration, with two short bench runs and a
whole sign-off run on a clean clone. Each finding was checked against the files.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - The vtoi_noise bench built vmid from a 98 kohm divider, while the bias cell's is 194 kohm.
       vmid enters itune twice in phase, through the reference and the fine converter, so with
       the real divider the figure moves from -96.3 to about -95 dBc/Hz at slow and the jitter
       estimate heads for 18 ps against 15.
     - serious
     - The noise bench instantiates the bias cell with its own vmid divider. The band sinks take
       their gate from a quiet line filtered by 4 Mohm and 5 pF, bypassed while en is low and for
       a short time after en rises or a band bit changes, and the fine current reaches itune
       through its own mirror.
     - vtoi_noise at every corner (-104.9 dBc/Hz at slow), vtoi_settling and vtoi_band_settling
   * - F2
     - itune carries sixteen 64 um2 sink gates (about 5.9 pF) on a two-unit master diode, a pole
       near 10 MHz at slow, and the V-to-I master's follower loop sits near 30 MHz. Together they
       cost 7 to 12 degrees at the 1.45 MHz crossover, so 61 to 67 degrees becomes 50 to 59.
     - serious
     - The vtoi_tuning bench measures the response from vctrl to the sink current (ac, the
       core's en low) and fits the gate-line pole, the V-to-I zero and its pole. The model takes
       these from its fit at each corner. A 0.9 pF lead capacitor brings the lag at 1.5 MHz
       down to at most 1.2 degrees.
     - vtoi_tuning_lag at every corner, and the model rows for bandwidth and margin
   * - F3
     - The lock measurement dropped reference edges with no fb edge and took the last 20 paired
       cycles. With fb stopped after 80 of 120 cycles, at half rate or at twice the rate, it
       reported a residual of 0 ps.
     - serious
     - The tail is the last 20 reference edges, each must have exactly one fb edge within half a
       period, and the window must reach the end of the data.
     - three measurement tests (fb stopped, half rate, double rate) that must fail
   * - F4
     - The divider's highest-clock rows ran at 450, 620 and 300 MHz, chosen from the supply, while
       the oscillator reaches 470, 630 and 386 MHz. At slow a divider that drops edges between 300
       and 386 MHz passed.
     - serious
     - The divider's fast-clock rows are clocked by the ramp core itself at band 15 with vctrl at
       vdd - 0.5 V, so the rate follows the core at every corner, and each row prints its rate
       (divider.clock_hi_nN_mhz). Its windows are long enough that a wrong ratio is measured as
       such.
     - divider_fast_clock_n4 and divider_fast_clock_n6 at every corner
   * - F5
     - No row checked the clock buffer's gate, so a buffer that ignores gate_en passed. At
       power-up with en low the sample latch is never clocked and a first pulse could pass with
       gate_en low.
     - serious
     - A row compares each cycle's passed or blocked pulse with the latch rule, and a small
       timer clears the sample latch while en is low, so the output is defined at power-up.
     - buffer_gate and buffer_gate_power_up at every corner
   * - F6
     - buffer_falling_edge was held at typical only, but the edge budget is set at slow, where the
       figure was 89 ps against 80.
     - moderate
     - The output stage was strengthened (falling edge 54, 73 and 40 ps at typical, slow and
       fast), and the row runs at every corner.
     - buffer_falling_edge at every corner
   * - F7
     - The ramp bench aimed its upper run 2 MHz above 300 MHz by extrapolation and never checked
       it, so gap and edge spacing could be judged below 300 MHz.
     - moderate
     - The bench prints the upper run's frequency, and a row holds it at or above 300 MHz.
     - ramp_upper_frequency at every corner
   * - F8
     - pump_gain_match (3.2 to 3.9% against 3%) was mostly the bench. vctrl moves by tens of mV in
       the open-loop window and iref_cp follows the fine current, which made about 2.5% of
       apparent mismatch.
     - moderate
     - The pump's iref_cp comes from a second V-to-I held at vdd/2, so the up and down runs see
       the same reference. Normalising each slope by its own run's iref_cp over-corrected (3.6,
       2.6 and 5.6%), because the up current follows a change of iref_cp only in part.
     - pump_gain_match at every corner (1.9, 1.9 and 2.3% at typical, slow and fast)
   * - F9
     - The threshold inverter's sense pfet (2 um2) has a sigma Vt near 5 mV on a 0.8 V swing,
       which accounts for the whole measured sigma of about 0.56% of a half-period, so a fresh draw
       of 20 seeds exceeds 1.5% about one time in seven.
     - serious (margin)
     - The sense pfet is w = 24, l = 0.25 in two fingers (6 um2; threshold sigma 3.1 to 1.9 mV at
       typical). On the same 20 seeds the mean edge spacing went from 0.507 to 0.432% and the worst
       from 1.428 to 1.355%, so the sigma implied is about 0.54%, not 0.4%. Switching the
       mismatch off by device group on the worst seed showed that the sense devices, the pass
       devices (w = 2, l = 0.15) and the sink units each carry a similar share, so the finding's
       premise held only in part. A pass device of w = 4, l = 0.3 gave 1.00% on that seed but
       412 ps of latch delay at slow, so it was not taken. The one-level latch (see G6) gave an
       RMS of 0.55% and a worst of 1.14% over the 20 seeds at typical, and 0.72% and 1.32% at
       slow (signoff sim, schematic). On the extracted core the 20 seeds give an RMS of 0.55% and
       a worst of 1.09% (signoff sim). The sigma is still above the 0.45% budget (H2). Open.
     - edge_spacing over 20 seeds in CI (RMS 0.558%, worst 1.093%, CI run of commit 01dd651) and 100 seeds with the command of make
       seeds (RMS 0.570%, standard deviation 0.307%, worst 1.451%, 22 over 0.7% and none over
       1.5%), both on the extracted core
   * - F10
     - At ss, 1.71 V and -40 C the pump servo's and buffer's complementary input pairs, the fine
       converter and the window comparators may lose their tail headroom inside the control
       window. This was extrapolated, not simulated.
     - serious until run
     - Crossing runs of the charge_pump and vtoi benches, then wider handover between the pairs
       where needed.
     - not run (the crossings are a make target outside CI, not built yet)
   * - F11
     - The band currents scale with vdd while the ramp swing follows a threshold, so the
       oscillator is pushed by about 90 MHz/V, and 10 mV of ripple at the reference rate gives a
       spur near -41 dBc. No row covers it.
     - moderate
     - Measured and printed per corner, as the input to the later self-biased bias.
     - not built (vco bench supply-pushing figure)
   * - F12
     - The whole suite passed in 42 minutes on the machine that made it and failed on a clean
       clone, where several benches ran past their minutes limits and the run took 95 minutes.
       lock_typical's ngspice held 2.5 GB because the deck kept every node.
     - serious
     - Every bench saves only the vectors it reads. The vco bench runs one operating point a band
       and five transients, the ramp bench finds its bands once for all seeds, the detector and
       pump bench runs 145 ns an offset, and lock_typical ends after 80 reference cycles. The
       lock bench runs the specification's two runs at every corner, side by side, since the
       whole transistor loop took 19, 18 and 41 minutes at typical, slow and fast (CI run of
       commit 7e38873), and the fit runs its decks side by side. lock_typical keeps the whole
       transistor loop at typical.
     - the clean-clone .ci/run, with its wall time in the README

Review after the corners
------------------------

The logic, the loop model, the loop at every corner and the first drawing of the ramp core were
reviewed from the files, with a clean-clone run of the whole suite and short runs of the drawn core,
the ramp core with floorplan wire loads, the model and the logic. Figures in the last column are
from signoff sim runs of the named bench unless a CI run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - The lock bench used the two-run alternative at every corner, while the whole transistor
       loop took 19 and 18 minutes at typical and slow. No run showed the whole loop at divide by
       6 reaching and holding lock there.
     - serious
     - The lock bench runs the whole transistor loop at divide by 6 wherever it fits in 30
       minutes a corner: 8 pre-roll edges, 1 ns of start error at the detector and 130 reference
       edges. On the extracted core it took 51 and 55 minutes at typical and slow and at fast over
       41 minutes of CPU, so in CI the two runs serve at every corner, and make lock-whole runs the
       whole loop at typical and slow outside CI.
     - make lock-whole (signoff sim, extracted core: spread 0.084 and 1.22 ps, static error 20.4 and 28.1 ps, settled 70 and 94 cycles after the error, 51 and 55 minutes); lock at every corner in CI (two runs, CI run of commit 01dd651)
   * - G2
     - model_error_pct compared the model with a settling run whose oscillator and divider were
       the model's own, so it tested only the detector, pump, filter and V-to-I.
     - serious
     - The model is compared with the whole transistor loop's response to the same start error
       at typical and slow (make lock-whole), and in CI with both runs at every corner: started at
       the ten transistor cycles' preset and measured fb offset, it is compared with them too. The
       ramp fit runs at the loop decks' 20 ps step with reltol 1e-4, and the ten cycles are preset
       at the model's lock point for the fb period that a transistor run of their pre-roll
       measures (alymodel retune), because the one-level core's ten cycles started 0.56% and then
       0.26% slow at the model's own lock point.
     - model_agreement (CI run of commit 01dd651: 7.3, 9.1 and 9.7%, the larger of the settling run and the ten cycles); make lock-whole 3.5 and 6.5% against the whole loop
   * - G3
     - The 20 cycles judged lay 55 to 75 cycles after the step, where the loop's slow tail still
       moved 0.4 to 0.8 ps a cycle.
     - serious
     - One settling response of 130 reference edges, the 20 judged from cycle 110. Settling is
       counted from the start error with a band of 0.5% of that error, and a run fails when it
       ends after the window begins.
     - lock (settled 76, 88 and 56 cycles after the error in CI); measurement tests with an unsettled tail that must fail and a tail settled at the
       window's start that passes
   * - G4
     - The ramp core's wire loads (1 to 5 fF a net, none on p1, p2 and en) were below its devices'
       own strips. With floorplan loads the two-level latch gave 466 ps at slow and a gap of
       248 ps.
     - serious
     - The one-level latch of G6 was sized on floorplan loads (20 fF on phase and phase_b, 10
       beyond each ramp capacitor, 15 on each sink, 5 on set, 6 on sense, 9 on p1 and p2, 10 on en
       and en_b): 254, 276 and 198 ps, gap 395, 361 and 430 ps. The schematic now carries the loads
       that its compact drawing extracts (46 fF on phase and phase_b, 12 beyond each ramp
       capacitor, 32 on each sink, 12 on set, 14 on sense, 11 on p1 and p2, 30 and 33 on en and
       en_b), and every transistor row of the loop simulates the extraction itself.
     - ramp_core on the extracted core at every corner (extracted, CI run of commit 9f31521: 296, 329 and 236 ps; gap 378, 340 and 415 ps; 300 MHz at 142, 136 and 139 uA)
   * - G5
     - signoff/ramp_core.toml judged the drawn core on edge spacing alone and passed a core whose
       phases overlapped by 65 ps at slow.
     - serious
     - Latch delay, the currents for 300 and 200 MHz, gap and edge spacing are rows of the drawn
       core's configuration at every corner, and its misses stand in signoff/pending.
     - signoff/ramp_core.toml
   * - G6
     - The first drawing was one 135 um row with one channel and unfolded devices, 1105 fF of
       wiring and 742 ps of latch delay at slow. A compact drawing of the two-level latch still
       gave 681 ps.
     - serious
     - A drawing of three mirrored cells with folded fingers, each latch above its ramp and the
       sinks on one centroid. With the two-level latch it still gave 681 ps at slow (11578 um2,
       1037 fF). One NAND latch level driven straight from the thresholds, each sense node cleared
       at its own ramp's reset and en forcing both set inputs, drawn the same way (12260 um2,
       1027 fF), is the released core. Its release waited on the model's agreement with the ten
       transistor cycles at fast (38% in the CI run of commit f486474), mended under G2.
     - signoff/ramp_core.toml (SIGNOFF PASS in the CI run of commit 9f31521; 12260 um2)
   * - G7
     - A reference stop of 2 us in a count window saturates the fb count, the search drops the bit
       and ends below the target (band 3 against 7), and the loop sat in PULL with vctrl at the
       rail and no flag, because calibration failed needed an end band.
     - serious
     - A lock timeout of 1024 reference cycles (a 10-bit timer) counts from every entry to PULL,
       in either mode, and enters FAILED with cal_failed whatever the band. It replaces the single
       end-band check 256 cycles after cal falls.
     - logic bench cases reference_stop_in_search (band 7 against 9, flagged 1024 cycles after cal
       falls), unreachable_target and just_past_reach (both flag after 1024 cycles)
   * - G8
     - hold_gates written while lock is low left gate_en high until relock, or for good.
     - serious
     - gate_en is masked while hold_gates is set and lock is low, from the edge of the write, and
       every such cycle clears the gate register, which also covers a loss of lock on the edge of
       the write.
     - logic bench cases hold_gates_unlocked and random_register_writes (1000 seeded writes with
       current steps, 20 of them hold_gates with lock low and the gates open, no bad cycle; the
       same case gave 1609 bad cycles on the logic before this fix and 65 with the clear on the
       write alone)
   * - G9
     - The 1 us lost-lock mask after a band step had no effect, just_past_reach never checked
       cal_failed, and up and dn were ORed ahead of the first sampling flop.
     - moderate
     - The mask is removed. up and dn each pass two flops on each edge of phi before they are
       combined. just_past_reach checks cal_failed and the failed state.
     - logic bench cases drift_in_lock (unchanged figures without the mask), just_past_reach and
       inputs_sampled_alone (tb/input_sampling.ys: every cell driven by up, dn, vlow or vhigh is
       a flip-flop, six of them)
   * - G10
     - phi at 620 MHz left 0.10 ns at slow before the tree and wires, and the stock flow's front
       end stopped on the return statement of state_code.
     - serious (flow rows)
     - The state code is a plain case. flow/flow.sh runs the stock flow at slow and fast with
       phi at 620 MHz, fb at 160 MHz and clk_ref at 50 MHz in asynchronous groups. The falling-edge
       phi registers are rising-edge flops behind a clock inverter (dfrtn_1 kept out), each reset
       net that misses removal gets a buffer after the tree, and the combined error samples hold
       the quiet level so that a nor feeds them (an or2 there cost 0.21 ns).
     - flow bench: no routing, antenna or unrouted-net violation, setup slack 0.028 ns (slow, the
       phi toggles) and 1.185 ns (fast), hold slack 0.065 ns at both (make flow on this release's
       logic)

Review of the changed plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - H1
     - With the whole loop at typical and slow the clean-clone run would come to about 68 minutes
       on a loaded machine, and the lock bench's own fit and the ramp seeds' band searches were
       repeated work.
     - serious
     - The locked limits list the whole-loop rows first and the drawn core's configuration runs
       beside the IP's. On the extracted core the whole loop took 51 to 57 minutes a corner, so the
       two runs serve in CI at every corner (G1). The transistor runs are preset from the kept
       parameter sets and start beside the fit; the lock and model benches share one fit a corner;
       the ramp search starts from the extracted core's constants (one pass a seed, 4.3 against
       6.2 minutes); lock_typical runs 48 edges after 0.5 ns; and the lock benches are reniced
       ahead of the rest.
     - the clean-clone .ci/run's wall time (CI run of commit 01dd651: 62.4 minutes on 8 cores)
   * - H2
     - The 20 seeds gave an RMS of 0.54% against the plan's sigma of at most 0.45%.
     - serious (margin)
     - Larger sink and master units (24/6) gave no better RMS over six seeds (0.50 against
       0.44%), and the pass device that would help loads phase. Not mended: a longer sink channel
       (which halves its current mismatch for the same current) and a larger sense nfet need a new
       drawing of the sink row and the ramp rows, which this release does not have. Open.
     - edge_spacing over 20 seeds in CI (RMS 0.558%, worst 1.093%, CI run of commit 01dd651) and 100 seeds with the command of make seeds (RMS 0.570%, worst 1.451%, none over 1.5%), on the extracted core
   * - H3
     - Manual band 15 at divide by 4 at slow, then manual = 0, leaves the loop in PULL with no
       flag.
     - moderate
     - The lock timeout of G7 restarts on every write that changes manual, so the switch is
       flagged 1024 cycles later.
     - logic bench case manual_to_automatic_unreachable (at typical, where band 15 is also out of
       reach: flagged 1025 cycles after the switch, no sequence started)
   * - H4
     - The divider's fast-clock rows ran at fixed rates by corner name, which a faster latch would
       pass at slow.
     - moderate
     - Clocked by the ramp core at band 15 and vdd - 0.5 V.
     - divider_fast_clock rows (CI run of commit 9f31521: clocked at 427, 365 and 532 MHz, every ratio met)
   * - H5
     - A single NAND latch level has a stable dead state with en high (both ramps at 0 V, both
       phases high).
     - moderate
     - En low pulls set_a low and holds set_b high, which leaves the dead state.
     - ramp_core_startup, a start-up case from both oscillator ramps at 0 V, at every corner on the
       extracted core (CI run of commit 9f31521: 8, 9 and 8 edges in 20 ns)

Review of the drawn core in the loop
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - J1
     - lock_typical called the lock measurement without the start of its error, so the settling
       check never ran there: with 0.5 ns of start error and 48 edges the judged cycles were 28 to
       47 after the error, and the row's 11.8 ps was the tail's slope.
     - serious
     - The closed-loop benches make one call (benches/lock_figures.sh) with the error's start, and
       lock_typical passes an absolute band of 2 ps. 110 edges after 100 ps: settled 83 cycles after the error, window from cycle 90, spread 2.59 ps (signoff sim, 26.6 minutes).
     - lock_typical; cli.sh cases "a window drifting 2 ps a cycle" (fails) and "cycles to settle
       within 1 ps" through benches/lock_figures.sh
   * - J3
     - A lock bench ran up to nine ngspice processes (its two runs beside the fit's decks) and
       reniced itself, so every limit in minutes was measured with the load near 19 on 8 cores.
     - moderate
     - At most two ngspice processes a bench: the lock bench's settling and pre-roll runs start
       together, the fit follows the pre-roll run and the ten cycles follow the settling run; no
       renice; limits at about twice the bench's time in the clean-clone CI run of commit 8ad081e.
     - that CI run (67.2 minutes, over the 60 allowed: lock_typical 49.1 and the lock bench 33.6 to
       37.6 minutes with the other benches beside them); cutting its CPU time is open
   * - J4
     - lock.phi1_mhz was read over the ten cycles while the loop corrected their start error, 0.054%
       low: 299.775 MHz at fast against 299.7.
     - moderate
     - phi1 is read from its rising edges over the three pre-roll cycles before the start error, or
       over the whole loop's judged window, and its periods in each fb period are counted there.
     - lock_rate (signoff sim of lock: 300.022, 299.970 and 299.874 MHz at typical, slow and fast),
       lock_count_low and lock_count_high (6 in every fb period), lock_typical_count_low and _high
       (4); cli.sh rate cases (300 MHz, a missing pulse in the first or last fb period)
   * - J5
     - The results table marked the extracted core's latch delay and gap as schematic, and the
       settling run's spread and static error as schematic.
     - moderate
     - tools/results_table labels each figure model, schematic, schematic with extracted core,
       extracted layout, settling run or ten cycles, from its bench and the plan that the lock bench
       prints (plan_runs) at each corner, and fails where a run gives no plan.
     - the datasheet's results table, regenerated from the clean-clone CI run of commit 8ad081e
   * - J6
     - The one-level latch's dead state (both ramps at 0 V, both phases high) is left only with en
       low, but a restart, a ratio change and FAILED went from CLOSE to START with en high, and a
       stopped oscillator stops both the phi samplers and the watchdog.
     - moderate
     - CLOSE drops en for two reference cycles on every sequence. The clk_ref domain watches a
       two-bit Gray count of fb edges. 16 cycles without a change in PULL or LOCKED set lost_lock
       and start a new sequence, and a good cycle needs fb to have moved in the last three. Since
       L1, lock also falls on the first sample in which phi has not moved.
     - logic bench cases oscillator_stall_locked and oscillator_stall_pull (restart 21 to 22
       cycles after the stall, lock back within 6.1 us), and the en-low checks of
       ratio_change_locked and restart_and_disable
   * - J2
     - Edge spacing has no margin where no seeds are drawn: over 100 seeds at typical the RMS is 0.57%
       of a half-period and the worst 1.451%, no seeds are drawn at slow or fast, and the ramp
       capacitors went from the plan's 150 fF to 107 fF without the budget being recomputed.
     - serious (margin)
     - Partly built. The pass devices carried about 68% of the variance, so the core now discharges
       each ramp through a cascode over a sink that never switches, and is drawn that way. On its
       schematic the shares over 10 seeds are 60% sense pfets, 20% sinks and under 10% for every
       other group (design failures, "Shares of the cascode core's edge-spacing spread"). The budget
       at 100 seeds and the seeds at slow and fast are not run on the new drawing.
     - the ramp bench's 20 CI seeds at typical on the extracted cascode core; make seeds and make
       seeds-corners not run on it (100 seeds at typical on the switch and pass core)
   * - K1
     - The lock and model benches shared one block fit through a cache in build/fit.
     - serious (rule)
     - Each bench makes its own fit from the netlists, its decks one at a time, and keeps nothing.
     - benches/fit.sh; two signoff sim runs of lock at typical in the same tree each ran the fit
   * - K2
     - The committed plots were not the released design's (lock transient from an earlier CI run,
       tuning curves from an earlier schematic core), and make lock rewrote the committed lock plot.
     - moderate
     - make plots draws every committed plot from one named run, whose name each plot's title
       carries; make lock, make tuning and make phase-noise write their plots into build/.
     - make plots from the clean-clone CI run of commit 8ad081e, named in each plot's title
   * - K5
     - No run showed the whole transistor loop at fast on the extracted core; at this review it
       wandered by 11.6 ps over its last 20 cycles.
     - moderate
     - The same whole-loop run at reltol 1e-4 settles at cycle 60 with 1.62 ps of spread, so the
       wander is numerical. make lock-whole runs fast at reltol 1e-4 after typical and slow, and its
       model agreement there (20.3% against 20) stands in the datasheet as a miss of that run.
     - the command of make lock-whole at fast, default reltol and 1e-4 (43.0 and 61.5 minutes)

Review of the logic, the flow and the lock benches
--------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 38 9 28 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - With en high, both oscillator ramps below threshold is a stable state of the one-level
       latch, in which both phases are high and both phase generators drive p1 and p2 high. At slow
       the pass devices lift the ramps only to 0.64 V, below threshold, and the state holds. The
       logic flagged it after 16 quiet fb cycles and dropped en about 21 cycles later, with lock
       high for most of them.
     - serious
     - Each p output comes from an inverter on its phase generator latch's complement side, which
       is high in that state, so p1 and p2 are low there. A weak NAND of phase and phase_b turns on
       a pfet on each oscillator ramp, which lifts both above threshold, and the core runs again
       with en high. The logic clears lock on the first reference sample in which a four-flop ring
       clocked by phi has not moved.
     - ramp_core bench rows dead_overlap and dead_restart at every corner on the extracted cascode
       drawing, whose lifts are w = 4 (both phases together at most 0.20% of vdd, 9 phi
       edges; on the released core 100% and, at slow, none); logic bench case
       oscillator_stall_lock_fall (lock falls 2.00 to 2.88 cycles after the stall)
   * - L2
     - The whole-loop plan ran the model without the fb offset that the ten-cycle plan passes, so
       its 20.3% at fast against the row's 20 includes a 0.20% start offset.
     - serious (misleads)
     - Not built.
     - not built
   * - L3
     - The decks went back to two ngspice threads with no measured gain, the two-run plan costs more
       CPU than the whole loop it stands in for, and the benches need about 400 CPU-minutes.
     - serious
     - Not built.
     - not built
   * - L4
     - lock_rate read phi1 over the three pre-roll cycles, where the reference follows fb, and the
       count was judged on those three periods.
     - moderate
     - Not built.
     - not built
   * - L5
     - lock_typical's error moved from -33 to -22.5 ps between 1.5 and 1.9 us at any start error,
       with every slow node of the loop still. The move is numerical, and the default settings read
       the static error about 9 ps low.
     - moderate
     - Not built.
     - not built
   * - L6
     - The cascode revision used xhigh_po, which the specification does not allow, and held the
       cascode gates at a fixed 0.83 vdd, which tracks neither threshold nor current.
     - serious until run (rule)
     - The cascode gate comes from a diode of a sixteenth of a sink unit's W/L fed with a quarter
       of the unit current from a quarter sink unit and a pfet mirror, with no resistor. The phase
       generators' 1.5 times sinks have cascodes of w = 24. The core is drawn this way. The ramp_core
       bench prints the sink drains' lowest level where each ramp trips beside the unit's vdsat: 410,
       442 and 388 mV against 321, 407 and 249 mV at typical, slow and fast on the extraction, and
       274 against 282 mV at the slow-and-cold crossing.
     - ramp_core bench at every corner on the extraction (figures sink_low_mv and sink_vdsat_mv),
       and at the crossing by signoff sim (design failures, "Cascode core drawn")
   * - L7
     - A stale copy of the logic, rtl/alyramp_ctrl.sv.orig, is committed beside it.
     - minor
     - Removed. Nothing referred to it.
     - the tree itself; make test and make logic-bench after the removal
   * - L8
     - The bandwidth rows did not name the closed-loop -3 dB bandwidth; the datasheet called the
       loop gain independent of vctrl, untrue near vlow at -40 C.
     - minor
     - Both in the datasheet; the README row names the bandwidth.
     - the documents
