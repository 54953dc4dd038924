alyramp divider clocked by the ramp core at its top band and the top of the control window
.include cells/bias.spice
.include cells/vtoi.spice
.include cells/ramp_core.spice
.include cells/divider.spice
.include cells/clock_buffer.spice

vsupply vdd 0 {vdd}

* top of the control window through the filter's r3 and c3
vcontrol control_source 0 {vdd-0.5}
rcontrol control_source vctrl 20k
xc3 vctrl 0 sky130_fd_pr__cap_mim_m3_1 w=11.4 l=11.4

* band 15 and the other static controls through 1k
vband band_source 0 {vdd}
rband3 band_source band3 1k
rband2 band_source band2 1k
rband1 band_source band1 1k
rband0 band_source band0 1k
ven en_source 0 {vdd}
ren en_source en 1k
vgate gate_source 0 0
rgate gate_source gate_en 1k
vsel5 sel5_source 0 0
vsel6 sel6_source 0 0
rsel5 sel5_source sel5 1k
rsel6 sel6_source sel6 1k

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

* logic and port wiring on phi, detector input on fb
cw_phi phi 0 20f
cw_fb fb 0 15f

* counter starts from its reset state
.ic v(xdivider.a)=0 v(xdivider.b)=0 v(xdivider.c_bar)=0

.csparam vhalf={vdd/2}
.csparam vsup={vdd}
.options method=trap

.control
set num_threads=1
save v(phi) v(fb)

* results live in the constant plot, which destroy keeps
let failures = 0
let ratio = 0
let on5 = 0
let on6 = 0
let stop = 0
let edge1 = -1
let edge4 = -1
let clock_first = -1
let clock_last = -1
let count = 0
let ratios = 0*vector(3)
let rates = 0*vector(3)

* The count starts 80 ns in, as the vco bench reads the top band, because starting the core kicks
* the itune gate, which then settles. The first run allows a 250 MHz clock, and the others take
* their length from the rate measured in it. Every run is long enough for four fb edges at divide by
* 6, so that a divider that divides by the wrong ratio is still measured.
let settle = 80n
let period = 4n
let index = 0
while index < 3
  let ratio = index + 4
  let on5 = vsup*(ratio = 5)
  let on6 = vsup*(ratio = 6)
  alter vsel5 dc = $&on5
  alter vsel6 dc = $&on6
  let stop = settle + 26*period
  tran 20p $&stop 0 20p

  * three fb periods against the clock periods they span
  let edge1 = -1
  let edge4 = -1
  let clock_first = -1
  let clock_last = -1
  meas tran edge1 when v(fb)=$&vhalf rise=1 td=$&settle > /dev/null
  meas tran edge4 when v(fb)=$&vhalf rise=4 td=$&settle > /dev/null
  let count = 3*ratio + 1
  if edge1 > 0
    meas tran clock_first when v(phi)=$&vhalf rise=1 td=$&edge1 > /dev/null
    meas tran clock_last when v(phi)=$&vhalf rise=$&count td=$&edge1 > /dev/null
  end
  if edge1 < 0 or edge4 <= edge1 or clock_first < 0 or clock_last <= clock_first
    echo "divide by $&ratio: no three fb periods and their clock edges between $&settle and $&stop s"
    let failures = failures + 1
  else
    let period = (clock_last - clock_first)/(3*ratio)
    let ratios[index] = (edge4 - edge1)/period/3
    let rates[index] = 1/period/1e6
  end
  destroy all
  let index = index + 1
end
if failures > 0
  quit 1
end

let value = ratios[0]
echo "ratio_hi_n4 = $&value"
let value = ratios[1]
echo "ratio_hi_n5 = $&value"
let value = ratios[2]
echo "ratio_hi_n6 = $&value"
let value = rates[0]
echo "clock_hi_n4_mhz = $&value"
let value = rates[1]
echo "clock_hi_n5_mhz = $&value"
let value = rates[2]
echo "clock_hi_n6_mhz = $&value"
quit 0
.endc
.end
