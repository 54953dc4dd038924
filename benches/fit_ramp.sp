fit of the ramp core half-period against the tuning current
.include cells/bias.spice
.include cells/vtoi.spice
.include cells/ramp_core.spice
.include cells/charge_pump.spice
.include cells/divider.spice
.include cells/clock_buffer.spice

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

* phi into the divider, p1 and p2 into the clock buffers with their gates closed
xdivider phi off sel6 fb vdd 0 divider
cw_phi phi 0 20f
cw_fb fb 0 10f
cw_p1 p1 0 10f
cw_p2 p2 0 10f
xdrive1 p1 off phi1 vdd 0 clock_buffer
xdrive2 p2 off phi2 vdd 0 clock_buffer
xload1 phi1 0 sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5
xload2 phi2 0 sky130_fd_pr__cap_mim_m3_1 w=24.5 l=24.5

* pump as the iref_cp load, switches off, output held at mid-supply
xpump off on off on iref_cp off sel6 off pump_out nbias vdd 0 charge_pump
rpump_out pump_out pump_hold 10k
vpump_hold pump_hold 0 {vdd/2}

.control
set measured = measured_ramp.txt
echo "source fit_ramp" > $measured
save v(vdd) v(phi) i(vtune_meter)

* values that outlive a plot are kept as strings
op
let supply = v(vdd)
set vh = "$&supply"

* six periods after the start at bands 0, 5, 10 and 15
foreach band 0 5 10 15
  let bit0 = $vh*($band - 2*floor($band/2))
  let bit1 = $vh*(floor($band/2) - 2*floor($band/4))
  let bit2 = $vh*(floor($band/4) - 2*floor($band/8))
  let bit3 = $vh*floor($band/8)
  alter vband0 dc=$&bit0
  alter vband1 dc=$&bit1
  alter vband2 dc=$&bit2
  alter vband3 dc=$&bit3
  op
  let guess = i(vtune_meter)
  let cycle = 1/(1e8 + 1e12*guess)
  let step = cycle/100
  let start = 30n + 3*cycle
  let stop = start + 8*cycle
  set start = "$&start"
  tran $&step $&stop 0 $&step
  let half = v(vdd)[0]/2
  let first = -1
  let last = -1
  let tune_mean = 0
  meas tran first when v(phi)=half rise=1 td=$start > /dev/null
  meas tran last when v(phi)=half rise=7 td=$start > /dev/null
  if first < 0 or last < 0 or last <= first
    echo "band $band: phi edges not found"
    quit 1
  end
  meas tran tune_mean avg i(vtune_meter) from=first to=last > /dev/null
  if tune_mean <= 0
    echo "band $band: no tuning current"
    quit 1
  end
  let half_period = (last - first)/12
  echo "ramp_current_$band $&tune_mean" >> $measured
  echo "ramp_half_period_$band $&half_period" >> $measured
end
.endc
.end
