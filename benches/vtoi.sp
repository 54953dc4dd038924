vtoi band dac, fine converter and window comparators
.include cells/vtoi.spice

.subckt bench_inverter in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bench_inverter

vdd vdd 0 {vdd}
vss vss 0 0

* vmid divider, as in bias
xmid_upper vdd vmid vss sky130_fd_pr__res_high_po w=1 l=305.8
xmid_lower vmid vss vss sky130_fd_pr__res_high_po w=1 l=305.8

* bench stimulus: 20 ua into a diode-connected nbias unit, 100k shunt
ibias vdd nbias 20u
rbias nbias vss 100k
xbias_diode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* control voltage through the loop filter resistance
vctrl_source ctrl_drive 0 0.9
rctrl ctrl_drive vctrl 20k

* band bits and enable, inverted at the sources
vband3 band3_drive 0 0
vband2 band2_drive 0 {vdd}
vband1 band1_drive 0 {vdd}
vband0 band0_drive 0 {vdd}
venable enable_drive 0 0
xband3 band3_drive band3 vdd vss bench_inverter
xband2 band2_drive band2 vdd vss bench_inverter
xband1 band1_drive band1 vdd vss bench_inverter
xband0 band0_drive band0 vdd vss bench_inverter
xenable enable_drive en vdd vss bench_inverter

vdut_meter vdd vdd_dut 0
xdut vctrl vmid band3 band2 band1 band0 en itune iref_cp vlow vhigh nbias vdd_dut vss vtoi

* ramp core and pump masters
vtune_meter itune tune_load 0
xtune_load tune_load tune_load vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vpump_meter iref_cp pump_load 0
xpump_load pump_load pump_load vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
clow vlow vss 10f
chigh vhigh vss 10f

* second copy for output compliance, outputs on forced voltages
xcheck vctrl vmid vdd vdd vdd vdd en check_tune check_pump check_low check_high nbias vdd vss vtoi
vcheck_tune check_tune 0 0.6
vcheck_pump check_pump 0 0.6

.control
set num_threads=1
setplot const
let vh = 0
let vmid_v = 0
let code = 0
let beta = 0
let idd_ua = 0
let ioff_na = 0
let off_levels_mv = 0
let vtop = 0
let vtest = 0
let beta_low = 0
let beta_high = 0
let tune_low_v = 0
let pump_low_v = 0
let tune_compliance_pct = 0
let pump_compliance_pct = 0
let fine_linearity_pct = 0
let fine_gain_ua_per_v = 0
let vlow_trip_v = 0
let vhigh_trip_v = 0
let vlow_hysteresis_mv = 0
let vhigh_hysteresis_mv = 0
let d0 = 0
let d1 = 0
let d2 = 0
let d3 = 0
let tune = vector(16)
op
let const.vh = v(vdd)
let const.vmid_v = v(vdd)/2
setplot const

* band currents at vctrl = vmid
alter vctrl_source dc=$&vmid_v
let code = 0
while code < 16
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8)
  let const.d0 = vh*(1 - bit0)
  let const.d1 = vh*(1 - bit1)
  let const.d2 = vh*(1 - bit2)
  let const.d3 = vh*(1 - bit3)
  alter vband0 dc=$&d0
  alter vband1 dc=$&d1
  alter vband2 dc=$&d2
  alter vband3 dc=$&d3
  op
  let const.tune[code] = i(vtune_meter)
  if code = 8
    let const.beta = i(vpump_meter)/i(vtune_meter)
    let const.idd_ua = i(vdut_meter)*1e6
  end
  let const.code = code + 1
end
setplot const
let step_min = tune[1] - tune[0]
let step_max = step_min
let code = 1
while code < 15
  let step = tune[code+1] - tune[code]
  if step < step_min
    let step_min = step
  end
  if step > step_max
    let step_max = step
  end
  let code = code + 1
end
let iband0_ua = tune[0]*1e6
let iband15_ua = tune[15]*1e6
let istep_min_ua = step_min*1e6
let istep_max_ua = step_max*1e6

* pump share with vctrl at the two comparator thresholds, code 8
let const.d0 = vh
let const.d1 = vh
let const.d2 = vh
let const.d3 = 0
alter vband0 dc=$&d0
alter vband1 dc=$&d1
alter vband2 dc=$&d2
alter vband3 dc=$&d3
let const.vtest = 0.55
alter vctrl_source dc=$&vtest
op
let const.beta_low = i(vpump_meter)/i(vtune_meter)
let const.vtest = vh - 0.55
alter vctrl_source dc=$&vtest
op
let const.beta_high = i(vpump_meter)/i(vtune_meter)
alter vctrl_source dc=$&vmid_v

