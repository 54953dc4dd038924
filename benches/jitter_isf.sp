impulse sensitivity of the ramp core from charge kicks, at the lock current
* Kicks reach the core's inner nets by their flattened names (xcore.vco_a, xcore.xvco_latch.set_a),
* which the bench script rewrites to xcore.xvco_latch_set_a for the extracted core.
.include cells/ramp_core.spice
.include jitter_point.spice
.include jitter_kicks.spice

vsupply vdd 0 {vdd}

* lock current from an ideal source into the diode master
* The V-to-I and bias would quadruple the run time. Their noise reaches the core as sink current,
* which the noise deck measures with the gate line in place, so this run needs only the current.
itune 0 itune dc {itune}
cw_itune itune 0 15f

* released at 2 ns through the bench buffer
vcore_enable core_enable_source 0 pulse(0 {vdd} 2n 100p 100p 1 2)
xcore_enable core_enable_source core_enable vdd 0 bench_buffer
xcore itune core_enable phi p1 p2 vdd 0 ramp_core

* phi into a divider clock input, p1 and p2 into the clock buffers' first inverter
xphi_n phi_load phi 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xphi_p phi_load phi vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphi_wire phi 0 sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
cw_phi phi 0 20f
cw_p1 p1 0 10f
cw_p2 p2 0 10f
xp1_n p1_load p1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_p p1_load p1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2_n p2_load p2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_p p2_load p2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.csparam step={cycle/200}
.csparam stop={stop}

.control
set num_threads=1
* trap, 200 steps a cycle
option method=trap
save v(phi) v(p1)
tran $&step $&stop 0 $&step
if vecmax(time) < stop*0.999
  echo "isf: transient stopped early"
  quit 1
end
set wr_singlescale
set wr_vecnames
wrdata isf_waveform.txt v(phi) v(p1)
.endc
.end
