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
.options method=trap

.control
set num_threads=1
save v(phi) v(itune)

* results live in the constant plot, which destroy keeps
let failures = 0
let code = 0
let point = 0
let index = 0
let ta = -1
let tb = -1
let stop = 0
let v3 = 0
let v2 = 0
let v1 = 0
let v0 = 0
let vstep = vhalf - 0.5
let vsweep = vsup - 0.5 + 0.1*vstep
let vc = 0
let f = 0
let k = 0
let ck = 0
let low = 0
let high = 0
let share = 0
let root = 0
let measured = 0
let gate_point = 0
let period = 10n
let settle = 80n
let vpoints = vector(3)
let vpoints[0] = 0.5
let vpoints[1] = vhalf
let vpoints[2] = vsup - 0.5
let vtune = 0*vector(48)
let ftune = 0*vector(48)

* The oscillator sees only itune, so its frequency is a function of the itune gate voltage. Each
* band's three points get their operating point, five of them a transient, and the others are
* interpolated between those five (square root of the frequency against the gate voltage).
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let v3 = floor($code/8)*vsup
  let v2 = (floor($code/4) - 2*floor($code/8))*vsup
  let v1 = (floor($code/2) - 2*floor($code/4))*vsup
  let v0 = ($code - 2*floor($code/2))*vsup
  alter vband3 dc = $&v3
  alter vband2 dc = $&v2
  alter vband1 dc = $&v1
  alter vband0 dc = $&v0
  dc vcontrol 0.5 $&vsweep $&vstep
  let gate = v(itune)
  if length(gate) <> 3
    echo "band $code: no operating point at every control voltage"
    let failures = failures + 1
  else
    let vtune[3*$code] = gate[0]
    let vtune[3*$code + 1] = gate[1]
    let vtune[3*$code + 2] = gate[2]
  end
  destroy all
end

* Every reading starts 80 ns in, because starting the core kicks the itune gate, which recovers
* with a time constant of about 16 ns at band 0. By then band 0 is within 0.2% of its final
* frequency at every corner. A reading spans four periods, one divider cycle at divide by 4,
* because single periods differ by up to 0.2% with the divider's state. The 20 ps maximum step
* gives 79 steps a cycle at the top of band 15 (630 MHz at fast).
* Each transient stops five and a half periods of the one before past the settling delay,
* because the frequency rises from one to the next. The first assumes 10 ns and is run again with
* 22 ns if that was too short.
let calibration = vector(5)
let calibration[0] = 0
let calibration[1] = 3*2 + 1
let calibration[2] = 3*6 + 1
let calibration[3] = 3*10 + 1
let calibration[4] = 3*15 + 2
let k = 0
while k < 5
  let index = calibration[k]
  let code = floor(index/3)
  let point = index - 3*code
  let v3 = floor(code/8)*vsup
  let v2 = (floor(code/4) - 2*floor(code/8))*vsup
  let v1 = (floor(code/2) - 2*floor(code/4))*vsup
  let v0 = (code - 2*floor(code/2))*vsup
  alter vband3 dc = $&v3
  alter vband2 dc = $&v2
  alter vband1 dc = $&v1
  alter vband0 dc = $&v0
  let vc = vpoints[point]
  alter vcontrol dc = $&vc
  let stop = settle + 5.5*period + 0.5n
  tran 20p $&stop 0 20p
  let ta = -1
  let tb = -1
  meas tran ta when v(phi)=$&vhalf rise=1 td=$&settle > /dev/null
  meas tran tb when v(phi)=$&vhalf rise=5 td=$&settle > /dev/null
  if ta < 0 or tb <= ta
    if k = 0 and period < 22n
      let period = 22n
      destroy all
      continue
    end
    echo "band $&code at $&vc V: no four periods between $&settle and $&stop s"
    let failures = failures + 1
  else
    let period = (tb - ta)/4
    let ftune[index] = 1/period/1e6
  end
  destroy all
  let k = k + 1
end
if failures > 0
  quit 1
end

* interpolation between neighbouring transients in gate voltage
echo "band vctrl f_mhz itune_gate_v transient" > band_points.txt
let index = 0
while index < 48
  let code = floor(index/3)
  let point = index - 3*code
  let k = 1
  let ck = calibration[1]
  while k < 4
    if vtune[index] <= vtune[ck]
      break
    end
    let k = k + 1
    let ck = calibration[k]
  end
  let low = calibration[k-1]
  let high = calibration[k]
  if vtune[high] <= vtune[low]
    echo "itune gate voltages of the transients do not rise with the current"
    quit 1
  end
  let share = (vtune[index] - vtune[low])/(vtune[high] - vtune[low])
  let root = sqrt(ftune[low]) + share*(sqrt(ftune[high]) - sqrt(ftune[low]))
  let measured = 1
  if ftune[index] = 0
    let ftune[index] = root*root
    let measured = 0
  end
  let vc = vpoints[point]
  let f = ftune[index]
  let gate_point = vtune[index]
  echo "$&code $&vc $&f $&gate_point $&measured" >> band_points.txt
  let index = index + 1
end
quit 0
.endc
.end
