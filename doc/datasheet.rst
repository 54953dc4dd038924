alyramp datasheet
=================

alyramp is a charge-pump PLL clock generator in SKY130 for a double-sampled switched-capacitor front
end. It multiplies a 50 MHz reference by 4, 5 or 6 and delivers two non-overlapping phases, 180 degrees
apart, at 200 to 300 MHz into 1.2 pF each, from 1.8 V ±5% over -40 to 125 C.

Every figure here comes from the schematic: kit transistors with junction areas and estimated wire
loads, kit resistors and capacitors, simulated in ngspice by the bench named beside it. Nothing is drawn
or extracted yet. The model, the logic and the layout are not built, so the rows that need them are
open and listed in signoff/pending.

Operation
---------

The oscillator is a relaxation VCO at the phase rate (F. Rezzi, F. Montecchi and R. Castello, "A
PLL-Based Frequency Synthesizer for 160-MHz Double-Sampled SC Filters", sections II.A and II.B). Each
of its two ramp capacitors (152 fF MIM) is reset to vdd by a pfet and discharged by the tuning current
until a skewed threshold inverter fires, and two cascaded NAND SR latches then swap the ramps. A
half-period is C (vdd - V_sw) / I + t_d, with the latch delay t_d kept apart from the ramp time.

Two phase generators are copies of the same ramp and latch cells. They are triggered from opposite
oscillator phases, and the ramp that ends a phase is discharged at 1.5 times the oscillator current, so
each phase ends a third of a ramp time early and both phases are low for about T_r/3 between sampling
edges. The sampling edges are the falling edges of phi1 and phi2. Their spacing rests on the match of
the three cells, which share one repeated sink unit (nfet w = 16, l = 4). Both oscillator latch
outputs have identical buffers, one driving phi and the other an equal dummy load.

The tuning current itune is the sum of a 4-bit band current (50 uA plus 10 uA a code at typical) and
a fine current (vctrl - vmid) / R_vi of 45 uA/V. The pump reference iref_cp is one third of the total
itune, so the loop gain follows the ramp current and not the position of vctrl inside its window. The
pump scales iref_cp by 1, 0.97 and 0.94 at divide by 6, 5 and 4. The loop filter is R1 = 16 kohm in
series with C1 = 28 pF, C2 = 0.5 pF at the pump node and R3 = 20 kohm with C3 = 0.3 pF in front of
the V-to-I converter. While cal is high the pump output is off and a divider of the filter's own holds
vcp and C1 at vdd/2.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - vdd, vss
     - supply
     - 1.8 V ±5%
   * - ref_in
     - in
     - 50 MHz reference, rising edges active
   * - phi1, phi2
     - out
     - the two phases, 1.2 pF each, high while a phase is active, falling edge samples
   * - phi
     - out
     - buffered oscillator output, also the divider clock
   * - fb
     - out
     - divided clock at the detector input
   * - up, dn
     - out
     - detector outputs, for the lock window
   * - vlow, vhigh
     - out
     - vctrl below 0.3056 vdd, above 0.6944 vdd
   * - band3 .. band0
     - in
     - band code
   * - sel5, sel6
     - in
     - divide by 5 or 6, divide by 4 when both are low
   * - cal
     - in
     - calibration: pump off, filter held at vdd/2
   * - en
     - in
     - enable of bias, V-to-I and oscillator
   * - gate_en
     - in
     - phase enable, taken over on the next full pulse
   * - vctrl
     - test
     - control voltage

Results
-------

RESULTS_BY_CORNER

Blocks
------

BLOCK_TABLE

Power
-----

POWER_TABLE

Area
----

AREA_TABLE

Open items
----------

OPEN_ITEMS
