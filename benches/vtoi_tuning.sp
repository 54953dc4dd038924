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
vtune_meter itune core_itune 0
rcore_enable band_low core_enable 1k
xcore core_itune core_enable phi p1 p2 vdd 0 ramp_core

* charge pump, switches off, output held at mid-supply
xpump band_low vdd band_low vdd iref_cp band_low band_low band_low pump_out nbias vdd 0 charge_pump
rpump_out pump_hold pump_out 10k
vpump_hold pump_hold 0 {vdd/2}

.csparam vsup={vdd}

.control
set num_threads=1
let lag_deg = -1000
let pole1_mhz = 0
let pole2_mhz = 0
let zero_mhz = 0
let level = 0
let lead = 0
let gate = 0
let lag = 0
let zero = 0
let pole = 0
let f1 = 1.5e6
let f2 = 5e6

* vctrl to the sink gate line at bands 0 and 15, split at the itune port
* The sink current follows its gate within a degree at these frequencies. The gate line is fitted
* as one pole (pole1) and the V-to-I as one zero and one pole (zero, pole2), both from the phase
* at 1.5 and 5 MHz.
foreach band 0 15
  let const.level = vsup*floor($band/8)
  alter vband_high dc=$&level
  alter vband_rest dc=$&level
  save v(core_itune) v(vctrl) i(vtune_meter)
  ac dec 20 100k 100meg
  let total = v(core_itune)/v(vctrl)
  let converter = i(vtune_meter)/v(vctrl)
  let line = v(core_itune)/i(vtune_meter)
  let total_deg = 180/pi*cph(total)
  let converter_deg = 180/pi*cph(converter)
  let line_deg = 180/pi*cph(line)
  let total_low = 1000
  let converter_low = 1000
  let converter_mid = 1000
  let line_low = 1000
  meas ac total_low find total_deg at=1.5e6 > /dev/null
  meas ac converter_low find converter_deg at=1.5e6 > /dev/null
  meas ac converter_mid find converter_deg at=5e6 > /dev/null
  meas ac line_low find line_deg at=1.5e6 > /dev/null
  if abs(total_low) > 90 or abs(converter_low) > 90 or abs(converter_mid) > 90 or abs(line_low) > 90 or real(total[0]) <= 0
    echo "tuning response not found"
    quit 1
  end
  let const.lag = -total_low
  let const.gate = f1/tan(-line_low*pi/180)/1e6
  let t1 = tan(converter_low*pi/180)
  let t2 = tan(converter_mid*pi/180)
  let product = ((f2/f1)*t1 - t2)/(t2*f2^2 - f1*f2*t1)
  let difference = t1*(1 + f1^2*product)/f1
  let inverse_zero = (difference + sqrt(difference^2 + 4*product))/2
  let const.zero = 1/inverse_zero/1e6
  let const.pole = 1/(inverse_zero - difference)/1e6
  setplot const
  echo "band $band: lag $&lag deg, gate line pole $&gate MHz, V-to-I zero $&zero MHz and pole $&pole MHz"
  if lag > lag_deg
    let lag_deg = lag
    let pole1_mhz = gate
    let pole2_mhz = pole
    let zero_mhz = zero
  end
end

echo "lag_deg = $&lag_deg"
echo "pole1_mhz = $&pole1_mhz"
echo "pole2_mhz = $&pole2_mhz"
echo "zero_mhz = $&zero_mhz"
.endc
.end
