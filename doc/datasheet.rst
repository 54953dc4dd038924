alyramp datasheet
=================

alyramp is a charge-pump PLL clock generator in SKY130 for a double-sampled switched-capacitor front
end. It multiplies a 50 MHz reference by 4, 5 or 6 and delivers two non-overlapping phases, 180 degrees
apart, at 200 to 300 MHz into 1.2 pF each, from 1.8 V ±5% over -40 to 125 C.

Every figure here comes from the schematic (kit transistors with junction areas and estimated wire
loads, kit resistors and capacitors, simulated in ngspice by the bench named beside it), from the
loop model fitted at each corner to short block simulations (the model bench), or, where it says so,
from the extracted layout of the ramp core. The ramp core is drawn and passes its own configuration
(signoff/ramp_core.toml), but the loop's transistor rows still simulate its schematic, because the
drawn core is not yet fast enough (see Layout). The jitter is an estimate from simulated sensitivities
and device noise. Open rows are listed in signoff/pending.

Operation
---------

The oscillator is a relaxation VCO at the phase rate (F. Rezzi, F. Montecchi and R. Castello, "A
PLL-Based Frequency Synthesizer for 160-MHz Double-Sampled SC Filters", sections II.A and II.B). Each of
its two ramp nodes (a 96 fF MIM capacitor, about 30 fF of threshold gate and a cascode's drain) is
reset to vdd by a pfet, which also carries the sink current while the ramp idles, and is discharged
by the tuning current through the cascode until a skewed threshold inverter fires, and one NAND SR latch
level, driven straight from the two thresholds, swaps the ramps. Each threshold's sense node is cleared
while its own ramp resets, so its set pulse ends before the other ramp can cross, and en low pulls one
set input low and holds the other high, so every latch rests with its phase low. A half-period is C (vdd - V_sw) / I + t_d, with the latch delay t_d kept
apart from the ramp time. The threshold inverter fires later on a slower ramp, so the loop model fits
t_d(I) = t_d + t_r (sqrt(100 uA / I) - 1) over bands 0, 5, 10 and 15 at each corner; a single t_d left
its half-periods up to 0.6% short between the fitted bands.

Two phase generators are copies of the same ramp and latch cells. They are triggered from opposite
oscillator phases, and the ramp that ends a phase is discharged at 1.5 times the oscillator current, so
each phase ends a third of a ramp time early and both phases are low for about T_r/3 between sampling
edges. The sampling edges are the falling edges of phi1 and phi2. Their spacing rests on the match of
the three cells, which share one repeated sink unit (nfet w = 16, l = 4). Every sink runs all the time
under an nfet cascode, so its drain never switches and shares no charge with the ramp. The cascode
gate comes from a quarter sink unit feeding a pfet mirror into a diode of a sixteenth of the unit's
W/L, so it sits a threshold and about twice the unit's overdrive above vss and follows the current
and temperature. The phase generators' 1.5 times sinks have cascodes of 1.5 times the width. Both
oscillator latch
outputs have identical buffers, one driving phi and the other an equal dummy load. Each phase output
is an inverter on its phase generator latch's complement side.

With en high, both oscillator ramps below threshold is a second stable state of the latch, with both
phases high and every ramp discharging. Two measures keep the sampling phases apart there. A phase
generator in that state has its complement side high, so its p output is low. A weak NAND of phase and
phase_b turns on a pfet on each oscillator ramp once both phases have been high for longer than a
latch transition, which lifts both ramps above threshold until the latch falls to one side, and the
oscillator runs again without en. The ramp_core bench starts every ramp at 0 V with en held high and
checks both.

The tuning current itune is the sum of a 4-bit band current (50 uA plus 10 uA a code at typical) and
a fine current (vctrl - vmid) / R_vi of 45 uA/V. The pump reference iref_cp is one third of the total
itune, so the loop gain follows the ramp current. Near vlow at -40 C the fine converter's slope, and
the loop gain with it, falls (see Loop rows). The pump scales iref_cp by 1, 0.97 and 0.94 at divide
by 6, 5 and 4. The loop filter is R1 = 16 kohm in series with C1 = 28 pF, C2 = 0.5 pF at the pump
node and R3 = 20 kohm with C3 = 0.3 pF in front of the V-to-I converter. While cal is high the pump
output is off and a divider of the filter's own holds vcp and C1 at vdd/2.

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

Logic
-----

The control logic (rtl/alyramp_ctrl.sv) runs on the reference clock. It starts the analog blocks, finds
the band by counting fb cycles against the reference with vctrl held at vmid, declares lock and loss of
lock, follows drift with single band steps once locked, opens the phase gates and holds the register
block. fb and both edges of phi are handled in their own clock domains, and every crossing into the
clk_ref domain goes through two flops. rst_n is asserted asynchronously and released in each domain by
two flops on that domain's clock. While rst_n is low every output is low and every register holds its
reset value.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - clk_ref
     - in
     - 50 MHz reference, rising edge, clock of the sequencer and the registers
   * - rst_n
     - in
     - asynchronous reset, active low
   * - fb
     - in
     - divided clock, counted in the band search, watched for a stopped oscillator and clock of the
       reference watchdog
   * - phi
     - in
     - oscillator clock, both edges sample the error pulse
   * - up, dn
     - in
     - detector outputs, each sampled by its own flops, either one high forms the error pulse
   * - vlow, vhigh
     - in
     - window comparators on vctrl
   * - en
     - out
     - enable of bias, V-to-I and oscillator
   * - cal
     - out
     - calibration, pump off and filter held at vdd/2
   * - band[3:0]
     - out
     - band code in use
   * - sel5, sel6
     - out
     - divide by 5 or 6, divide by 4 when both are low
   * - gate_en
     - out
     - phase enable
   * - lock
     - out
     - lock flag
   * - reg_addr[1:0], reg_wdata[7:0], reg_write
     - in
     - register address, write data and write strobe
   * - reg_rdata[7:0]
     - out
     - register read data

Registers
~~~~~~~~~

A write is taken on the rising edge of clk_ref while reg_write is high. reg_rdata is registered and
shows the register that reg_addr selected at the previous rising edge, so a read has one cycle of
latency and needs no strobe. Bits not listed read 0 and ignore writes. A flag that is set by the logic in
the same cycle as a write clears it stays set.

.. list-table::
   :header-rows: 1

   * - address
     - bits
     - name
     - access
     - reset
     - function
   * - 0
     - 0
     - enable
     - read, write
     - 0
     - 1 runs the sequence, 0 turns the IP off
   * - 0
     - 2:1
     - ratio
     - read, write
     - 0
     - 0, 1 and 2 divide by 4, 5 and 6. A write of 3 is refused and keeps the previous ratio.
   * - 0
     - 3
     - manual
     - read, write
     - 0
     - use the manual band and skip the search
   * - 0
     - 4
     - restart
     - write, reads 0
     - 0
     - 1 written with enable runs the sequence again
   * - 0
     - 5
     - hold_gates
     - read, write
     - 0
     - keep the gates closed whenever lock is low
   * - 1
     - 3:0
     - manual_band
     - write
     - 0
     - band used in manual mode
   * - 1
     - 3:0
     - band
     - read
     - 0
     - band in use, trial bands included
   * - 2
     - 0
     - lock
     - read
     - 0
     - the lock output
   * - 2
     - 1
     - lost_lock
     - read, write 1 to clear
     - 0
     - sticky, set when lock is lost in the locked state and when the oscillator stops in PULL or
       LOCKED
   * - 2
     - 2
     - cal_failed
     - read
     - 0
     - no lock within 1024 cycles of entering PULL
   * - 2
     - 3
     - calibrated
     - read
     - 0
     - set at the first lock of a sequence, manual or not
   * - 2
     - 4
     - ratio_refused
     - read
     - 0
     - the last control write carried ratio 3
   * - 2
     - 5
     - band_moved
     - read, write 1 to clear
     - 0
     - sticky, set by every tracking step
   * - 2
     - 7:6
     - state
     - read
     - 0
     - 0 off, 1 start or search, 2 pull-in or failed, 3 locked
   * - 3
     - 7:0
     - lock_count
     - read, write
     - 32
     - consecutive good cycles needed for lock. A write below 16 is stored as 16 and a write above
       128 as 128.

A write to address 0 starts a new sequence when it changes enable, or when it carries enable with restart
or with a legal ratio other than the one in use. Any other control write only stores its fields.
hold_gates acts at once: written while lock is low, it closes gates left open by an earlier loss of
lock on the edge of the write. manual and manual_band should be changed together with a restart, because the
sequence reads them as it runs. Setting manual suspends band tracking at once, and clearing it in lock
lets tracking start from the band in use. A write of ratio 3 sets ratio_refused and leaves the ratio and
every output unchanged, while enable, manual, hold_gates and restart of the same write are still taken.
The next control write with a legal ratio clears ratio_refused. A ratio written while enable is low is
stored and used by the next sequence.

Sequence
~~~~~~~~

Every cycle count below is in clk_ref cycles, except the fb count of the band search. The sequence
starts one cycle after the write that requests it and is postponed while control writes follow on
consecutive cycles.

.. list-table::
   :header-rows: 1

   * - state
     - state code
     - length
     - en, cal
     - band
     - gate_en, lock
   * - OFF
     - 0
     - until enabled
     - low, low
     - 0
     - low, low
   * - CLOSE
     - 1
     - 4 cycles
     - held for 2 cycles, then low, low
     - held
     - low, held for 2 cycles
   * - START
     - 1
     - 32 cycles
     - high, high
     - 8 (manual_band in manual mode)
     - low, low
   * - SETTLE
     - 1
     - 8 cycles
     - high, high
     - trial band
     - low, low
   * - COUNT
     - 1
     - 32 cycles
     - high, high
     - trial band
     - low, low
   * - READ
     - 1
     - 1 to 16 cycles
     - high, high
     - trial band
     - low, low
   * - FINAL
     - 1
     - 8 cycles
     - high, high
     - search result
     - low, low
   * - PULL
     - 2
     - until lock
     - high, low
     - search result, tracking steps once calibrated
     - low, low (gate_en stays high after a loss of lock or a band step without hold_gates)
   * - LOCKED
     - 3
     - until lost
     - high, low
     - tracking steps
     - high, high
   * - FAILED
     - 2
     - until a new sequence
     - high, low
     - held
     - low, low (gate_en as in PULL)

CLOSE pulls gate_en low on its first cycle and holds every other output for 2 cycles, lock included.
Then lock, calibrated and cal_failed are cleared and en and cal fall for 2 cycles, which resets the
bias, the V-to-I and the ramp core on every sequence. With enable set the sequence goes on to
START, sets en and cal, and sets sel5 for ratio 1 or sel6 for ratio 2. With enable clear it goes to
OFF, where band returns to 0. sel5 and sel6 keep their last values while the IP is off.

START waits 32 cycles for the bias and the oscillator. In manual mode the sequencer then drops cal and
goes to PULL with the manual band. Otherwise the search tests one band bit per step from bit 3 down to
bit 0. Each step sets the trial band (the bits kept so far and the bit under test), waits 8 cycles in
SETTLE and opens a count window of 32 cycles in COUNT. The fb domain counts fb rising edges while the
window, passed through two fb flops, is open, and the count saturates at 63. READ waits until the fb
side has acknowledged the end of the window, which takes two fb edges and two reference cycles, or for
16 cycles at most, so the count is static when it is read. The bit is kept when the count is 32 or less.
A window that the fb side never acknowledged reads as a count of zero, so its bit is kept. After bit 0
the result is held with cal high for 8 cycles in FINAL, and then cal falls and PULL begins. The search
thus ends on the highest band whose fb count at vmid is at most 32, which is the highest band at or
below the target frequency within the count's resolution of 1/32.

With READ taking 4 cycles, cal falls 221 cycles (4.42 us) after the enabling write, and lock can follow
32 cycles later with the default lock count, 5.06 us after the write.

Lock and loss of lock
~~~~~~~~~~~~~~~~~~~~~

The error pulse (up or dn) is sampled on both edges of phi, each edge with its own samples. A pulse
that one rising and one falling edge both catch spans two or more phi edges and is called wide. A pulse
that two rising edges or two falling edges in a row catch spans three or more phi edges and is called
very wide. Each result reaches clk_ref through two flops and counts in the reference cycle in which it
arrives.

In PULL a reference cycle is good when it brings no wide pulse, vctrl is inside the window (vlow and
vhigh both low after two flops), fb has moved in the last 3 cycles and phi has moved since the last
sample, because a stopped oscillator also stops the phi samplers and would otherwise bring only good
cycles. A cycle that is not good restarts the count. At the lock_count-th
consecutive good cycle the sequencer enters LOCKED, lock and gate_en rise on the same edge, and
calibrated is set.

In LOCKED the sequencer keeps one bit for each of the last 16 reference cycles, set when the cycle
brought a very wide pulse. Lock is lost when 4 or more of these 16 bits are set, when the reference
watchdog fires, or when phi has not moved between two samples (see Stopped oscillator). vctrl outside the window does not clear lock by itself, because band tracking acts on
it. On a loss of lock the sequencer returns to PULL and sets lost_lock, and lock falls. gate_en stays
high unless hold_gates is set, in which case it falls with lock. Lock returns through the same count of
good cycles without a new search, and gate_en rises with it.

Band tracking
~~~~~~~~~~~~~

Band tracking runs in PULL and LOCKED once calibrated is set and phi is moving, never in manual mode. When vhigh stays
high for 16 consecutive reference cycles the band steps up by one, and when vlow does, it steps down by
one, which moves vctrl back towards the centre. A wide pulse within the first 15 of those cycles
restarts the count. No step is taken beyond band 0 or band 15.

Every step sets band_moved and restarts the lock count. A step taken in LOCKED also returns the
sequencer to PULL and clears lock, and with hold_gates it closes the gates. It does not set lost_lock.
Because the step leaves LOCKED, the loss-of-lock history starts from zero at the next lock, and no
mask follows the step. Lock comes back after lock_count good cycles and a closed gate with it, so
with hold_gates every step leaves a gap in the phases of at least the lock count.

Lock timeout
~~~~~~~~~~~~

A band search alone cannot tell a reachable end band from a target out of reach, and a search that the
reference interrupted can end on a wrong band. Every entry to PULL (after the search or the manual
start, after a loss of lock and after a tracking step taken in LOCKED) therefore starts a 10-bit timer,
and a control write that changes manual restarts it. When PULL has not locked 1024 cycles after that
start, in either mode and whatever the band, the sequencer enters FAILED and sets cal_failed. In
FAILED en stays high and cal low, the band is held, and lock stays low even if the loop settles later.
Only a new sequence (restart, ratio change or disable) leaves FAILED, and its CLOSE clears cal_failed.

Stopped oscillator
~~~~~~~~~~~~~~~~~~

phi drives a twisted ring of four flops, which steps through eight states one bit at a time. The
clk_ref domain samples it through two flops and compares the two samples. phi moves the ring 3 to 7
steps between samples in lock (1 to 7 anywhere from 50 to 350 MHz), so a single quiet sample means
that the oscillator has stopped. In LOCKED the sequencer then clears lock, sets lost_lock and returns
to PULL, 2 to 3 reference cycles after the last phi edge, and with hold_gates gate_en falls with lock.
The status lock bit clears on the same edge. Band tracking and the good-cycle count pause while phi is
quiet. Above 350 MHz a running phi can look quiet for a sample, which can happen only in PULL on a
wrong band and then pauses the good-cycle count for that cycle.

The restart waits for fb. fb drives a two-bit Gray count, which the clk_ref domain reads through two flops. Two bits alias only
at fb = 200 MHz, above the fastest divided clock, where a single toggle would look still at 100 MHz.
When the count has not moved for 16 reference cycles in PULL or LOCKED, the sequencer clears lock and
the gate register, sets lost_lock and starts a new sequence, whose CLOSE holds en low for 2 cycles. A
running oscillator moves the count at least every fourth cycle (fb at 15 MHz), so the check is
silent in normal operation. The ramp core leaves its dead state by itself (see Ramp core), and an
oscillator stopped for any other reason restarts through this sequence.

Reference watchdog
~~~~~~~~~~~~~~~~~~

The sequencer stops with clk_ref, so the watchdog runs on fb. A flag toggles on every falling edge of
clk_ref, half a period away from the fb edge that samples it in lock, and reaches the fb domain through
two flops. The watchdog marks the reference stopped at the fourth consecutive fb rising edge that sees
no change of the flag. The mark pulls lock low at once and, with hold_gates set, gate_en as well.
Without hold_gates the gates stay open. When the reference returns, the mark reaches the sequencer after
two reference cycles. If the sequencer was in LOCKED, it returns to PULL, sets lost_lock and clears its
lock register, and with hold_gates its gate register too. The mark is then acknowledged back to the fb
domain and cleared, and lock returns after lock_count good cycles. The band is kept.

Known limits
~~~~~~~~~~~~

- Register writes on the first two rising edges of clk_ref after rst_n rises are lost, because the
  clk_ref domain leaves reset through two flops.
- lock stays high for the 2 cycles of CLOSE after gate_en has fallen.
- A reference stop outside LOCKED is not flagged at once. During a count window the fb count then
  saturates, so the bit under test is dropped and the search can end below the target. The lock
  timeout flags it 1024 cycles after PULL begins.
- After a watchdog event lost_lock is set only once the reference has returned.
- An oscillator that never runs again restarts the sequence every time the search ends, with
  lost_lock set.
- Band tracking has the hysteresis of the vctrl window, so after a drift and its return the band can
  stay up to two steps from where calibration left it, with vctrl inside the window.

Logic bench
~~~~~~~~~~~

tb/logic_bench.cpp closes the Verilated logic around the C++ loop model and checks the logic's outputs
and registers in each case. The run behind this table was ``build/bin/logic_bench
tests/cases/model_typical.params tests/cases/model_fast.params``, as CI runs it, on the parameter files
that make model-params wrote from the model bench at typical and fast. fast_first_step scales the band
currents to put band 8 at 640 and 440 MHz. All 25 cases passed (failures = 0, listed_misses = 0)
on the parameter sets of the cascode core. drift_in_lock's check that the band returns within one of
the start stays listed, because its bound does not follow from the design (see Known limits).
The Icarus reset test (tb/logic_reset.sh) showed no unknown output.

.. list-table::
   :header-rows: 1

   * - case
     - what it checks
     - result
   * - cold_start_n4, _n5, _n6
     - lock within 15 us of enable, gate_en with lock, search from band 8 to the highest band at or
       below the target, lock count of narrow pulses, outputs and status held for 5 us, sel5 and sel6
     - lock after 5.61, 5.41 and 5.31 us on bands 3, 6 and 9
   * - fast_first_step
     - band 8 at 640 and 440 MHz, the saturated count drops bit 3 and the search ends right
     - bands 8, 4, 2, 1, 0 in both runs
   * - end_bands_reachable
     - targets inside the fine reach of band 0 and band 15 lock without cal_failed
     - pass
   * - unreachable_target
     - targets far above and below reach set cal_failed 1024 cycles after cal falls, never lock or
       open the gates
     - flagged after 1024 cycles in both
   * - just_past_reach
     - a target 1% past the reach of band 15 never toggles lock or gate_en, and sets cal_failed
     - cal_failed set, vctrl 1.308 V
   * - drift_in_lock
     - a drift worth three bands and back with hold_gates, steps with the drift only, lock and gates
       back after every step, no gate interval under 16 cycles, band_moved set and cleared, lost_lock
       clear
     - band 6 to 8 and back to 7, shortest gate interval 1.22 us; the check that the band returns
       within one of the start is listed and met on these sets (6 to 9 and back to 8 on the sets
       before)
   * - reference_stop, reference_stop_hold
     - lock low within 300 ns of a reference stop, gates closed only with hold_gates, lost_lock set after
       the return, relock within 20 us, band kept
     - lock low after 135 ns, back 3.52 us after the return
   * - ratio_change_locked
     - divide by 4 to 5 in lock, gates close before any other output changes, en low for 2 cycles,
       relock with sel5 and the right band within 15 us
     - next output 40 ns after the gates
   * - restart_and_disable
     - restart and disable close the gates first, restart holds en low for 2 cycles, reads 0 and
       relocks, disable ends in OFF
     - pass
   * - ratio_3_refused
     - ratio 3 in lock sets ratio_refused, keeps ratio 0 and every output, a legal write clears it
     - pass
   * - frequency_step_loss
     - a 10% current step sets lost_lock and clears lock with the gates left open, relock within 30 us,
       lost_lock sticky until written 1
     - lock back after 5.02 us
   * - reset_mid_search
     - reset during the search gives reset outputs and registers, and a second cold start locks
     - pass
   * - manual_band
     - cal high for the 32 cycles of START only, the manual band set once and read back
     - pass
   * - registers
     - reset values, lock_count clamping and read back, restart reading 0, band reading the band in use,
       nothing starting while disabled, lock no sooner than 128 cycles after cal with a count of 128
     - pass
   * - reference_stop_in_search
     - divide by 6, the reference stopped for 2 us in the first count window, then lock or cal_failed
       within 1100 cycles of cal falling, never lock or gates on a wrong band
     - band 7 against 9, cal_failed 1024 cycles after cal fell
   * - manual_to_automatic_unreachable
     - manual band 15 at divide by 4, manual cleared 256 cycles into PULL, cal_failed 1000 to 1100
       cycles after that write, no new sequence, no lock, no gates
     - flagged 1025 cycles after the write
   * - hold_gates_unlocked
     - hold_gates written after a loss of lock without it closes the open gates within one cycle, and
       they open again with lock
     - pass
   * - random_register_writes
     - 1000 seeded random writes to every register with 8% current steps, gate_en never high without
       lock at a reference edge once hold_gates is written, at least 10 writes of hold_gates with
       lock low and the gates open
     - 20 such writes, no bad cycle
   * - inputs_sampled_alone
     - every cell that up, dn, vlow and vhigh drive in the synthesised logic is a flip-flop
       (tb/input_sampling.ys, six flops)
     - pass
   * - oscillator_stall_locked, oscillator_stall_pull
     - the oscillator parked in the ramp core's dead state in LOCKED (with hold_gates) and in PULL
       12 cycles before lock would rise: restart within 30 cycles with en low for 2 cycles, lock and
       gates down no later than en, no lock on the stopped oscillator, lost_lock set, lock within
       15 us of the stall on the right band
     - en fell 22 and 21 cycles after the stall, lock back after 5.77 and 6.01 us
   * - oscillator_stall_lock_fall
     - the oscillator stopped in LOCKED at divide by 5, at eight points of the reference cycle with
       hold_gates and one without: lock and the status lock bit fall within 3 reference cycles,
       lost_lock is set, the band holds until the restart, the gates close with lock under
       hold_gates and stay open without it until the restart, lock within 15 us
     - lock fell 2.00 to 2.88 cycles after the stall

Implementation
~~~~~~~~~~~~~~

flow/flow.sh takes rtl/alyramp_ctrl.sv through the stock OpenROAD flow on sky130hd (``make flow``, or
the flow bench in signoff). The constraints time clk_ref at 50 MHz, fb at 160 MHz and phi at 620 MHz
on both edges, in three asynchronous groups. 620 MHz lies above the oscillator's highest rate at every
corner (531.7 MHz at fast and 365.1 MHz at slow on the extracted core), because the flow times one
clock set for both Liberty corners. up, dn, vlow, vhigh and rst_n are false paths into their
synchronisers. The register port has 30% of the reference period as input and output delay, and the
analog controls are bounded at a quarter of the reference period. A 5% derate applies to every cell
and net, early and late, and hold is repaired with 50 ps of margin.

The slow corner is ss_n40C_1v60 and the fast corner ff_n40C_1v95. The Liberty set has no 125 C view,
and at 1.60 V the -40 C view is the slower of the two ss views for this logic, by 0.16 ns on the
phi paths. Two flow settings were needed at slow. The falling-edge flop with a clear (dfrtn_1) is
kept out of synthesis, so the falling-edge registers of phi are rising-edge flops behind a clock
inverter, and after the clock tree each reset net that misses its removal time gets a buffer.

.. list-table::
   :header-rows: 1

   * - figure
     - slow
     - fast
   * - setup slack (ns)
     - 0.031
     - 1.171
   * - hold slack, removal included (ns)
     - 0.059
     - 0.064
   * - routing, antenna and unrouted-net violations
     - 0
     -
   * - standard-cell area, tap cells left out (um2)
     - 10,392
     -
   * - standard cells, tap cells left out
     - 901
     -
   * - flow run time, two cores (s)
     - 262
     -

These figures come from the flow bench of the clean-clone CI run of commit 8f505ad (``sh flow/flow.sh``, the flow's final report and
metrics) on this release's logic. phi is constrained at 620 MHz, above the slow corner's own highest
rate of 368 MHz, and the setup slack moves by tens of ps with placement. No DRC or LVS deck was run on the flow's
GDS.

Results
-------

Generated by tools/results_table from the values of the clean-clone CI run of commit 8f505ad (.ci/run, exit 0, 65.5 minutes; signoff/alyramp.toml SIGNOFF OPEN with vtoi_fine_linearity on signoff/pending). The column from names each figure's source: model (the loop model fitted to the blocks at that corner), schematic (the blocks' transistor netlists), schematic with extracted core (the same, with the extraction of the ramp core's drawing, which the bench holds), extracted layout (the drawn ramp core alone), settling run (the loop with the oscillator and divider fitted at the corner and the other blocks on transistors), ten cycles (ten reference cycles of the whole transistor loop started in lock, and the pre-roll before them, in which the loop does not correct) or logic. The lock bench's plan: fast two runs, slow two runs, typical two runs.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - unit
     - typical
     - slow
     - fast
     - mismatch seeds
     - from
   * - lock_typical
     - at most 50
     - ps
     - 0.2052
     - 
     - 
     - 
     - schematic with extracted core
   * - lock_every_corner
     - at most 50
     - ps
     - 0.1035
     - 0.7029
     - 0.519
     - 
     - settling run
   * - static_phase_error
     - at most 150
     - ps
     - 12.88
     - 12.43
     - 16.74
     - 
     - settling run
   * - power
     - at most 10
     - mW
     - 7.98
     - 
     - 
     - 
     - schematic with extracted core, ten cycles
   * - model_agreement
     - at most 20
     - %
     - 5.77
     - 6.923
     - 9.128
     - 
     - model against settling run and schematic with extracted core
   * - vco_reaches_200
     - at most 200
     - MHz
     - 88.45
     - 99.94
     - 105.1
     - 
     - schematic with extracted core
   * - vco_reaches_300
     - at least 300
     - MHz
     - 442.6
     - 367.6
     - 559.6
     - 
     - schematic with extracted core
   * - band_overlap
     - at least 10
     - %
     - 69.18
     - 66.28
     - 71.03
     - 
     - schematic with extracted core
   * - bandwidth_n4
     - at least 1.5, at most 3
     - MHz
     - 2.4
     - 2.359
     - 2.515
     - 
     - model
   * - bandwidth_n5
     - at least 1.5, at most 3
     - MHz
     - 2.316
     - 2.212
     - 2.537
     - 
     - model
   * - bandwidth_n6
     - at least 1.5, at most 3
     - MHz
     - 2.467
     - 2.283
     - 2.572
     - 
     - model
   * - phase_margin_n4
     - at least 55
     - deg
     - 64.01
     - 63.92
     - 63.21
     - 
     - model
   * - phase_margin_n5
     - at least 55
     - deg
     - 64.05
     - 64.24
     - 63.23
     - 
     - model
   * - phase_margin_n6
     - at least 55
     - deg
     - 63.96
     - 64.09
     - 63.26
     - 
     - model
   * - cold_start_lock
     - at most 15
     - us
     - 5.7
     - 5.6
     - 5.7
     - 
     - model
   * - jitter
     - at most 15
     - ps
     - 
     - 12.34
     - 
     - 
     - model, estimate
   * - edge_spacing
     - at most 1.5
     - %
     - 
     - 
     - 
     - 0.07914 to 0.9046
     - schematic with extracted core
   * - edge_spacing_corners
     - at most 1.5
     - %
     - 0.1828
     - 0.1043
     - 0.2192
     - 
     - schematic with extracted core
   * - nonoverlap
     - at least 120
     - ps
     - 373.3
     - 347.6
     - 383.6
     - 
     - schematic with extracted core
   * - reference_spur
     - at most -35 (stretch)
     - dBc
     - -82.35
     - -84.67
     - -76.59
     - 
     - schematic and model
   * - edge_spacing_stretch
     - at most 0.7 (stretch)
     - %
     - 
     - 
     - 
     - 0.07914 to 0.9046
     - schematic with extracted core
   * - logic_bench
     - at most 0
     - 
     - 0
     - 
     - 
     - 
     - logic
   * - logic_cases
     - at least 8
     - 
     - 25
     - 
     - 
     - 
     - logic
   * - logic_reset
     - at most 0
     - 
     - 0
     - 
     - 
     - 
     - logic
   * - flow_routing
     - at most 0
     - 
     - 0
     - 
     - 
     - 
     - logic
   * - flow_setup_slack
     - at least 0
     - ns
     - 0.031
     - 
     - 
     - 
     - logic
   * - flow_hold_slack
     - at least 0
     - ns
     - 0.0593
     - 
     - 
     - 
     - logic
   * - bias_start_supply
     - at least 16, at most 24
     - uA
     - 20.22
     - 20.35
     - 20.73
     - 
     - schematic
   * - bias_start_enable
     - at least 16, at most 24
     - uA
     - 20.22
     - 20.35
     - 20.73
     - 
     - schematic
   * - bias_off
     - at most 0.1
     - uA
     - 0.001336
     - 0.02385
     - 0.0003351
     - 
     - schematic
   * - bias_vmid
     - at least -9, at most 9
     - mV
     - -0.0338
     - 0.2192
     - -0.1999
     - 
     - schematic
   * - bias_vmid_settling
     - at most 500
     - ns
     - 162.3
     - 197
     - 134.1
     - 
     - schematic
   * - pfd_up_pulse
     - at least 150, at most 250
     - ps
     - 187.2
     - 238.2
     - 156.2
     - 
     - schematic
   * - pfd_down_pulse
     - at least 150, at most 250
     - ps
     - 187.2
     - 238.2
     - 156.2
     - 
     - schematic
   * - pfd_complements
     - at most 10
     - ps
     - 1.13
     - 2.04
     - 1.13
     - 
     - schematic
   * - pfd_dead_zone
     - at least 0.9, at most 1.1
     - 
     - 1.024
     - 1.028
     - 1.007
     - 
     - schematic
   * - pump_match
     - at most 3
     - %
     - 0.5914
     - 0.8487
     - 0.772
     - 
     - schematic
   * - pump_ratio_n4
     - at least 0.9306, at most 0.9494
     - 
     - 0.9393
     - 0.937
     - 0.941
     - 
     - schematic
   * - pump_ratio_n5
     - at least 0.9603, at most 0.9797
     - 
     - 0.9695
     - 0.9682
     - 0.9704
     - 
     - schematic
   * - pump_off_in_calibration
     - at most 10
     - nA
     - 0.001639
     - 0.04947
     - 0.001875
     - 
     - schematic
   * - filter_zero
     - at least 320, at most 390
     - kHz
     - 354.3
     - 
     - 
     - 
     - schematic
   * - filter_third_pole
     - at least 22, at most 31
     - MHz
     - 26.97
     - 
     - 
     - 
     - schematic
   * - filter_precharge
     - at most 4.5
     - mV
     - 0.1906
     - 0.4588
     - 0.741
     - 
     - schematic
   * - filter_precharge_leak
     - at most 1
     - nA
     - 0.001615
     - 0.1555
     - 0.001824
     - 
     - schematic
   * - divider_n4
     - at least 3.99, at most 4.01
     - 
     - 4
     - 4
     - 4
     - 
     - schematic with extracted core
   * - divider_n5
     - at least 4.99, at most 5.01
     - 
     - 5
     - 5
     - 5
     - 
     - schematic with extracted core
   * - divider_n6
     - at least 5.99, at most 6.01
     - 
     - 6
     - 6
     - 6
     - 
     - schematic with extracted core
   * - divider_fast_clock_n4
     - at least 3.99, at most 4.01
     - 
     - 4
     - 4
     - 4
     - 
     - schematic with extracted core
   * - divider_fast_clock_n5
     - at least 4.99, at most 5.01
     - 
     - 5
     - 5
     - 5
     - 
     - schematic with extracted core
   * - divider_fast_clock_n6
     - at least 5.99, at most 6.01
     - 
     - 6
     - 6
     - 6
     - 
     - schematic with extracted core
   * - divider_slow_clock_n4
     - at least 3.99, at most 4.01
     - 
     - 4
     - 4
     - 4
     - 
     - schematic with extracted core
   * - divider_slow_clock_n5
     - at least 4.99, at most 5.01
     - 
     - 5
     - 5
     - 5
     - 
     - schematic with extracted core
   * - divider_slow_clock_n6
     - at least 5.99, at most 6.01
     - 
     - 6
     - 6
     - 6
     - 
     - schematic with extracted core
   * - divider_self_correction
     - at most 0
     - 
     - 0
     - 0
     - 0
     - 
     - schematic with extracted core
   * - buffer_no_runt
     - at most 0
     - 
     - 0
     - 0
     - 0
     - 
     - schematic
   * - buffer_gate
     - at most 0
     - 
     - 0
     - 0
     - 0
     - 
     - schematic
   * - buffer_gate_power_up
     - at most 0
     - 
     - 0
     - 0
     - 0
     - 
     - schematic
   * - buffer_falling_edge
     - at most 80
     - ps
     - 54.25
     - 73.29
     - 40.36
     - 
     - schematic
   * - buffer_pulse_width
     - at most 20
     - ps
     - 4.2
     - 3.7
     - 5.6
     - 
     - schematic
   * - startup_vmid
     - at most 0.5
     - %
     - 
     - 9.354e-05
     - 
     - 
     - schematic
   * - startup_vctrl
     - at most 0.5
     - %
     - 
     - 0.06768
     - 
     - 
     - schematic
   * - pump_gain_match
     - at most 3
     - %
     - 1.932
     - 1.894
     - 2.317
     - 
     - schematic
   * - vtoi_band_0
     - at least 45, at most 55
     - uA
     - 51.04
     - 
     - 
     - 
     - schematic
   * - vtoi_band_15
     - at least 180, at most 220
     - uA
     - 199.5
     - 
     - 
     - 
     - schematic
   * - vtoi_fine_gain
     - at least 40.5, at most 49.5
     - uA/V
     - 44.8
     - 
     - 
     - 
     - schematic
   * - vtoi_fine_linearity
     - at most 5
     - %
     - 4.617
     - 3.506
     - 6.153
     - 
     - schematic
   * - vtoi_pump_share
     - at least 0.32, at most 0.35
     - 
     - 0.3334
     - 0.3334
     - 0.3334
     - 
     - schematic
   * - vtoi_low_comparator
     - at least 0.51, at most 0.59
     - V
     - 0.5532
     - 0.5272
     - 0.5805
     - 
     - schematic
   * - vtoi_high_comparator
     - at least 1.15, at most 1.35
     - V
     - 1.255
     - 1.193
     - 1.318
     - 
     - schematic
   * - vtoi_output_compliance
     - at most 1
     - %
     - 0.1988
     - 0.3657
     - 0.1857
     - 
     - schematic
   * - vtoi_noise
     - at most -102
     - dBc/Hz
     - 
     - -104.9
     - 
     - 
     - schematic with extracted core, .noise estimate
   * - vtoi_pump_share_low
     - at least 0.32, at most 0.35
     - 
     - 0.3334
     - 0.3334
     - 0.3333
     - 
     - schematic
   * - vtoi_pump_share_high
     - at least 0.32, at most 0.35
     - 
     - 0.3334
     - 0.3334
     - 0.3334
     - 
     - schematic
   * - vtoi_tuning_lag
     - at most 4
     - deg
     - 1.309
     - 1.28
     - 0.9875
     - 
     - schematic with extracted core
   * - vtoi_settling
     - at most 0.6
     - us
     - 0.2654
     - 0.2892
     - 0.2843
     - 
     - schematic with extracted core
   * - vtoi_band_settling
     - at most 0.16
     - us
     - 0.04039
     - 0.03472
     - 0.09955
     - 
     - schematic with extracted core
   * - lock_rate
     - at least 299.7, at most 300.3
     - MHz
     - 300
     - 300
     - 299.9
     - 
     - schematic with extracted core, pre-roll of the ten cycles
   * - lock_count_low
     - at least 6
     - 
     - 6
     - 6
     - 6
     - 
     - schematic with extracted core, pre-roll of the ten cycles
   * - lock_count_high
     - at most 6
     - 
     - 6
     - 6
     - 6
     - 
     - schematic with extracted core, pre-roll of the ten cycles
   * - lock_typical_count_low
     - at least 4
     - 
     - 4
     - 
     - 
     - 
     - schematic with extracted core
   * - lock_typical_count_high
     - at most 4
     - 
     - 4
     - 
     - 
     - 
     - schematic with extracted core
   * - lock_correction
     - at least 5
     - %
     - 13.4
     - 13.17
     - 14.42
     - 
     - schematic with extracted core, ten cycles
   * - ramp_upper_frequency
     - at least 300
     - MHz
     - 302.4
     - 302.5
     - 302.8
     - 
     - schematic with extracted core
   * - ramp_upper_frequency_seeds
     - at least 300
     - MHz
     - 
     - 
     - 
     - 300.4 to 305.1
     - schematic with extracted core
   * - ramp_core_latch_delay
     - at most 350
     - ps
     - 232.3
     - 322.7
     - 185.4
     - 
     - extracted layout
   * - ramp_core_300_current
     - at most 180
     - uA
     - 137.1
     - 134.2
     - 133.3
     - 
     - extracted layout
   * - ramp_core_200_current
     - at least 40
     - uA
     - 86.6
     - 82.95
     - 85.16
     - 
     - extracted layout
   * - ramp_core_gap
     - at least 250
     - ps
     - 423
     - 391.3
     - 438.7
     - 
     - extracted layout
   * - ramp_core_edge_spacing
     - at most 1.5
     - %
     - 0.05151
     - 0.07307
     - 0.06139
     - 
     - extracted layout
   * - ramp_core_startup
     - at least 6
     - 
     - 9
     - 9
     - 9
     - 
     - extracted layout
   * - ramp_core_dead_overlap
     - at most 10
     - %
     - 0.04071
     - 0.2021
     - 0.0372
     - 
     - extracted layout
   * - ramp_core_dead_restart
     - at least 5
     - 
     - 9
     - 9
     - 9
     - 
     - extracted layout
   * - bandwidth_n4_low
     - at least 1.5, at most 3
     - MHz
     - 1.938
     - 1.835
     - 2.031
     - 
     - model
   * - bandwidth_n4_high
     - at least 1.5, at most 3
     - MHz
     - 2.61
     - 2.515
     - 2.685
     - 
     - model
   * - bandwidth_n5_low
     - at least 1.5, at most 3
     - MHz
     - 1.957
     - 1.827
     - 2.063
     - 
     - model
   * - bandwidth_n5_high
     - at least 1.5, at most 3
     - MHz
     - 2.638
     - 2.504
     - 2.732
     - 
     - model
   * - bandwidth_n6_low
     - at least 1.5, at most 3
     - MHz
     - 1.975
     - 1.816
     - 2.095
     - 
     - model
   * - bandwidth_n6_high
     - at least 1.5, at most 3
     - MHz
     - 2.665
     - 2.488
     - 2.778
     - 
     - model
   * - phase_margin_n4_low
     - at least 55
     - deg
     - 63.93
     - 64.82
     - 62.18
     - 
     - model
   * - phase_margin_n4_high
     - at least 55
     - deg
     - 63.82
     - 63.54
     - 63.34
     - 
     - model
   * - phase_margin_n5_low
     - at least 55
     - deg
     - 63.95
     - 64.82
     - 62.29
     - 
     - model
   * - phase_margin_n5_high
     - at least 55
     - deg
     - 63.79
     - 63.57
     - 63.36
     - 
     - model
   * - phase_margin_n6_low
     - at least 55
     - deg
     - 63.97
     - 64.83
     - 62.39
     - 
     - model
   * - phase_margin_n6_high
     - at least 55
     - deg
     - 63.76
     - 63.61
     - 63.37
     - 
     - model
   * - jitter_low
     - at most 15
     - ps
     - 
     - 13.52
     - 
     - 
     - model, estimate
   * - jitter_high
     - at most 15
     - ps
     - 
     - 11.97
     - 
     - 
     - model, estimate

Loop rows
~~~~~~~~~

The bandwidth rows (bandwidth_n4 to bandwidth_n6 and their _low and _high rows) give the closed-loop
-3 dB bandwidth of the sampled loop in the model. The open loop's unity-gain crossover, at which the
phase margin rows are taken, is lower: 1.55, 1.50 and 1.59 MHz at typical, 1.47, 1.39 and 1.43 MHz
at slow and 1.66, 1.67 and 1.69 MHz at fast, at divide by 4, 5 and 6 (crossover_n4 to crossover_n6
of ``alymodel analyse`` on tests/cases/model_typical.params, _slow and _fast, which give the same
bandwidth and phase margin figures as the table).

The _low and _high rows hold the lock current and put vctrl at the vlow or vhigh threshold. Their
fine gain is the slope at the threshold of the quadratic fitted to the fine current over the whole
window, and the tuning path's poles, and in the jitter rows the device noise, are the lock point's.
Near vlow at -40 C the fine converter's own slope lies below that of the fit, so a loop locked there
has less bandwidth and phase margin than the _low rows give. The rows are judged on the model.

Jitter
------

Integrated jitter at 300 MHz (divide by 6), slow corner (ss, 1.71 V, 125 C), from 10 kHz to 25 MHz
is estimated at 12.6 ps rms against the specification's 15 ps, and at 13.9 and 12.3 ps with the loop
locked at the vlow and vhigh thresholds (see Loop rows). ngspice's devices are silent in
transient, so this is an estimate from simulated sensitivities and device noise, not a measured
random jitter. It is printed by the model bench at the slow corner only, where the row is set.
The figures below are from the model bench at slow in the CI run of commit 9f31521 on a clean clone
(transistors, the ramp core extracted from its drawing, kicked and held by its flattened net names);
doc/phase_noise.png was drawn by ``make phase-noise`` from the same circuits.

======================================  ==============  =====================================
block                                   jitter (ps)     path to the output
======================================  ==============  =====================================
ramp core (sinks, master, thresholds)   11.39           inside the loop, high-pass
V-to-I (reference, DAC, mirror, fine)   4.93            inside the loop, high-pass
filter resistors (R1, R3), once         1.23            at vctrl, inside the loop, high-pass
pump (both switches, replica servo)     1.57            at the detector, low-pass
bias (nbias, vmid)                      0.33            both, by where it enters
phase cells (pg1 sinks and threshold)   0.29            unfiltered
total, root sum of squares              12.58
======================================  ==============  =====================================

Phase noise is -99.8 dBc/Hz at 1 MHz. doc/phase_noise.png shows it by block
(``make phase-noise``). The ramp core's part is mostly the flicker noise of its two-unit diode
master. The master is copied one to one into each side of the oscillator and is common to both
ramps, so it counts four times in power against a sink unit's own noise. At 1 MHz it is about two
thirds of the ramp core's phase noise, the sink units' own noise about a third, and the threshold
inverters a few percent (shares from the 1 MHz densities and the ramp ISF's mean).

How it is made
~~~~~~~~~~~~~~

The impulse sensitivity (ISF) of each noisy net of the ramp core comes from one transient
(benches/jitter_isf.sp, trap, 200 steps a cycle) of the core at the lock current of the fitted
model. 30 charge kicks of 1 fC (ramps) or 2 fC (sense and latch nets) are placed on each net, one
every three cycles, stepping by 1/24 of a cycle over 1.25 cycles. The edge shift after each kick, against the local
period of the clean cycles around it, gives the ISF in s/C.

==================================  ===========  ============  ===========
net                                 path         mean (ps/fC)  rms (ps/fC)
==================================  ===========  ============  ===========
oscillator ramp (vco_a)             accumulates  3.59          4.92
oscillator threshold output         accumulates  -0.78         1.48
oscillator set input (set_a)        accumulates  0.07          0.16
oscillator latch output (phase)     accumulates  0.14          0.58
phase cell ramp (pg1_a)             edge only    1.54          2.54
phase cell threshold output         edge only    -0.43         1.01
==================================  ===========  ============  ===========

The noise of each source comes from .noise (benches/jitter_noise.sp, default solver) at the lock
point, with the bias, V-to-I, pump, filter and core as transistors. The sink currents are read with
the sink drains held at mid-ramp: the sum and difference of the two oscillator sides separate the
noise common to both ramps (gate line, master, V-to-I, bias) from each unit's own. The threshold
inverter is held at its trip (0.93 V), the pump node at the lock voltage with the switches off and
with both on, and the filter is read as a voltage at vctrl with the pump node let go. Each device's
spectrum is assigned to its top-level block.

The model (model/noise.cpp) weights slow noise by the ISF's mean and white noise by its rms. An
oscillator source gives (2 pi f0)^2 S h^2 / (2 pi f)^2 and is shaped by 1 / (1 + G), the phase cells
give 4 pi^2 S h^2 unfiltered, the pump gives (2 pi N / Icp)^2 S shaped by G / (1 + G) with its
noise windowed by the reset pulse (1.2% of a reference cycle), and vctrl noise goes through the
oscillator gain and the tuning path's poles with 1 / (1 + G). G is the continuous-time loop gain at
the lock point. The sum of every block is integrated from 10 kHz to 25 MHz.

Left out
~~~~~~~~

- The noise of the oscillator's latch nets, which have no DC bias point during regeneration. Their
  ISF rms is under a tenth of the ramp's.
- The detector, divider and clock buffers. Each edge is a gate into 5 fF or more, and sqrt(kT/C)
  over the edge rate bounds each at under 0.1 ps an edge.
- The second ramp of each phase cell and phase generator 2, which repeat the sampling edge of phi1.
- Correlation between the V-to-I's tuning and pump outputs, which are summed as independent.
- The reference input and the supply, which are outside the IP.

The ISF includes the timing floor of 200 steps a cycle (about 0.1 ps an edge), which raises its rms
slightly, so the estimate errs high. The kicks and holds reach inner nets by their flattened names, and
the bench script rewrites xcore.x1.n to xcore.x1_n when the core is the extracted netlist
(printed as jitter_core_extracted). The figures above are from the schematic. On an early
extraction of the layout in progress every net was found, but kicks on pg1_a left p1 unmoved, so
the estimate stops with an error rather than print a phase-cell figure near zero.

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
     - 317, 391, 245 ps
     - ramp_core
   * - tuning current for 200 and 300 MHz (typical, slow, fast)
     - 79 and 129, 76 and 127, 77 and 123 uA
     - ramp_core
   * - band current at vmid, band 0 to 15 (typical, slow, fast)
     - 50 to 199, 45 to 159, 63 to 249 uA
     - vtoi
   * - fine converter gain (typical, slow, fast)
     - 45.0, 36.4, 54.7 uA/V
     - vtoi
   * - oscillator gain of the band nearest 300 MHz (typical, slow, fast)
     - 80, 62, 105 MHz/V
     - vco
   * - pump current over iref_cp at divide by 6, 5, 4
     - 0.998, 0.968, 0.938
     - charge_pump
   * - up and down DC current match over 0.5 V to vdd - 0.5 V
     - within 0.85%
     - charge_pump
   * - detector reset pulse (typical, slow, fast)
     - 187, 238, 156 ps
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

The whole IP draws 8.03 mW at typical in lock at 300 MHz with 1.2 pF on each phase (lock bench, over
its ten transistor cycles), 7.36 mW at slow and 8.63 mW at fast, and 5.50 mW at 200 MHz
(lock_typical), all in the CI run of commit 01dd651 with the ramp core extracted. The block benches at typical give this split at 300 MHz, each block with its
own bench's load, 7.4 mW in all.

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

Layout
------

The ramp core is drawn by a Magic Tcl script (layout/ramp_core.tcl, make layout), in which the kit's
device procedures draw the transistors and MIM capacitors and the script places and wires them. The
three cells (phase generator 1, oscillator, phase generator 2) stand side by side at a 31.2 um pitch,
phase generator 2 mirrored and the two halves of each cell mirrored. Each half has a ramp row (cascode,
reset, clear and sense devices) and a latch row above it (force, hold and set devices, then the
NAND), so every latch sits beside its own ramp. Fingers are joined by a poly bar and share their
drains. The six ramp capacitors stand in one row below, with dummies at both ends, and the 16 sink
units and the diode master in one row with dummies at both ends and in the centre, every cell's
group centred on the row's middle unit. The cascode bias sits in the sink row beside the master,
its 1.1 pF bypass under a dummy capacitor, and vcas runs on its own track below the sink tracks. doc/ramp_core_layout.png is drawn from the GDS by
tools/layout_png.py.

signoff/ramp_core.toml holds the drawn core to zero DRC errors (the kit's KLayout deck and Magic's
full rules), an LVS match against cells/ramp_core.spice without its estimated wire loads, and the
ramp_core bench's rows on the extracted netlist (capacitance only) at every corner. Its layout fault
routes the oscillator ramp vco_a along the whole row on a spare metal3 track, which DRC and LVS pass
and the edge spacing catches at every corner (3.43, 3.01 and 3.86% in the clean-clone CI run of commit 8f505ad).

Extracted figures from signoff sim of the ramp_core bench on the extraction of the cascode drawing
(signoff/ramp_core.toml, one corner a run, made while the drawing was brought up). The switch and
pass drawing with the dead-state release, which it replaces, stands in parentheses from the same
bench. The crossing column is ss at 1.71 V and -40 C with high passives, outside the CI corners. The
sink drains are sampled where each ramp trips, a latch delay before the edge it sets, and the unit's
vdsat is the kit model's at the same current.

.. csv-table::
   :header: "ramp_core bench, extracted", "typical", "slow", "fast", "slow, -40 C"

   "latch delay (ps)", "232 (298)", "323 (333)", "185 (247)", "277 (337)"
   "current for 300 MHz (uA)", "137.1 (143.9)", "134.2 (138.1)", "133.3 (141.2)", "170.5 (181.9)"
   "current for 200 MHz (uA)", "86.6 (89.0)", "83.0 (84.0)", "85.2 (88.6)", "106.5 (112.8)"
   "gap before the buffers (ps)", "423 (430)", "391 (402)", "439 (450)", "418 (412)"
   "start-up edges in 20 ns from every ramp at 0 V", "9 (8)", "9 (9)", "9 (8)", "7 (6)"
   "edge spacing, no mismatch (%)", "0.052 (0.069)", "0.073 (0.078)", "0.061 (0.124)", "0.082 (0.082)"
   "both phases together in the dead state (% of vdd)", "0.04", "0.20", "0.04", "0.05"
   "phi edges from 10 to 30 ns after the dead state", "9", "9", "9", "8"
   "sink drains' lowest level at the trip (mV)", "410", "442", "388", "274"
   "sink unit vdsat (mV)", "321", "407", "249", "282"

300 MHz needs 170.5 uA at the slow-and-cold crossing, 5.3% inside the 180 uA the band DAC is sized
for there. The sink units stay in saturation up to the trip at every CI corner. At the crossing the
sense pfet trips only at 0.37 to 0.41 V, and the sinks end their ramps about 8 mV inside triode.
Each ramp's couplings to switching nets match its mirror partner's within about 0.09 fF, with vss
columns between the ramps and the dummy buffer's output and the release nets, and the enable tracks
run across all three latches.

The extracted timing nets are 42 and 41 fF on phase and
phase_b, 22.7 fF on each oscillator ramp and 20.1 to 21.7 fF on each phase generator ramp, 33 to
35 fF on each sink node, 48 fF on vcas, 11 to 12 fF on set, 15 fF on sense, 15 fF on the phase
generators' complement outputs, 3 fF on p1 and p2 at the output inverters, and 21, 36 and 30 fF on
en, en_b and en_d. Magic counts each MIM capacitor's edge capacitance on top of the kit model's own,
so about 5 fF of each ramp's figure is counted twice. The phase spine runs about 100 um across the
three cells, so phase and phase_b carry more than the floorplan's 20 fF. The schematic carries these
extracted loads (less the MIM edge on the ramps), and every transistor row of signoff/alyramp.toml
simulates the extracted core.

Area
----

The drawn ramp core takes 12,263 um2 (the bounding box of make layout's GDS on the cascode drawing). The logic
takes 10,392 um2 of standard cells (901 cells, tap cells left out) in the stock OpenROAD flow (see
Implementation). The rest of the IP is not drawn. The kit passives as sized in the schematics take about 17,500 um2: the
loop filter 14,600 um2 (C1 alone 14,000 um2), the pump's compensation and buffer capacitors
1,800 um2, and the V-to-I's capacitor and resistors about 1,000 um2.

Verification
------------

The loop was first closed in a bring-up deck with the transistor detector, pump and filter around a
behavioural oscillator and divider (not kept), and then on transistors alone.

lock_typical runs every analog block as transistors at divide by 4, with the lock bench's deck and
start (below): band 3 and 1.076 V, the lock point at divide by 4 of the model fitted at typical
(tests/cases/model_typical.params), are preset, eight pre-roll edges follow, and the reference then
reaches the detector 100 ps after fb for 110 reference edges. The run fails unless the error has
settled within 2 ps of the judged window's mean by the window's first cycle (benches/lock_figures.sh).
In the clean-clone CI run of commit 8ad081e it settled 83 cycles after the error, before the
window's 90, with 2.59 ps of spread over the last 20 cycles and four phi1 periods in each fb period
(49.1 minutes with the other benches beside it, 26.6 in signoff sim); the earlier 48 edges
after 0.5 ns gave 11.8 ps while the error still moved across the window. The reference is fed through a 50 ohm source and a two-stage driver with
100 ps edges, and each phase drives 1.2 pF. The spread comes from a noiseless transient and is no
random jitter.

The lock bench runs the loop at divide by 6. The band and vctrl that the model's cold start leaves
at divide by 6 are preset together with the oscillator latch and the divider state, which gives the
transient an operating point in about 10 s. They come from the parameter set fitted at the corner
and kept in tests/cases (make model-params), so that the transistor runs start at once. The bench
makes its own block fit from the netlists (benches/fit.sh, its four decks one after another, no
result kept between runs or shared with the model bench), and the fit must agree with the kept set
(the same band, vctrl within 1 mV, and the settling run's oscillator within 0.1%), or the bench
fails. Eight pre-roll edges follow, since the first fb periods after the preset are short while the
core's tuning gate settles. The reference follows the first two fb edges, its next pulse comes early
by their two lags (about 130 ps each at the detector) so that the pump's charge over the pre-roll
sums to about zero, and the rest meet fb. The reference train then reaches ref_in 1 ns after the
next fb edge and runs 130 reference edges (20 ps maximum step). The 20 cycles judged begin 110
cycles after the error. Settling is counted from the start error with a band of 0.5% of that error,
and a run fails when it ends after the judged window begins (benches/lock_figures.sh, the call that
lock_typical makes too). The model runs the same start, and model_error is the largest difference of
the two responses, as a share of the start error. lock_correction takes the fb period over the five
cycles after the start error against the three before it, in percent of the error, positive when it
opposes the error, and the fb offset over those three cycles is printed beside it. phi1's rate is
read from its rising edges over cycles in which the loop does not correct, and the phi1 periods in
each fb period are counted there and must equal the ratio (lock_count_low and lock_count_high). The
bench prints plan_runs, 2 for the two runs below and 1 for the whole loop.

The whole transistor loop takes over 30 minutes a corner on the extracted core, so in CI the
specification's two runs serve at every corner: a settling run with the same plan, in which the
oscillator and divider are the model's (each half-period C dV / I + t_d(I) at the current of the
core's own master diode, whose gate line keeps the 14 sink gates, and fb one divider delay late) and
the detector, pump, filter, V-to-I and bias are transistors (benches/lock_settle.spice), and ten
reference cycles of the whole loop on transistors with 100 ps of start error. The ten cycles need
fb's rate to about 0.05% (a 0.1% offset moves their error by 200 ps and phi1 by the 0.1% its row
allows), so a transistor run of their pre-roll first measures fb's period at the preset, and the lock
point of the kept model with its oscillator made that slow or fast (alymodel retune) presets them.
phi1 and its count come from the three pre-roll cycles of the ten-cycle run before its start error.
The runs of that plan use reltol 1e-4, as the ramp fit does, since the default read the core's
period 0.16% short at fast. The model is compared with both runs, started for the ten cycles at
their preset and measured fb offset, and model_error is the larger of the two. The bench runs no more
than two ngspice processes at once: the settling run and the pre-roll run start together, the fit
follows the pre-roll run, and the ten cycles follow the settling run.

Figures of the lock bench. The two runs come from the clean-clone CI run of commit 8ad081e, whose
figures equal those of earlier signoff sim runs of this release; the whole loop comes from signoff
sim runs on this machine (8 cores) with other runs beside them:

.. csv-table::
   :header: figure, typical, slow, fast

   "two runs: spread, last 20 cycles (ps, settling run)", 0.450, 2.08, 0.003
   "two runs: static phase error (ps, settling run)", 17.9, 13.5, 13.2
   "two runs: settled, cycles after the start error (settling run)", 76, 88, 56
   "two runs: model against settling run and ten cycles (%)", "4.7, 7.3", "4.1, 9.1", "3.9, 9.7"
   "two runs: phi1 (MHz, pre-roll of the ten cycles)", 300.022, 299.967, 299.874
   "two runs: phi1 periods in each fb period", 6, 6, 6
   "two runs: power (mW, ten cycles)", 8.03, 7.36, 8.63
   "two runs: wall time in CI (minutes)", 36.4, 33.6, 32.4
   "whole loop: spread, last 20 cycles (ps)", 0.084, 1.22, "1.62 (11.6)"
   "whole loop: static phase error (ps)", 20.4, 28.1, "18.4 (24.2)"
   "whole loop: settled, cycles after the start error", 70, 94, "60 (127, after the window's 110)"
   "whole loop: model against the loop (%)", 3.5, 6.5, "20.3, over the row's 20 (not reached)"
   "whole loop: phi1 (MHz), periods in each fb period", "300.00, 6", "300.00, 6", "300.00, 6 (not reached)"
   "whole loop: power (mW)", 8.05, 7.38, "8.65 (8.65)"
   "whole loop: wall time (minutes)", 39.7, 32.5, "61.5 (43.0)"

The whole loop (the command of make lock-whole, LOCK_PLAN=whole) runs at the default reltol at
typical and slow, and at reltol 1e-4 (LOCK_WHOLE_TIGHT=yes) at fast, which follows the other two
because it takes over 6 GB. At fast the default reltol's error wanders between -17 and -34 ps over
the last 40 cycles, with jumps of 4 ps from one cycle to the next, and the settling check fails; at
reltol 1e-4 the same run settles 60 cycles after the error with 1.62 ps of spread, so the wander is
numerical, not the circuit's. The fast column gives the reltol 1e-4 run with the default's figures
in parentheses. At that tolerance the model against the loop reads 20.3% against the row's 20,
because the run starts 0.20% off the model's lock point; the two runs that CI judges give 9.7% at
fast. The whole-loop figures come from signoff sim runs with other runs beside them.

The reference spur is the narrow-band FM sideband of the 50 MHz ripple on vctrl in the detector and
pump bench at zero offset. The bench has no oscillator, so its post step takes each corner's
oscillator gain near 300 MHz from the vco bench on the extracted core (75, 61 and 94 MHz/V at typical, slow and fast),
typed into benches/pfdcp.sh. That table must follow the vco bench when the oscillator changes.

The plots are drawn by the gnuplot scripts in doc/plots, each from the run that its title names:
``make plots`` draws doc/lock_transient.png (phase error at the detector and vctrl of lock_typical),
doc/tuning_curves_typical.png, _slow.png and _fast.png (vco bench) and doc/phase_noise.png (the model
bench's jitter estimate at slow) from one signoff run's folder. The committed plots come from the
clean-clone CI run of commit 8ad081e, which each title names, with the extracted ramp core of this
release in the lock transient and the tuning curves.
doc/ramp_core_layout.png is drawn from the GDS by make layout. make lock, make tuning and make
phase-noise write their own plots into build/ and leave the committed ones alone.

Open items
----------

signoff/pending lists every open item with its reason. In short:

- the V-to-I's fine linearity is 6.2% at fast against 5%, after three recorded attempts;
- the whole transistor loop at divide by 6 takes over 30 minutes a corner on the extracted core, so
  CI judges the two runs at every corner and the whole loop runs in make lock-whole (see
  Verification);
- the clean-clone CI run of commit 8f505ad took 65.5 minutes on 8 cores, over the 60 it must stay
  under and the 30 it aims at; it used 409 minutes of CPU.

The edge spacing's binding row is judged over the 20 seeds of CI on the extracted core. On the switch
and pass drawing that this release replaces, CI gave an RMS of 0.558% and a worst of 1.093% (CI run
of commit 01dd651), and 100 seeds run with the command of make seeds gave an RMS of 0.570%, a
standard deviation of 0.307% about a mean of 0.481%, a worst of 1.451% (seed 75), none over 1.5%
and 22 over the 0.7% stretch limit. The pass devices carried about 68% of that variance. The
cascode core removes them. On its extracted drawing, CI's 20 seeds gave an RMS of 0.396%, a mean
of 0.340%, a worst of 0.905% (seed 15) and one seed over 0.7% (the clean-clone CI run of commit 8f505ad). On its schematic with wire
loads (w = 16 cascodes throughout, 7 um squares), seeds 1 to 10 of the ramp bench gave an
RMS of 0.237% and a worst of 0.438%, and the shares by device group over seeds 1 to 10 (see the
design failures, "Shares of the cascode core's edge-spacing spread") are 60% sense pfets, 20% sink
units, 10% latches and buffers and under 5% for each other group. make seeds and make seeds-corners
have not been run on the cascode drawing, so its spread at 100 seeds and at slow and fast is not
given here.

The ramp capacitors are 96 fF of MIM, below the 150 fF that the plan sets as the matching floor,
because the sense gate and the cascode's drain add about 35 fF to each ramp node and the range at the
slow-and-cold crossing needed the room. The kit's MIM mismatch at 96 fF is about 0.069% against
0.055% at 152 fF, and the capacitors carry about 4% of the spread.
