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
