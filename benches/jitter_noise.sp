device noise of the jitter sources at the lock point
.include cells/bias.spice
.include cells/vtoi.spice
.include cells/charge_pump.spice
.include cells/loop_filter.spice
.include cells/ramp_core.spice
.include jitter_point.spice

* Not simulated, with the reason:
* - latch nets of the oscillator (set, phase): .noise has no bias point for a regenerating latch.
*   Their ISF is kicked and printed, under a tenth of the ramp's rms.
* - detector, divider and clock buffers: each edge is a gate into 5 fF or more. sqrt(kT/C)
*   over the edge rate gives under 0.1 ps an edge (5 fF, 17 V/ns), so they are left out.
* - the reference input and the supply: outside the IP.
* - the pg1 ramp that starts the phase (pg1_b) and phase generator 2: the sampling edge of phi1 is
*   ended by pg1_a, and the others repeat it.
* - correlation between the V-to-I's tuning and pump outputs: they are summed as independent.

vsupply vdd 0 {vdd}

* controls through 1k: lock band, divide by 6, cal low
vband3 band3_source 0 {band3*vdd}
vband2 band2_source 0 {band2*vdd}
vband1 band1_source 0 {band1*vdd}
vband0 band0_source 0 {band0*vdd}
rband3 band3_source band3 1k
rband2 band2_source band2 1k
rband1 band1_source band1 1k
rband0 band0_source band0 1k
ren vdd en 1k
rsel6 vdd sel6 1k
roff 0 off 1k

* detector outputs, held off or both on
vup up_source 0 0
vdn dn_source 0 0
rup up_source up 1k
rdn dn_source dn 1k
bupb upb 0 v = {vdd} - v(up)
bdnb dnb 0 v = {vdd} - v(dn)

xbias vdd 0 en nbias pbias vmid bias
xvtoi vctrl vmid band3 band2 band1 band0 en itune iref_cp vlow vhigh nbias vdd 0 vtoi
xpump up upb dn dnb iref_cp off sel6 off vcp nbias vdd 0 charge_pump
xfilter vcp vctrl off vdd 0 loop_filter
cw_vcp vcp 0 20f
cw_vctrl vctrl 0 10f
cw_itune itune 0 15f
cw_iref iref_cp 0 15f
clow vlow 0 10f
chigh vhigh 0 10f

* The core's en is low: its latches are forced and its sinks stay biased, so it has a DC point.
xcore itune off phi p1 p2 vdd 0 ramp_core
cw_phi phi 0 20f

* lock voltage at the pump node, through a noiseless resistor that opens for the filter run
vhold_pump hold_pump 0 {vctrl}
rhold_pump hold_pump vcp 1m noisy=0

* sink drains held at mid-ramp, threshold inverter at its trip
* Bench holds on inner nets of the core; signoff's extracted netlist names them x1_n for x1/n, and
* the bench script rewrites them when the core is flat.
vhold_sink_a xcore.vco_sink_a 0 {0.7*vdd}
vhold_sink_b xcore.vco_sink_b 0 {0.7*vdd}
vhold_phase_sink xcore.pg1_sink_a 0 {0.7*vdd}
vhold_ramp hold_ramp 0 {0.6*vdd}
rhold_ramp hold_ramp xcore.vco_b 1g noisy=0
vhold_sense hold_sense 0 {vdd/2}
rhold_sense hold_sense xcore.xvco_latch.xdetect_b.sense 1g noisy=0

* noiseless senses, 1 V per A
bsum sink_sum 0 v = i(vhold_sink_a) + i(vhold_sink_b)
bdifference sink_difference 0 v = i(vhold_sink_a) - i(vhold_sink_b)
bphase phase_sink 0 v = i(vhold_phase_sink)
bsense sense_current 0 v = i(vhold_sense)
bpump pump_current 0 v = i(vhold_pump)

* noise input, a dummy
vinput input 0 dc 0 ac 1
rinput input 0 1k noisy=0

.csparam vsup={vdd}

.control
set num_threads=1
* default solver, klu breaks .noise
* Each noise run leaves its integrated plot current, so the spectrum is the plot before it.
set filetype=ascii

* sink currents, pump off
op
if i(vhold_sink_a) > -1e-6 or i(vhold_sink_b) > -1e-6
  echo "noise: no sink current"
  quit 1
end
let sink_dc = -i(vhold_sink_a) - i(vhold_sink_b)
echo "sink_current = $&sink_dc"
foreach probe sink_sum sink_difference phase_sink pump_current
  noise v($probe) vinput dec 5 1k 1g 1
  setplot previous
  write noise_{$probe}.raw
end

* pump with up and dn both on, as during the reset pulse
alter vup dc=$&vsup
alter vdn dc=$&vsup
op
noise v(pump_current) vinput dec 5 1k 1g 1
setplot previous
write noise_pump_on.raw
alter vup dc=0
alter vdn dc=0

* filter voltage at vctrl with the pump node let go
* 1 meg keeps the DC point against the replica's offset current, and sits far above the filter's
* impedance from 100 khz up.
alter rhold_pump 1meg
op
noise v(vctrl) vinput dec 5 1k 1g 1
setplot previous
write noise_filter.raw
alter rhold_pump 1m

* threshold inverter at its trip: the ramp voltage where the held sense node takes no current
alter rhold_ramp 1m
alter rhold_sense 1m
* 10 mV steps, each point needs gmin stepping
dc vhold_ramp 0.6 1.5 0.01
let sense_current = i(vhold_sense)
let crossing = -1
meas dc crossing when sense_current=0
if crossing < 0.6
  echo "noise: no trip point for the threshold inverter"
  quit 1
end
echo "trip_v = $&crossing"
alter vhold_ramp dc=$&crossing
op
noise v(sense_current) vinput dec 5 1k 1g 1
setplot previous
write noise_sense_current.raw
.endc
.end
