.subckt ramp_core itune en phi p1 p2 vdd vss

* enable
* en low forces every latch to phase low and leaves the sinks biased, so the core has a DC state
* and restarts at once. The V-to-I removes itune when its own en is low.
xenable_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenable_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xenable_d_n en_d en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ releases the hold side after the force side
xenable_d_p en_d en_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* diode master
xmaster1 itune itune vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2 units, unit current itune/2
xmaster2 itune itune vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* cascode bias, a replica of a sink unit at a quarter of its current into a diode of a sixteenth of
* its W/L, so the gate sits a threshold and twice the unit's overdrive up as current and temperature move
xcas_sink cas_p itune vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ quarter unit, itune/8
xcas_mirror_in cas_p cas_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcas_mirror_out vcas cas_p vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcas_diode vcas vcas vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ W/L a sixteenth of a unit
xcas_bypass vss vcas vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 1.1 pF, holds the gate as the ramps switch

* vco
xvco_ramp phase phase_b vco_a vco_b vdd vss ramp_core_ramp
xvco_latch vco_a vco_b phase_b phase en_d en_b phase phase_b vdd vss ramp_core_latch
xvco_sink_a1 vco_sink_a itune vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 64 um2 unit, sigma(di/i) near 0.2%
xvco_sink_a2 vco_sink_a itune vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xvco_sink_b1 vco_sink_b itune vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xvco_sink_b2 vco_sink_b itune vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xvco_cascode_a vco_a vcas vco_sink_a vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.64 as=3.80 pd=17.32 ps=25.90 $ the sink node never switches
xvco_cascode_b vco_b vcas vco_sink_b vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.64 as=3.80 pd=17.32 ps=25.90

* phase generator 1, started by phase
xpg1_ramp phase phase_b pg1_a pg1_b vdd vss ramp_core_ramp
xpg1_latch pg1_a pg1_b phase_b phase en_d en_b pg1_q pg1_q_b vdd vss ramp_core_latch
xpg1_sink_a1 pg1_sink_a itune vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 3 units, ends p1 at 1.5 i
xpg1_sink_a2 pg1_sink_a itune vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpg1_sink_a3 pg1_sink_a itune vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpg1_sink_b1 pg1_sink_b itune vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpg1_sink_b2 pg1_sink_b itune vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpg1_cascode_a pg1_a vcas pg1_sink_a vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.96 as=5.12 pd=25.98 ps=34.56 $ 1.5 i at the oscillator's current density
xpg1_cascode_b pg1_b vcas pg1_sink_b vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.64 as=3.80 pd=17.32 ps=25.90

* phase generator 2, started by phase_b
xpg2_ramp phase_b phase pg2_a pg2_b vdd vss ramp_core_ramp
xpg2_latch pg2_a pg2_b phase phase_b en_d en_b pg2_q pg2_q_b vdd vss ramp_core_latch
xpg2_sink_a1 pg2_sink_a itune vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 3 units, ends p2 at 1.5 i
xpg2_sink_a2 pg2_sink_a itune vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpg2_sink_a3 pg2_sink_a itune vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpg2_sink_b1 pg2_sink_b itune vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpg2_sink_b2 pg2_sink_b itune vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpg2_cascode_a pg2_a vcas pg2_sink_a vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 nf=6 ad=3.96 as=5.12 pd=25.98 ps=34.56 $ 1.5 i at the oscillator's current density
xpg2_cascode_b pg2_b vcas pg2_sink_b vss sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.64 as=3.80 pd=17.32 ps=25.90

* phase outputs
* Each phase is taken from its latch's complement side, which is high whenever both ramps of the
* cell are below threshold, so a phase generator in the dead state drives its phase low.
xout1_n p1 pg1_q_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ clock_buffer input and wiring, about 20 fF
xout1_p p1 pg1_q_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.66 as=1.24 pd=4.66 ps=9.24
xout2_n p2 pg2_q_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xout2_p p2 pg2_q_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=2 ad=0.66 as=1.24 pd=4.66 ps=9.24

* dead-state release
* Both phases high for longer than a latch transition pulls both oscillator ramps above threshold,
* and the latch falls to one side. The weak foot keeps the normal overlap of about one gate delay
* from reaching the lift gates.
xrelease_p1 release_b phase vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ under 1 fF on each phase line
xrelease_p2 release_b phase_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrelease_n1 release_b phase release_m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrelease_n2 release_m phase_b release_f vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrelease_foot release_f en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ tens of uA, a few hundred ps to the lift threshold
xlift_a vco_a release_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ beats both vco sinks at 200 uA
xlift_b vco_b release_b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* phase buffers, equal loads
xbuffer_phi phase phi vdd vss ramp_core_buffer
xbuffer_dummy phase_b dummy vdd vss ramp_core_buffer

* dummy load, divider clock input and wiring
xdummy_n dummy_out dummy vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdummy_p dummy_out dummy vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdummy_wire dummy vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 $ 20 fF, logic and port wiring on phi

