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
vup up_source 0 0
vupb upb_source 0 {vdd}
vdn dn_source 0 0
vdnb dnb_source 0 {vdd}
rsel5 sel5_source sel5 1k
rsel6 sel6_source sel6 1k
rup up_source up 1k
rupb upb_source upb 1k
rdn dn_source dn 1k
rdnb dnb_source dnb 1k
rcal 0 cal 1k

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
xpump up upb dn dnb pump_iref sel5 sel6 cal pump_out nbias vdd 0 charge_pump
vpump_hold pump_out 0 {vdd/2}

.control
set wr_singlescale
set wr_vecnames
set measured = measured_dc.txt
echo "source fit_dc" > $measured

* values that outlive a plot are kept as strings
op
let supply = v(vdd)
let middle = v(vdd)/2
set vh = "$&supply"
set vmid = "$&middle"
echo "vdd_v $vh" >> $measured
echo "vmid_v $vmid" >> $measured

* band currents at vmid, iref_cp at each
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit0 = $vh*($code - 2*floor($code/2))
  let bit1 = $vh*(floor($code/2) - 2*floor($code/4))
  let bit2 = $vh*(floor($code/4) - 2*floor($code/8))
  let bit3 = $vh*floor($code/8)
  alter vband0 dc=$&bit0
  alter vband1 dc=$&bit1
  alter vband2 dc=$&bit2
  alter vband3 dc=$&bit3
  op
  let tune = i(vtune_meter)
  let pump = i(vpump_meter)
  echo "band_current_$code $&tune" >> $measured
  echo "band_iref_$code $&pump" >> $measured
end

* pump currents at band 8, each ratio, up then down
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
  alter vup dc=0
  alter vupb dc=$vh
  alter vdn dc=0
  alter vdnb dc=$vh
  op
  let off = i(vpump_hold)
  set off = "$&off"
  alter vup dc=$vh
  alter vupb dc=0
  op
  let up_current = i(vpump_hold) - $off
  let up_iref = i(vpump_meter)
  let up_tune = i(vtune_meter)
  echo "pump_up_n$ratio $&up_current" >> $measured
  echo "pump_up_iref_n$ratio $&up_iref" >> $measured
  echo "pump_up_tune_n$ratio $&up_tune" >> $measured
  alter vup dc=0
  alter vupb dc=$vh
  alter vdn dc=$vh
  alter vdnb dc=0
  op
  let down_current = $off - i(vpump_hold)
  let down_iref = i(vpump_meter)
  let down_tune = i(vtune_meter)
  echo "pump_down_n$ratio $&down_current" >> $measured
  echo "pump_down_iref_n$ratio $&down_iref" >> $measured
  echo "pump_down_tune_n$ratio $&down_tune" >> $measured
end
alter vdn dc=0
alter vdnb dc=$vh
alter vsel5 dc=0
alter vsel6 dc=0

* fine converter and comparators at band 8, rising then falling
let lowest = 0.3
let highest = $vh - 0.3
set lowest = "$&lowest"
set highest = "$&highest"
dc vcontrol $lowest $highest 5m
wrdata sweep_rising.dat v(vctrl) i(vtune_meter) v(vlow) v(vhigh)
dc vcontrol $highest $lowest -5m
wrdata sweep_falling.dat v(vctrl) i(vtune_meter) v(vlow) v(vhigh)
alter vcontrol dc=$vmid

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
.endc
.end
