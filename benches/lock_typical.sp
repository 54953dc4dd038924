alyramp closed loop on transistors at typical, divide by 4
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

* band 3 and 1.076 V are the lock point at divide by 4 of the model fitted at typical to the
* extracted one-level core (alymodel analyse tests/cases/model_typical.params), where the band search
* leaves the loop
.param band_code = 3
.param vctrl_preset = 1.076

vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}

* reference, 50 mhz with 100 ps edges through a two-stage driver
* The first edge is moved in .control once the first fb edge is known.
vref ref_source 0 pulse(0 {vdd} 1u 100p 100p 9.9n 20n)
rref ref_source ref_drive 50
xref_driver ref_drive ref_in vbench 0 bench_buffer

* static controls
vband3 band3_source 0 {vdd*floor(band_code/8)}
vband2 band2_source 0 {vdd*(floor(band_code/4)-2*floor(band_code/8))}
vband1 band1_source 0 {vdd*(floor(band_code/2)-2*floor(band_code/4))}
vband0 band0_source 0 {vdd*(band_code-2*floor(band_code/2))}
rband3 band3_source band3 1k
rband2 band2_source band2 1k
rband1 band1_source band1 1k
rband0 band0_source band0 1k
vsel sel_source 0 0
rsel5 sel_source sel5 1k
rsel6 sel_source sel6 1k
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

* preset lock point
.ic v(vctrl)={vctrl_preset} v(xdut.vcp)={vctrl_preset} v(xdut.xfilter.plate)={vctrl_preset}

.csparam vhalf={vdd/2}
.csparam vsup={vdd}
.options method=trap

.control
save v(ref_in) v(fb) i(vsupply) v(vctrl) v(phi1) v(phi2)

* results live in the constant plot, which destroy keeps
let ref_first = 0
let fb_first_ns = 0
let stop = 0

* find the first fb edge with the reference still idle
* The reference leads that edge by 2 ns, or by as much as it can where the edge comes sooner. An
* fb edge with no reference before it holds the pump's down switch on until the reference comes,
* and a later edge 2 ns behind the first or 15 ns of down current slipped a cycle.
tran 10p 60n
let fb_first = -1
meas tran fb_first when v(fb)=$&vhalf rise=1 > /dev/null
if fb_first < 0.5e-9
  echo "no fb edge between 0.5 and 60 ns"
  quit 1
end
let lead = 2e-9
if fb_first < 2.4e-9
  let lead = fb_first - 0.4e-9
end
let ref_first = fb_first - lead
let fb_first_ns = fb_first*1e9
echo "fb_first_ns = $&fb_first_ns"
destroy all

* The run stops after 80 reference cycles, near 1.6 us, and the last 20 still hold the slow tail of
* the filter zero after the start. It ends 10 ns past the last reference edge, which leaves room
* for an fb edge that lags by up to half a period.
alter @vref[pulse] = [ 0 $&vsup $&ref_first 100p 100p 9.9n 20n ]
let stop = ref_first + 79*20e-9 + 10e-9
tran 10p $&stop 0 20p
set wr_singlescale
set wr_vecnames
wrdata lock.dat v(ref_in) v(fb) i(vsupply) v(vctrl)
wrdata phases.dat v(phi1) v(phi2)
quit 0
.endc
.end