* wiring, from the compact drawing's extraction (coupling counted on both nets)
cw_phase phase vss 42f $ spine over three cell columns, reset and release gates, latch strips
cw_phase_b phase_b vss 41f $ mirror of phase
cw_p1 p1 vss 3f $ output inverter at the cell edge
cw_p2 p2 vss 3f
cw_pg1_q pg1_q vss 11f $ latch strips
cw_pg1_q_b pg1_q_b vss 15f $ and the output inverter's gate
cw_pg2_q pg2_q vss 11f
cw_pg2_q_b pg2_q_b vss 15f
cw_release_b release_b vss 5f $ release gate split between the oscillator's halves
cw_release_m release_m vss 5f
cw_release_f release_f vss 4f
cw_vco_a vco_a vss 2.6f $ lift drain and its column, beyond the ramp cell's own wire
cw_vco_b vco_b vss 2.6f
cw_pg1_a pg1_a vss 1.6f $ the wider cascode's drain strip
cw_pg2_a pg2_a vss 1.6f
cw_en en vss 21f $ enable inverter and the release foot
cw_en_b en_b vss 36f $ along the spine to three latches' force gates
cw_en_d en_d vss 30f $ and to their hold gates
cw_vcas vcas vss 48f $ six cascode gates along the sink row, the bypass gate's strap
cw_cas_p cas_p vss 2f
cw_vco_sink_a vco_sink_a vss 33f $ joins the sink units on the common centroid
cw_vco_sink_b vco_sink_b vss 33f
cw_pg1_sink_a pg1_sink_a vss 35f
cw_pg1_sink_b pg1_sink_b vss 35f
cw_pg2_sink_a pg2_sink_a vss 35f
cw_pg2_sink_b pg2_sink_b vss 35f

.ends ramp_core

.subckt ramp_core_ramp phase phase_b ramp_a ramp_b vdd vss

* ramp capacitors
xcap_a ramp_a vss sky130_fd_pr__cap_mim_m3_1 w=6.8 l=6.8 $ 96 fF, the sense pfet's gate and the cascode's drain make up the rest
xcap_b ramp_b vss sky130_fd_pr__cap_mim_m3_1 w=6.8 l=6.8

* resets to vdd, which carry the sink current while the ramp idles
xreset_a ramp_a phase vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.98 as=3.72 pd=12.66 ps=25.24 $ holds the idle ramp within 60 mV of vdd
xreset_b ramp_b phase_b vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.98 as=3.72 pd=12.66 ps=25.24

* wiring, from the compact drawing's extraction less the 5 fF of MIM edge that Magic adds on the ramp
cw_ramp_a ramp_a vss 15f $ plate to the sense gates beside it, beyond the capacitor, with 4 to 5 fF to the sink node
cw_ramp_b ramp_b vss 15f

.ends ramp_core_ramp

.subckt ramp_core_latch ramp_a ramp_b clear_a clear_b en en_b phase phase_b vdd vss

* ramp thresholds
* en low pulls set_a low and holds set_b high, which parks the latch with phase low. Both sides
* carry both force stacks so that they load and switch alike.
xdetect_a ramp_a clear_a en_b vdd set_a vdd vss ramp_core_threshold
xdetect_b ramp_b clear_b vss en set_b vdd vss ramp_core_threshold

* one latch level, drives three ramp cells
* With en high, both ramps at 0 V holds both set inputs low and both phases high. The core's release
* lifts the oscillator's ramps out of that state, and the phase generators' outputs stay low in it.
xphase_b phase_b set_a phase vdd vss ramp_core_nand
xphase phase set_b phase_b vdd vss ramp_core_nand

* wiring, from the compact drawing's extraction
cw_set_a set_a vss 12f $ threshold to the latch beside it
cw_set_b set_b vss 12f

.ends ramp_core_latch

* clear is high while the ramp resets. force high pulls set low, hold low pulls set high.
.subckt ramp_core_threshold ramp clear force hold set vdd vss
xsense_p sense ramp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.25 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16 $ 6 um2, about 2.4 mV of threshold sigma in the kit, two fingers share the drain on sense
xsense_n sense ramp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 um2, weak side
xclear_n sense clear vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ends the set pulse before the other ramp can cross
xset_n set sense stack vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ falling edge sets the latch
xhold_n stack hold vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
xforce_n set force vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xset_p set sense middle vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhold_p set hold middle vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xforce_p middle force vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_sense sense vss 15f $ shared drain, set gates and clear, from the drawing
cw_middle middle vss 7f
cw_stack stack vss 6f
.ends ramp_core_threshold

* feedback sits at the top of the stack because it always switches last
.subckt ramp_core_nand out in feedback vdd vss
xfeedback_n out feedback middle vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_n middle in vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xin_p out in vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ starts the next ramp into about 100 fF
xfeedback_p out feedback vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends ramp_core_nand

.subckt ramp_core_buffer in out vdd vss
xfirst_n middle in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfirst_p middle in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsecond_n out middle vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ taper 3 into about 30 fF
xsecond_p out middle vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends ramp_core_buffer
