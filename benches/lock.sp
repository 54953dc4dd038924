alyramp closed loop after a reference phase error
.include cells/alyramp.spice
.include cells/bias.spice
.include cells/pfd.spice
.include cells/charge_pump.spice
.include cells/loop_filter.spice
.include cells/vtoi.spice
.include cells/ramp_core.spice
.include cells/divider.spice
.include cells/clock_buffer.spice
.include benches/driver.spice
.include benches/lock_dut.spice

.subckt logic_input in vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* benches/lock.sh and benches/lock_typical.sh give the run: band_code and vctrl_preset, the divide
* ratio (sel5_level, sel6_level), the plan (initial_error, phase_step, and preroll_edges, step_edge
* and reference_edges in reference edges) and the fitted ramp_charge, latch_delay, latch_delay_root
* and divider_delay for a settling run

vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}

* reference, 50 mhz with 100 ps edges through a two-stage driver
* Two pulse trains in series make the phase step: the first stops after step_edge edges and the
* second takes over, shifted by phase_step. Both are set in .control once the first edges are known.
vref_early ref_source ref_late pulse(0 {vdd} 1u 100p 100p 9.9n 20n 1)
vref_late ref_late 0 pulse(0 {vdd} 1u 100p 100p 9.9n 20n)
rref ref_source ref_drive 50
xref_driver ref_drive ref_in vbench 0 bench_buffer

* static controls, the divide ratio from sel5_level and sel6_level
vband3 band3_source 0 {vdd*floor(band_code/8)}
vband2 band2_source 0 {vdd*(floor(band_code/4)-2*floor(band_code/8))}
vband1 band1_source 0 {vdd*(floor(band_code/2)-2*floor(band_code/4))}
vband0 band0_source 0 {vdd*(band_code-2*floor(band_code/2))}
rband3 band3_source band3 1k
rband2 band2_source band2 1k
rband1 band1_source band1 1k
rband0 band0_source band0 1k
vsel5 sel5_source 0 {vdd*sel5_level}
rsel5 sel5_source sel5 1k
vsel6 sel6_source 0 {vdd*sel6_level}
rsel6 sel6_source sel6 1k
vcal cal_source 0 0
rcal cal_source cal 1k
ven en_source 0 {vdd}
ren en_source en 1k
rgate en_source gate_en 1k

* the device under test: benches/lock_dut.spice, or benches/lock_settle.spice for a settling run

* loads: sampling switches and the logic
cload1 phi1 0 1.2p
cload2 phi2 0 1.2p
xlogic_phi phi vbench 0 logic_input
xlogic_fb fb vbench 0 logic_input
xlogic_up up vbench 0 logic_input
xlogic_dn dn vbench 0 logic_input
xlogic_vlow vlow vbench 0 logic_input
xlogic_vhigh vhigh vbench 0 logic_input

* preset lock point, every filter node at vctrl
.ic v(vctrl)={vctrl_preset} v(xdut.vcp)={vctrl_preset} v(xdut.xfilter.plate)={vctrl_preset}
+ v(xdut.xfilter.r1_1)={vctrl_preset} v(xdut.xfilter.r1_2)={vctrl_preset} v(xdut.xfilter.r1_3)={vctrl_preset}
+ v(xdut.xfilter.r3_1)={vctrl_preset} v(xdut.xfilter.r3_2)={vctrl_preset} v(xdut.xfilter.r3_3)={vctrl_preset}
+ v(xdut.xfilter.r3_4)={vctrl_preset}

.csparam vsup={vdd}
.csparam vhalf={vdd/2}
.csparam fb_low={vdd/4}
.csparam initial_error={initial_error}
.csparam phase_step={phase_step}
.csparam preroll_edges={preroll_edges}
.csparam step_edge={step_edge}
.csparam reference_edges={reference_edges}
.options method=trap

.control
set num_threads=1
save v(ref_in) v(fb) i(vsupply) v(vctrl) v(phi1) v(phi2)

* The reference stays low until the first fb edge, and the oscillator's first fb period after its
* preset state is about 1 ns short, so the first two reference pulses can only follow fb: each is
* placed 10 ps after an fb edge and reaches ref_in one driver delay later. The next pulse is placed
* from the nominal period to reach ref_in early by the sum of those two lags, so the pump's charge
* over the pre-roll sums to about zero and leaves the filter's integral where the preset put it, and
* the pre-roll pulses after it meet fb. The reference train then reaches ref_in initial_error after
* the next fb edge. Each pause resumes the same transient, so the run needs one operating point. A
* crossing is interpolated between the two time points around it.
let limit = 60e-9 + (preroll_edges + reference_edges)*20e-9
let guard = 60e-9
let k = 0
let fb_first = -1
let now = 0
let next = 0
let arrival = 0
let delay = 0
let lag = 0
let pause = 0
let n = 0
stop when v(fb) lt $&fb_low
tran 10p $&limit 0 20p
while k <= preroll_edges
  delete all
  stop when v(fb) gt $&vhalf
  resume
  let n = length(time) - 1
  let now = time[n-1] + (vhalf - v(fb)[n-1])*(time[n] - time[n-1])/(v(fb)[n] - v(fb)[n-1])
  if now > guard
    echo "no fb edge within 60 ns of the one before"
    quit 1
  end
  let fb_first = now
  if k < 2
    let next = now + 10e-12
    alter @vref_early[pulse] = [ 0 $&vsup $&next 100p 100p 9.9n 20n 1 ]
    delete all
    stop when v(ref_in) gt $&vhalf
    resume
    let n = length(time) - 1
    let arrival = time[n-1] + (vhalf - v(ref_in)[n-1])*(time[n] - time[n-1])/(v(ref_in)[n] - v(ref_in)[n-1])
    let delay = arrival - next
    let lag = lag + arrival - now
  end
  if k < preroll_edges
    let pause = now + 15e-9
    delete all
    stop when time gt $&pause
    resume
    if k > 0
      if k < preroll_edges - 1
        let next = now + 20e-9 - lag - delay
        let lag = 0
        alter @vref_early[pulse] = [ 0 $&vsup $&next 100p 100p 9.9n 20n 1 ]
      end
    end
    let guard = now + 60e-9
  end
  let k = k + 1
end
echo "reference_driver_delay_s = $&delay"

* step plan, at ref_in
let ref_first = fb_first + initial_error
let ref_stepped = ref_first + step_edge*20e-9 + phase_step
let step_at = ref_first + (step_edge - 0.5)*20e-9
let stop = ref_first + (reference_edges - 1)*20e-9 + 10e-9
echo "first_reference_s = $&ref_first"
echo "step_at_s = $&step_at"
echo "stop_s = $&stop"
echo "initial_error_s = $&initial_error"
echo "phase_step_s = $&phase_step"

* The run ends 10 ns past the last reference edge, which leaves room for an fb edge that lags by
* up to half a period.
let source_first = ref_first - delay
let source_stepped = ref_stepped - delay
alter @vref_early[pulse] = [ 0 $&vsup $&source_first 100p 100p 9.9n 20n $&step_edge ]
alter @vref_late[pulse] = [ 0 $&vsup $&source_stepped 100p 100p 9.9n 20n ]
delete all
stop when time gt $&stop
resume
set wr_singlescale
set wr_vecnames
wrdata lock.dat v(ref_in) v(fb) i(vsupply) v(vctrl)
wrdata phases.dat v(phi1) v(phi2) v(fb)
quit 0
.endc
.end
