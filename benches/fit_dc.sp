fit of the tuning path, pump and comparators
.include cells/bias.spice
.include cells/vtoi.spice
.include cells/ramp_core.spice
.include cells/charge_pump.spice

vsupply vdd 0 {vdd}

* tuning copy: control voltage through the filter's r3
vcontrol control_source 0 dc {vdd/2} ac 1
rcontrol control_source vctrl 20k

* band code, enable, ratio and pump switches through 1k
vband3 band3_source 0 {vdd}
vband2 band2_source 0 0
vband1 band1_source 0 0
vband0 band0_source 0 0
rband3 band3_source band3 1k
rband2 band2_source band2 1k
rband1 band1_source band1 1k
rband0 band0_source band0 1k
ren vdd en 1k
vsel5 sel5_source 0 0
vsel6 sel6_source 0 0
rsel5 sel5_source sel5 1k
rsel6 sel6_source sel6 1k
rcal 0 cal 1k

* pump switches from one source through kit inverters: down on while it is low, up on while high
.subckt bench_inverter in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bench_inverter
vswitch switch_source 0 0
xswitch_first switch_source switch_bar vdd 0 bench_inverter
xswitch_second switch_bar switch_true vdd 0 bench_inverter

xbias vdd 0 en nbias pbias vmid bias
xvtoi vctrl vmid band3 band2 band1 band0 en itune iref_cp vlow vhigh nbias vdd 0 vtoi
cw_itune itune 0 15f
cw_iref iref_cp 0 15f
clow vlow 0 10f
chigh vhigh 0 10f

* ramp core with its en low keeps its sinks biased
vtune_meter itune core_itune 0
rcore_enable 0 core_enable 1k
xcore core_itune core_enable phi p1 p2 vdd 0 ramp_core

* pump with its output held at mid-supply
vpump_meter iref_cp pump_iref 0
xpump switch_true switch_bar switch_bar switch_true pump_iref sel5 sel6 cal pump_out nbias vdd 0 charge_pump
vpump_hold pump_out 0 {vdd/2}

.csparam vsup={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set measured = measured_dc.txt
echo "source fit_dc" > $measured

* values that outlive a plot are kept as strings
let supply = vsup
let middle = vsup/2
set vh = "$&supply"
set vmid = "$&middle"
echo "vdd_v $vh" >> $measured
echo "vmid_v $vmid" >> $measured

* band currents at vmid, and iref_cp, four codes a sweep
* Each op of this deck needs gmin stepping, so the codes and switch states are swept, not solved one by one.
foreach high 0 1
  foreach middle 0 1
    let level3 = $vh*$high
    let level2 = $vh*$middle
    alter vband3 dc=$&level3
    alter vband2 dc=$&level2
    dc vband0 0 $vh $vh vband1 0 $vh $vh
    foreach k 0 1 2 3
      let code = 8*$high + 4*$middle + $k
      let tune = i(vtune_meter)[$k]
      let pump = i(vpump_meter)[$k]
      echo "band_current_$&code $&tune" >> $measured
      echo "band_iref_$&code $&pump" >> $measured
    end
  end
end

* pump currents at band 8, each ratio, down then up in one sweep
* The pump's off leakage is some picoamperes, so neither reading is corrected for it.
alter vband0 dc=0
alter vband1 dc=0
alter vband2 dc=0
alter vband3 dc=$vh
foreach ratio 4 5 6
  set on5 = 0
  set on6 = 0
  if $ratio = 5
    set on5 = $vh
  end
  if $ratio = 6
    set on6 = $vh
  end
  alter vsel5 dc=$on5
  alter vsel6 dc=$on6
  dc vswitch 0 $vh $vh
  let held = i(vpump_hold)
  let up_current = held[1]
  let down_current = -held[0]
  let up_iref = i(vpump_meter)[1]
  let up_tune = i(vtune_meter)[1]
  let down_iref = i(vpump_meter)[0]
  let down_tune = i(vtune_meter)[0]
  echo "pump_up_n$ratio $&up_current" >> $measured
  echo "pump_up_iref_n$ratio $&up_iref" >> $measured
  echo "pump_up_tune_n$ratio $&up_tune" >> $measured
  echo "pump_down_n$ratio $&down_current" >> $measured
  echo "pump_down_iref_n$ratio $&down_iref" >> $measured
  echo "pump_down_tune_n$ratio $&down_tune" >> $measured
end
alter vswitch dc=0
alter vsel5 dc=0
alter vsel6 dc=0

* tuning path at bands 0 and 15
foreach band 0 15
  let level = $vh*floor($band/8)
  alter vband0 dc=$&level
  alter vband1 dc=$&level
  alter vband2 dc=$&level
  alter vband3 dc=$&level
  ac dec 20 100k 100meg
  let converter = i(vtune_meter)/v(vctrl)
  let line = v(core_itune)/i(vtune_meter)
  wrdata tuning_band{$band}.dat converter line
end

* fine converter and comparators at band 8, a slow triangle of vctrl
alter vband0 dc=0
alter vband1 dc=0
alter vband2 dc=0
alter vband3 dc=$vh
* Under the sign-off's ngspice settings a dc sweep of this deck takes gmin stepping at every point
* (7 minutes at typical), so the triangle is a transient of 120 us, slow enough that the tuning path
* lags by well under a millivolt.
let lowest = 0.3
let highest = $vh - 0.3
set lowest = "$&lowest"
set highest = "$&highest"
alter vcontrol pwl = [ 0 $lowest 60u $highest 120u $lowest ]
save v(vctrl) vtune_meter#branch v(vlow) v(vhigh)
tran 0.1u 120u 0 0.1u
wrdata sweep.dat v(vctrl) i(vtune_meter) v(vlow) v(vhigh)
.endc
.end
