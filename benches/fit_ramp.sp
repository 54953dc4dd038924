fit of the ramp core half-period against the tuning current
.include cells/bias.spice
.include cells/vtoi.spice
.include cells/ramp_core.spice
.include cells/divider.spice

vsupply vdd 0 {vdd}

* control voltage through the filter's r3
vcontrol control_source 0 {vdd/2}
rcontrol control_source vctrl 20k

* band code, enable, ratio and gates through 1k
vband3 band3_source 0 0
vband2 band2_source 0 0
vband1 band1_source 0 0
vband0 band0_source 0 0
rband3 band3_source band3 1k
rband2 band2_source band2 1k
rband1 band1_source band1 1k
rband0 band0_source band0 1k
ren vdd en 1k
rsel6 vdd sel6 1k
roff 0 off 1k
ron vdd on 1k

xbias vdd 0 en nbias pbias vmid bias
xvtoi vctrl vmid band3 band2 band1 band0 en itune iref_cp vlow vhigh nbias vdd 0 vtoi
cw_itune itune 0 15f
cw_iref iref_cp 0 15f
clow vlow 0 10f
chigh vhigh 0 10f

* ramp core, released at 2 ns through the bench buffer
vtune_meter itune core_itune 0
vcore_enable core_enable_source 0 pulse(0 {vdd} 2n 100p 100p 1 2)
xcore_enable core_enable_source core_enable vdd 0 bench_buffer
xcore core_itune core_enable phi p1 p2 vdd 0 ramp_core

* phi into the divider, p1 and p2 into the clock buffers' first inverter
xdivider phi off sel6 fb vdd 0 divider
cw_phi phi 0 20f
cw_fb fb 0 10f
cw_p1 p1 0 10f
cw_p2 p2 0 10f
xp1_n p1_load p1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_p p1_load p1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2_n p2_load p2 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_p p2_load p2 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pump master as the iref_cp load
xpump_load iref_cp iref_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.csparam vsup={vdd}
* as in the lock deck, whose half-periods the model must match
.options reltol=1e-4
.csparam current_0={current_0}
.csparam current_5={current_5}
.csparam current_10={current_10}
.csparam current_15={current_15}

.control
set num_threads=1
set measured = measured_ramp.txt
echo "source fit_ramp" > $measured
save v(vdd) v(phi) vtune_meter#branch
let supply = vsup
set vh = "$&supply"

* eight periods after the start at bands 0, 5, 10 and 15
* The run follows a cycle guessed long from the band current of fit_dc (current_N, set by
* benches/fit.sh), 175 fC and 0.45 ns, so every corner gets its edges. Its step and tolerance are the
* lock deck's, 20 ps and reltol 1e-4: at fast, band 5 read 0.4% short with a step of a hundredth of a
* cycle and its periods scattered by 15 ps, 0.16% short with 20 ps, and 0.02% with 20 ps and reltol
* 1e-4, against steps of 5 and 2.5 ps, which agree within 0.01%. The count starts eight time
* constants of the sink gate line after en, because starting the core kicks that line up by tens of
* mV: at slow, band 10 read 0.23% short after 3.5 time constants and moves 0.04% more from 100 to
* 400 ns.
* Its pole is taken low, 9 MHz at 50 uA and rising as the square root of the current (the slow
* corner's fit gives 9.4 MHz at band 0 and 13.9 MHz at band 15).
foreach band 0 5 10 15
  let bit0 = $vh*($band - 2*floor($band/2))
  let bit1 = $vh*(floor($band/2) - 2*floor($band/4))
  let bit2 = $vh*(floor($band/4) - 2*floor($band/8))
  let bit3 = $vh*floor($band/8)
  alter vband0 dc=$&bit0
  alter vband1 dc=$&bit1
  alter vband2 dc=$&bit2
  alter vband3 dc=$&bit3
  let guess = current_$band
  let cycle = 2*(175e-15/guess + 0.45e-9)
  let settle = 8/(2*pi*9e6*sqrt(guess/50e-6))
  let start = settle + 2*cycle
  let stop = start + 9.5*cycle
  set start = "$&start"
  tran 20p $&stop 0 20p
  let half = v(vdd)[0]/2
  let first_edge = -1
  let final_edge = -1
  let tune_mean = 0
  meas tran first_edge when v(phi)=half rise=1 td=$start
  meas tran final_edge when v(phi)=half rise=9 td=$start
  if first_edge < 0 or final_edge < 0 or final_edge <= first_edge
    echo "band $band: phi edges not found"
    quit 1
  end
  meas tran tune_mean avg i(vtune_meter) from=$&first_edge to=$&final_edge
  if tune_mean <= 0
    echo "band $band: no tuning current"
    quit 1
  end
  let half_period = (final_edge - first_edge)/16
  echo "ramp_current_$band $&tune_mean" >> $measured
  echo "ramp_half_period_$band $&half_period" >> $measured
end
.endc
.end