* enable low
alter venable dc=$&vh
op
let const.ioff_na = (abs(i(vtune_meter)) + abs(i(vpump_meter)))*1e9
let const.off_levels_mv = (v(vlow) + v(vhigh))*1e3
alter venable dc=0

* output compliance at code 15 and vctrl = vdd - 0.5 v
let const.vtop = vh - 0.5
alter vctrl_source dc=$&vtop
alter vcheck_tune dc=0.6
alter vcheck_pump dc=0.6
op
let const.tune_low_v = -i(vcheck_tune)
let const.pump_low_v = -i(vcheck_pump)
alter vcheck_tune dc=1.1
alter vcheck_pump dc=1.0
op
let const.tune_compliance_pct = 100*(tune_low_v + i(vcheck_tune))/tune_low_v
let const.pump_compliance_pct = 100*(pump_low_v + i(vcheck_pump))/pump_low_v

* fine converter and comparators at code 8, rising then falling ramp
alter vband3 dc=0
alter vband2 dc=$&vh
alter vband1 dc=$&vh
alter vband0 dc=$&vh
alter vctrl_source pwl = [ 0 0.3 100u 1.6 200u 0.3 ]
tran 0.1u 200u 0 0.1u

* a failed meas leaves the -1 in place
let vlow_rise = -1
let vhigh_rise = -1
let vlow_fall = -1
let vhigh_fall = -1
meas tran vlow_rise find v(vctrl) when v(vlow)=$&vmid_v fall=1 > /dev/null
meas tran vhigh_rise find v(vctrl) when v(vhigh)=$&vmid_v rise=1 > /dev/null
meas tran vlow_fall find v(vctrl) when v(vlow)=$&vmid_v rise=1 > /dev/null
meas tran vhigh_fall find v(vctrl) when v(vhigh)=$&vmid_v fall=1 > /dev/null
if vlow_rise < 0 or vhigh_rise < 0 or vlow_fall < 0 or vhigh_fall < 0
  echo "comparator trip not found"
  quit 1
end
let const.vlow_trip_v = vlow_rise
let const.vhigh_trip_v = vhigh_rise
let const.vlow_hysteresis_mv = (vlow_rise - vlow_fall)*1e3
let const.vhigh_hysteresis_mv = (vhigh_rise - vhigh_fall)*1e3
linearize v(vctrl) i(vtune_meter)
let vc = v(vctrl)
let it = i(vtune_meter)
let rising = time le 100u
let slope = deriv(it)/deriv(vc)
let gain_at_mid = -1
meas tran gain_at_mid find slope when v(vctrl)=$&vmid_v rise=1 > /dev/null
if gain_at_mid < 0
  echo "fine gain not found"
  quit 1
end
let lower = 0.5
let upper = vh - 0.5
let window = rising and vc ge lower and vc le upper
let count = mean(window)
let mean_v = mean(window*vc)/count
let mean_i = mean(window*it)/count
* deviation from the least-squares line
let fit_slope = mean(window*(vc - mean_v)*(it - mean_i))/mean(window*(vc - mean_v)^2)
let residual = window*abs(it - mean_i - fit_slope*(vc - mean_v))
let span = fit_slope*(upper - lower)
let const.fine_linearity_pct = 100*vecmax(residual)/span
let const.fine_gain_ua_per_v = gain_at_mid*1e6
setplot const

* figures
echo "iband0_ua = $&iband0_ua"
echo "iband15_ua = $&iband15_ua"
echo "istep_min_ua = $&istep_min_ua"
echo "istep_max_ua = $&istep_max_ua"
echo "fine_gain_ua_per_v = $&fine_gain_ua_per_v"
echo "fine_linearity_pct = $&fine_linearity_pct"
echo "beta = $&beta"
echo "beta_low = $&beta_low"
echo "beta_high = $&beta_high"
echo "vlow_trip_v = $&vlow_trip_v"
echo "vhigh_trip_v = $&vhigh_trip_v"
echo "vlow_hysteresis_mv = $&vlow_hysteresis_mv"
echo "vhigh_hysteresis_mv = $&vhigh_hysteresis_mv"
echo "tune_compliance_pct = $&tune_compliance_pct"
echo "pump_compliance_pct = $&pump_compliance_pct"
echo "idd_ua = $&idd_ua"
echo "ioff_na = $&ioff_na"
.endc
.end
