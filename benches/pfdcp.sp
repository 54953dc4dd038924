alyramp detector and pump, phase offsets of -2 ns, 0 and +2 ns
.include cells/bias.spice
.include cells/vtoi.spice
.include cells/pfd.spice
.include cells/charge_pump.spice
.include cells/loop_filter.spice
.include cells/ramp_core.spice

.subckt bench_buffer in out vdd vss
xn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends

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
xvtoi vctrl vmid band3 band2 band1 band0 en itune iref_cp vlow vhigh nbias vdd 0 vtoi
* the core starts 1 ns in, from its DC state with en low, because a running relaxation oscillator
* has no operating point
vcore_enable core_enable_source 0 pwl(0 0 1n 0 1.1n {vdd})
rcore_enable core_enable_source core_enable 1k
xcore itune core_enable phi p1 p2 vdd 0 ramp_core
xpfd ref fb up upb dn dnb vdd 0 pfd
xpump up upb dn dnb iref_cp sel5 sel6 cal vcp nbias vdd 0 charge_pump
xfilter vcp vctrl cal vdd 0 loop_filter

* wiring
cw_vcp vcp 0 20f
cw_vctrl vctrl 0 10f
cw_phi phi 0 35f

.ic v(vctrl)={vdd/2} v(vcp)={vdd/2} v(xfilter.plate)={vdd/2}
.csparam vsup={vdd}
.options method=trap

.control
* filter capacitance, c1 + c2 + c3 at their drawn values, for the current estimate
let cfilter = 28.8e-12
* results live in the constant plot, which destroy keeps
let slope_up = 0
let slope_down = 0
let slope_zero = 0
let slope = 0
foreach offset 2e-9 -2e-9 0
  let delay = 10e-9 + $offset
  alter @vfb[pulse] = [ 0 $&vsup $&delay 100p 100p 9.9n 20n ]
  tran 20p 415n 0 20p
  meas tran v_start find v(xfilter.plate) at=105n > /dev/null
  meas tran v_stop find v(xfilter.plate) at=405n > /dev/null
  let slope = (v_stop - v_start)/300e-9
  if $offset > 0
    let slope_up = slope
  end
  if $offset < 0
    let slope_down = slope
  end
  if $offset = 0
    let slope_zero = slope
    set wr_singlescale
    set wr_vecnames
    wrdata ripple.dat v(vctrl)
  end
  destroy all
end
* pump gain from the change of slope with phase, so that the static offset current drops out
let icp_up = cfilter*(slope_up - slope_zero)*20e-9/2e-9
let icp_down = cfilter*(slope_zero - slope_down)*20e-9/2e-9
let drift = slope_zero*1e-6*1e3
let icp_up_ua = icp_up*1e6
let icp_down_ua = icp_down*1e6
let gain_mismatch = 200*abs(icp_up - icp_down)/(icp_up + icp_down)
let gain = (icp_up + icp_down)/2/(2*pi)*1e6
echo "icp_up_ua = $&icp_up_ua"
echo "icp_down_ua = $&icp_down_ua"
echo "gain_mismatch_pct = $&gain_mismatch"
echo "pump_gain_ua_per_rad = $&gain"
echo "zero_offset_drift_mv_per_us = $&drift"
quit 0
.endc
.end
