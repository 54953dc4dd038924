alyramp detector and pump, phase offsets of +2 ns, -2 ns and 0
.include cells/bias.spice
.include cells/vtoi.spice
.include cells/pfd.spice
.include cells/charge_pump.spice
.include cells/loop_filter.spice
.include benches/driver.spice

vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}

* reference and feedback, 50 mhz with 100 ps edges; fb's delay is altered per run
vref ref_source 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
vfb fb_source 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
rref ref_source ref_drive 50
rfb fb_source fb_drive 50
xref_driver ref_drive ref vbench 0 bench_buffer
xfb_driver fb_drive fb vbench 0 bench_buffer

* band 8, divide by 6
vband_high band_high 0 {vdd}
rband3 band_high band3 1k
rsel6 band_high sel6 1k
ren band_high en 1k
vlow_source band_low 0 0
rband2 band_low band2 1k
rband1 band_low band1 1k
rband0 band_low band0 1k
rsel5 band_low sel5 1k
rcal band_low cal 1k

xbias vdd 0 en nbias pbias vmid bias
xvtoi vctrl vmid band3 band2 band1 band0 en itune iref_loop vlow vhigh nbias vdd 0 vtoi
xitune_load itune itune 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ the ramp core's master
xiref_loop_load iref_loop iref_loop 0 0 sky130_fd_pr__nfet_01v8 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ the pump's master

* The pump's reference comes from a second V-to-I held at vdd/2. The loop's own iref_cp moves by
* about 2.7% with vctrl in each offset run, and the pump current follows only part of that within the
* window, so neither the raw nor a normalised slope would judge the pump alone.
vhold hold_source 0 {vdd/2}
rhold hold_source hold 1k
xvtoi_reference hold vmid band3 band2 band1 band0 en itune_reference iref_cp vlow_reference vhigh_reference nbias vdd 0 vtoi
xitune_reference_load itune_reference itune_reference 0 0 sky130_fd_pr__nfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58

xpfd ref fb up upb dn dnb vdd 0 pfd
xpump up upb dn dnb iref_cp sel5 sel6 cal vcp nbias vdd 0 charge_pump
xfilter vcp vctrl cal vdd 0 loop_filter

* wiring
cw_vcp vcp 0 20f
cw_vctrl vctrl 0 10f

.ic v(vctrl)={vdd/2} v(vcp)={vdd/2} v(xfilter.plate)={vdd/2}
.csparam vsup={vdd}
.options method=trap

.control
set num_threads=1
save v(xfilter.plate) v(vctrl)

* filter capacitance, c1 + c2 + c3 at their drawn values, for the current estimate
let cfilter = 28.8e-12

* results live in the constant plot, which destroy keeps
let failed = 0
let slope_up = 0
let slope_down = 0
let slope_zero = 0

* Slopes are taken over the fifth to seventh reference cycles of each run, after the filter has
* shared out the charge of the first pulses. The last six periods of the zero run give the ripple.
let window_start = 85n
let window_stop = 145n
foreach offset 2e-9 -2e-9 0
  let delay = 10e-9 + $offset
  alter @vfb[pulse] = [ 0 $&vsup $&delay 100p 100p 9.9n 20n ]
  tran 20p $&window_stop 0 20p

  let v_start = -1
  let v_stop = -1
  meas tran v_start find v(xfilter.plate) at=$&window_start > /dev/null
  meas tran v_stop find v(xfilter.plate) at=$&window_stop > /dev/null
  if v_start < 0 or v_stop < 0
    echo "offset $offset s: the plate voltage was not found"
    let const.failed = 1
  end
  let slope = (v_stop - v_start)/(window_stop - window_start)

  if $offset > 0
    let const.slope_up = slope
  end
  if $offset < 0
    let const.slope_down = slope
  end
  if $offset = 0
    let const.slope_zero = slope
    set wr_singlescale
    set wr_vecnames
    wrdata ripple.dat v(vctrl)
  end
  destroy all
end

setplot const
if failed > 0
  quit 1
end

* pump gain from the change of slope with phase, so that the static offset current drops out
let icp_up = cfilter*(slope_up - slope_zero)*20e-9/2e-9
let icp_down = cfilter*(slope_zero - slope_down)*20e-9/2e-9
let icp_up_ua = icp_up*1e6
let icp_down_ua = icp_down*1e6
let gain_mismatch = 200*abs(icp_up - icp_down)/(icp_up + icp_down)
let gain = (icp_up + icp_down)/2/(2*pi)*1e6
let drift = slope_zero*1e-6*1e3
echo "icp_up_ua = $&icp_up_ua"
echo "icp_down_ua = $&icp_down_ua"
echo "gain_mismatch_pct = $&gain_mismatch"
echo "pump_gain_ua_per_rad = $&gain"
echo "zero_offset_drift_mv_per_us = $&drift"
quit 0
.endc
.end
