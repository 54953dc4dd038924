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

The blocks are judged by their own benches against the rows of the project's configuration (the
rows after reference_spur above). The figures that set the loop are these, at typical unless named.

.. list-table::
   :header-rows: 1

   * - quantity
     - value
     - bench
   * - latch delay t_d (typical, slow, fast)
     - 315, 371, 234 ps
     - ramp_core
   * - tuning current for 200 and 300 MHz (typical, slow, fast)
     - 76 and 124, 76 and 127, 69 and 110 uA
     - ramp_core
   * - band current at vmid, band 0 to 15 (typical, slow, fast)
     - 50 to 199, 45 to 159, 63 to 249 uA
     - vtoi
   * - fine converter gain (typical, slow, fast)
     - 45.0, 36.4, 54.7 uA/V
     - vtoi
   * - oscillator gain near 300 MHz
     - about 95 MHz/V at typical, 59 MHz/V at slow
     - vco
   * - pump current over iref_cp at divide by 6, 5, 4
     - 0.998, 0.968, 0.938
     - charge_pump
   * - up and down DC current match over 0.5 V to vdd - 0.5 V
     - within 0.85%
     - charge_pump
   * - detector reset pulse (typical, slow, fast)
     - 221, 283, 181 ps
     - pfd
   * - divider clock-to-fb delay, the same at every ratio
     - 178 ps
     - divider
   * - clock buffer delay and 50% to 10% fall into 1.2 pF
     - 312 ps and 66 ps (89 ps at slow)
     - clock_buffer
   * - filter zero and third pole
     - 354 kHz and 27 MHz
     - loop_filter
   * - itune noise at 1 MHz, band 8 (typical, slow)
     - 72 and 91 ppb per root Hz, -98.4 and -96.3 dBc/Hz at 300 MHz
     - vtoi_noise

gate_en is sampled while a phase is high and passed on while it is low, so a change takes effect on
the next full pulse, one or two phase cycles after gate_en moves, and a pulse is never cut.

Power
-----

The whole IP draws 5.11 mW at typical in lock at 200 MHz with 1.2 pF on each phase (lock_typical,
averaged over the last 20 reference cycles). The 300 MHz row needs the lock bench at divide by 6,
which is not built. The block benches at typical give this split at 300 MHz, each block with its own
bench's load, 7.4 mW in all.

.. list-table::
   :header-rows: 1

   * - block
     - supply current
     - condition
   * - ramp_core
     - 1570 uA
     - 300 MHz, seven sinks at 124 uA
   * - clock_buffer, two
     - 2 x 872 uA
     - 300 MHz into 1.2 pF, of which 648 uA charges the load
   * - vtoi
     - 519 uA
     - band 8 at vmid, itune and iref_cp included
   * - charge_pump
     - 166 uA
     - iref_cp of 40 uA
   * - bias
     - 45 uA
     - 20 uA branches and the vmid divider
   * - pfd
     - 40 uA
     - 50 MHz at zero error
   * - divider
     - 19 uA
     - 300 MHz, divide by 4
   * - loop_filter
     - 0 (180 uA while cal is high)
     - precharge divider switched by cal

Area
----

The block is not drawn yet, so no layout area is given. The kit passives as sized in the schematics
take about 17,500 um2: the loop filter 14,600 um2 (C1 alone 14,000 um2), the pump's compensation and
buffer capacitors 1,800 um2, and the V-to-I's capacitor and resistors about 1,000 um2.

Open items
----------

signoff/pending lists every open item with its reason. In short:

- the loop model (bandwidth, phase margin, cold start and jitter rows), the lock bench at divide by 6
  on every corner (static phase error, power at 300 MHz, model agreement), the logic with its bench,
  reset test and flow, the drawn ramp core and the four faults are not built;
- the detector's reset pulse (283 ps) and complement skew (12.2 ps) miss at slow;
- the latch delay is 371 ps at slow against 350 ps, although every corner reaches 300 MHz at 127 uA
  or less;
- the V-to-I misses its noise line at slow (-96.3 against -102 dBc/Hz), its output compliance at slow
  (1.27% against 1%) and its fine linearity at fast (6.3% against 5%);
- the up and down pump gains differ by 3.2 to 3.9% against 3%, although the DC currents match within
  0.85%.

The edge spacing meets its binding row over 20 mismatch seeds (worst 1.18%, seeds from 0.08%), but
three seeds miss the 0.7% stretch limit. The figure is the worst deviation of either interval, so a
mean of 0.45% over the seeds means a standard deviation near 0.56% of a half-period, above the 0.45%
that the budget holds for it.
