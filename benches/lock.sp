alyramp closed loop on transistors, divide by 6, reference phase step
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

.subckt logic_input in vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* band_code and vctrl_preset come from the model's cold start at this corner

* step plan, in reference edges
.param initial_error = 1n
.param phase_step = 1n
.param preroll_edges = 4
.param step_edge = 25
.param reference_edges = 100

vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}

* reference, 50 mhz with 100 ps edges through a two-stage driver
* Two pulse trains in series make the phase step: the first stops after step_edge edges and the
* second takes over, shifted by phase_step. Both are set in .control once the first edges are known.
vref_early ref_source ref_late pulse(0 {vdd} 1u 100p 100p 9.9n 20n 1)
vref_late ref_late 0 pulse(0 {vdd} 1u 100p 100p 9.9n 20n)
rref ref_source ref_drive 50
xref_driver ref_drive ref_in vbench 0 bench_buffer

* static controls, divide by 6
vband3 band3_source 0 {vdd*floor(band_code/8)}
vband2 band2_source 0 {vdd*(floor(band_code/4)-2*floor(band_code/8))}
vband1 band1_source 0 {vdd*(floor(band_code/2)-2*floor(band_code/4))}
vband0 band0_source 0 {vdd*(band_code-2*floor(band_code/2))}
rband3 band3_source band3 1k
rband2 band2_source band2 1k
rband1 band1_source band1 1k
rband0 band0_source band0 1k
vsel5 sel5_source 0 0
rsel5 sel5_source sel5 1k
vsel6 sel6_source 0 {vdd}
rsel6 sel6_source sel6 1k
vcal cal_source 0 0
rcal cal_source cal 1k
ven en_source 0 {vdd}
ren en_source en 1k
rgate en_source gate_en 1k

xdut vdd 0 ref_in phi1 phi2 phi fb up dn vlow vhigh band3 band2 band1 band0 sel5 sel6 cal en gate_en vctrl alyramp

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

* The oscillator holds phase low, its b ramp just starting, and the divider sits in count state 000 with
* its dynamic latches closed. A running relaxation oscillator and a transparent divider ring have no
* operating point, and the transient op that ngspice falls back to took over 10 minutes here.
.ic v(xdut.xcore.phase)=0 v(xdut.xcore.phase_b)={vdd} v(xdut.xcore.vco_a)={vdd} v(xdut.xcore.vco_b)={vdd}
+ v(xdut.xcore.xvco_latch.first)={vdd} v(xdut.xcore.xvco_latch.first_b)=0
+ v(xdut.xdivider.a)=0 v(xdut.xdivider.b)=0 v(xdut.xdivider.c_bar)={vdd} v(xdut.xdivider.retimed)=0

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
save v(ref_in) v(fb) i(vsupply) v(phi1) v(phi2)

* The reference stays low until the first fb edge. For the first preroll_edges fb edges the run pauses
* at each one and a single reference pulse is placed 10 ps later, so the detector sees only short,
* equal errors while the oscillator leaves its preset state, which makes its first fb period about 1 ns
* short. The reference train then starts initial_error after the next fb edge. Each pause resumes the
* same transient, so the run needs one operating point.
let limit = 60e-9 + (preroll_edges + reference_edges)*20e-9
let guard = 60e-9
let k = 0
let fb_first = -1
let now = 0
let next = 0
stop when v(fb) lt $&fb_low
tran 10p $&limit 0 20p
while k <= preroll_edges
  delete all
  stop when v(fb) gt $&vhalf
  resume
  let now = time[length(time) - 1]
  if now > guard
    echo "no fb edge within 60 ns of the one before"
    quit 1
  end
  let fb_first = now
  let next = now + 10e-12
  if k < preroll_edges
    alter @vref_early[pulse] = [ 0 $&vsup $&next 100p 100p 9.9n 20n 1 ]
    delete all
    stop when v(fb) lt $&fb_low
    resume
    let guard = now + 60e-9
  end
  let k = k + 1
end

* step plan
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
alter @vref_early[pulse] = [ 0 $&vsup $&ref_first 100p 100p 9.9n 20n $&step_edge ]
alter @vref_late[pulse] = [ 0 $&vsup $&ref_stepped 100p 100p 9.9n 20n ]
delete all
stop when time gt $&stop
resume
set wr_singlescale
set wr_vecnames
wrdata lock.dat v(ref_in) v(fb) i(vsupply)
wrdata phases.dat v(phi1) v(phi2)
quit 0
.endc
.end
