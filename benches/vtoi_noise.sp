vtoi current noise of itune at code 8 and start-up settling, with the bias cell and the real loads
.include cells/bias.spice
.include cells/vtoi.spice
.include cells/ramp_core.spice
.include cells/charge_pump.spice

vsupply vdd 0 {vdd}

* control voltage through the loop filter resistance
vcontrol control_source 0 dc {vdd/2} ac 1
rcontrol control_source vctrl 20k

* code 8 and enable through 1k; enable rises at 100 ns and the code steps to 7 at 1.3 us in the settling run
vband_high band_high 0 {vdd}
vband_low band_low 0 0
vband3 band3_source 0 dc {vdd} pwl(0 {vdd} 1.3u {vdd} 1.301u 0)
vband_rest band_rest_source 0 dc 0 pwl(0 0 1.3u 0 1.301u {vdd})
rband3 band3_source band3 1k
rband2 band_rest_source band2 1k
rband1 band_rest_source band1 1k
rband0 band_rest_source band0 1k
ven en_source 0 dc {vdd} pwl(0 0 100n 0 101n {vdd})
ren en_source en 1k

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
xpump band_low band_high band_low band_high iref_cp band_low band_low band_low pump_out nbias vdd 0 charge_pump
rpump_out pump_hold pump_out 10k
vpump_hold pump_hold 0 {vdd/2}

* noiseless sense of the load current, 1 v per a
hsense tune_sense 0 vtune_meter 1

* trap rings point to point on the gate-line current through the meter, so the settling run uses gear
.options method=gear
.csparam settle_start=101n
.csparam step_start=1.3u
.csparam vsup={vdd}

.control
set num_threads=1
op
let tune_dc = i(vtune_meter)
if tune_dc < 10e-6
  echo "tuning current not found"
  quit 1
end

* default solver, klu breaks .noise
noise v(tune_sense) vcontrol dec 10 100k 10meg
setplot previous
let x = onoise_spectrum[10]/op1.tune_dc
let itune_noise_ppb = x*1e9
let l_1mhz_dbc = 10*log10((0.79*300e6*x)^2/(2*1e12))
echo "itune_noise_ppb = $&itune_noise_ppb"
echo "l_1mhz_dbc = $&l_1mhz_dbc"

* operating point at code 7
alter vband3 dc=0
alter vband_rest dc=$&vsup
op
let step_dc = i(vtune_meter)
alter vband3 dc=$&vsup
alter vband_rest dc=0

* settling after en rises and after the code step, each to 0.5% of its operating point
save i(vtune_meter)
tran 1n 1.6u 0 1n
let before_step = time lt step_start
let target = before_step*op1.tune_dc + (1 - before_step)*op2.step_dc
let outside = abs(i(vtune_meter)/target - 1) gt 0.005
let start_outside = before_step*outside
let step_outside = (1 - before_step)*outside
if vecmax(time) < 1.59u or outside[length(outside) - 1] > 0 or start_outside[length(time)*0.7] > 0
  echo "tuning current did not settle"
  quit 1
end
let settle_us = (vecmax(start_outside*time) - settle_start)*1e6
let band_settle_us = (vecmax(step_outside*time) - step_start)*1e6
echo "settle_us = $&settle_us"
echo "band_settle_us = $&band_settle_us"
.endc
.end
