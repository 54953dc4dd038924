alyramp oscillator tuning, every band at three control voltages
.include cells/bias.spice
.include cells/vtoi.spice
.include cells/ramp_core.spice
.include cells/divider.spice
.include cells/clock_buffer.spice

vsupply vdd 0 {vdd}

* control voltage through the filter's r3 and c3, set for each point
vcontrol control_source 0 0.5
rcontrol control_source vctrl 20k
xc3 vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=11.4 l=11.4

* static controls through 1k
vband3 band3_source 0 0
vband2 band2_source 0 0
vband1 band1_source 0 0
vband0 band0_source 0 0
rband3 band3_source band3 1k
rband2 band2_source band2 1k
rband1 band1_source band1 1k
rband0 band0_source band0 1k
ven en_source 0 {vdd}
ren en_source en 1k
vgate gate_source 0 0
rgate gate_source gate_en 1k
vsel sel_source 0 0
rsel5 sel_source sel5 1k
rsel6 sel_source sel6 1k

xbias vdd 0 en nbias pbias vmid bias
xvtoi vctrl vmid band3 band2 band1 band0 en itune iref_cp vlow vhigh nbias vdd 0 vtoi
* the core starts 1 ns in, from its DC state with en low, because a running relaxation oscillator
* has no operating point
vcore_enable core_enable_source 0 pwl(0 0 1n 0 1.1n {vdd})
rcore_enable core_enable_source core_enable 1k
xcore itune core_enable phi p1 p2 vdd 0 ramp_core
xdivider phi sel5 sel6 fb vdd 0 divider
xdrive1 p1 gate_en phi1 vdd 0 clock_buffer
xdrive2 p2 gate_en phi2 vdd 0 clock_buffer

* pump input stands in for the charge pump's diode master
xpump_master iref_cp iref_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wiring and the logic's clock input
cw_phi phi 0 20f
cw_fb fb 0 15f

.csparam vhalf={vdd/2}
.csparam vsup={vdd}
.options method=gear

.control
echo "band vctrl f_mhz" > band_points.txt
let failures = 0
let vpoints = vector(3)
let vpoints[0] = 0.5
let vpoints[1] = vhalf
let vpoints[2] = vsup - 0.5
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let b3 = floor($code/8)
  let b2 = floor($code/4) - 2*floor($code/8)
  let b1 = floor($code/2) - 2*floor($code/4)
  let b0 = $code - 2*floor($code/2)
  let v3 = b3*vsup
  let v2 = b2*vsup
  let v1 = b1*vsup
  let v0 = b0*vsup
  alter vband3 dc = $&v3
  alter vband2 dc = $&v2
  alter vband1 dc = $&v1
  alter vband0 dc = $&v0
  let point = 0
  while point < 3
    let vc = vpoints[point]
    alter vcontrol dc = $&vc
    * the lowest bands run near 80 MHz at slow, so they get a longer window
    if $code < 4
      tran 20p 80n 0 100p
    else
      tran 20p 50n 0 100p
    end
    let ta = -1
    let tb = -1
    meas tran ta when v(phi)=$&vhalf rise=1 td=25n > /dev/null
    meas tran tb when v(phi)=$&vhalf rise=3 td=25n > /dev/null
    if ta < 0 or tb <= ta
      echo "band $code at $&vc V: no two full periods after 25 ns"
      let failures = failures + 1
    else
      let f = 2/(tb - ta)/1e6
      echo "$code $&vc $&f" >> band_points.txt
    end
    destroy all
    let point = point + 1
  end
end
if failures > 0
  quit 1
end
quit 0
.endc
.end
