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
     - lock_typical: the transistor loop's response to its start with about 2 ns of phase error
       (settling time and overshoot printed, figures in the datasheet). The bandwidth and phase
       margin rows need the model, which is not built.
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
     - edge_spacing row over 20 mismatch seeds; the spread over the seeds is printed beside the
       worst in the datasheet.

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
