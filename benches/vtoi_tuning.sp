vtoi tuning path from vctrl to the ramp core's sink gate line
.include cells/bias.spice
.include cells/vtoi.spice
.include cells/ramp_core.spice
.include cells/charge_pump.spice

vsupply vdd 0 {vdd}

* control voltage through the loop filter resistance
vcontrol control_source 0 dc {vdd/2} ac 1
rcontrol control_source vctrl 20k

* band code and enable through 1k
vband_high band3_source 0 0
vband_rest band_rest_source 0 0
vband_low band_low 0 0
rband3 band3_source band3 1k
rband2 band_rest_source band2 1k
rband1 band_rest_source band1 1k
rband0 band_rest_source band0 1k
ren vdd en 1k

xbias vdd 0 en nbias pbias vmid bias
xvtoi vctrl vmid band3 band2 band1 band0 en itune iref_cp vlow vhigh nbias vdd 0 vtoi
cw_itune itune 0 15f
cw_iref iref_cp 0 15f
cw_vmid vmid 0 10f
cw_nbias nbias 0 10f

* ramp core with its en low keeps its sinks biased
rcore_enable band_low core_enable 1k
xcore itune core_enable phi p1 p2 vdd 0 ramp_core

* charge pump, switches off, output held at mid-supply
xpump band_low vdd band_low vdd iref_cp band_low band_low band_low pump_out nbias vdd 0 charge_pump
rpump_out pump_hold pump_out 10k
vpump_hold pump_hold 0 {vdd/2}

.csparam vsup={vdd}

.control
let lag_deg = -1000
let pole1_mhz = 0
let pole2_mhz = 0
let level = 0
let phase_low = 0
let phase_mid = 0

* sink gate voltage over vctrl at bands 0 and 15
* The sink current follows its gate within a degree at these frequencies. The poles come from the
* phase at 1.5 and 5 MHz, exact for two real poles. The fine converter's lead zero makes them an
* equivalent pair, so the lag is the figure that the loop uses.
foreach band 0 15
  let const.level = vsup*floor($band/8)
  alter vband_high dc=$&level
  alter vband_rest dc=$&level
  save v(itune) v(vctrl)
  ac dec 20 100k 100meg
  let response = v(itune)/v(vctrl)
  let phase_deg = 180/pi*cph(response)
  let const.phase_low = 1000
  let const.phase_mid = 1000
  meas ac found_low find phase_deg at=1.5e6 > /dev/null
  meas ac found_mid find phase_deg at=5e6 > /dev/null
  let const.phase_low = found_low
  let const.phase_mid = found_mid
  if const.phase_low > 90 or const.phase_mid > 90 or real(response[0]) <= 0
    echo "tuning response not found"
    quit 1
  end
  setplot const
  let lag = -phase_low
  let t1 = tan(-phase_low*pi/180)
  let t2 = tan(-phase_mid*pi/180)
  let f1 = 1.5e6
  let f2 = 5e6
  let product = (t2 - (f2/f1)*t1)/(t2*f2^2 - f1*f2*t1)
  let total = t1*(1 - f1^2*product)/f1
  let root = sqrt(abs(total^2 - 4*product))
  let first = 2/(total + root)/1e6
  let second = 2/abs(total - root + 1e-30)/1e6
  echo "band $band: lag $&lag deg, equivalent poles $&first and $&second MHz"
  if lag > lag_deg
    let lag_deg = lag
    let pole1_mhz = first
    let pole2_mhz = second
  end
end

echo "lag_deg = $&lag_deg"
echo "pole1_mhz = $&pole1_mhz"
echo "pole2_mhz = $&pole2_mhz"
.endc
.end
