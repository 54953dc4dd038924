alyramp phase generation, edge spacing and non-overlap at 200 and 300 mhz
.include cells/bias.spice
.include cells/vtoi.spice
.include cells/ramp_core.spice
.include cells/divider.spice
.include cells/clock_buffer.spice

vsupply vdd 0 {vdd}

* control voltage through the filter's r3 and c3
vcontrol control_source 0 {vdd/2}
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
xpump_master iref_cp iref_cp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sampling-switch loads, wiring and the logic's clock input
cload1 phi1 0 1.2p
cload2 phi2 0 1.2p
cw_phi phi 0 20f
cw_fb fb 0 15f

.csparam vhalf={vdd/2}
.csparam vsup={vdd}
.options method=trap

.control
let failures = 0
* The upper run aims 2 MHz high, so that the gap is never judged below 300 MHz.
foreach target 200 302
  * band search at vdd/2 as the calibration does it, highest band at or below the target
  let code = 0
  alter vcontrol dc = $&vhalf
  foreach bit 8 4 2 1
    let trial = code + $bit
    let b3 = floor(trial/8)
    let b2 = floor(trial/4) - 2*floor(trial/8)
    let b1 = floor(trial/2) - 2*floor(trial/4)
    let b0 = trial - 2*floor(trial/2)
    let v3 = b3*vsup
    let v2 = b2*vsup
    let v1 = b1*vsup
    let v0 = b0*vsup
    alter vband3 dc = $&v3
    alter vband2 dc = $&v2
    alter vband1 dc = $&v1
    alter vband0 dc = $&v0
    tran 20p 80n 0 50p
    let ta = -1
    let tb = -1
    meas tran ta when v(phi)=$&vhalf rise=1 td=50n > /dev/null
    meas tran tb when v(phi)=$&vhalf rise=4 td=50n > /dev/null
    if ta < 0 or tb <= ta
      let failures = failures + 1
      echo "band $&trial gave no oscillation"
    else
      let f = 3/(tb - ta)/1e6
      if f <= $target
        let code = trial
      end
    end
    destroy all
  end

  * fine control: two points on the chosen band, then the straight line to the target
  let b3 = floor(code/8)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b0 = code - 2*floor(code/2)
  let v3 = b3*vsup
  let v2 = b2*vsup
  let v1 = b1*vsup
  let v0 = b0*vsup
  alter vband3 dc = $&v3
  alter vband2 dc = $&v2
  alter vband1 dc = $&v1
  alter vband0 dc = $&v0
  let fpoint = vector(2)
  let vpoint = vector(2)
  let vpoint[0] = vhalf - 0.2
  let vpoint[1] = vhalf + 0.2
  let index = 0
  while index < 2
    let vc = vpoint[index]
    alter vcontrol dc = $&vc
    tran 20p 80n 0 50p
    let ta = -1
    let tb = -1
    meas tran ta when v(phi)=$&vhalf rise=1 td=50n > /dev/null
    meas tran tb when v(phi)=$&vhalf rise=4 td=50n > /dev/null
    if ta < 0 or tb <= ta
      let failures = failures + 1
    else
      let fpoint[index] = 3/(tb - ta)/1e6
    end
    destroy all
    let index = index + 1
  end
  let slope = (fpoint[1] - fpoint[0])/(vpoint[1] - vpoint[0])
  let vset = vpoint[0] + ($target - fpoint[0])/slope
  if vset < 0.5
    let vset = 0.5
  end
  if vset > vsup - 0.5
    let vset = vsup - 0.5
  end
  alter vcontrol dc = $&vset

  * thirty sampling edges after 100 ns, in which the tuning current settles from the operating point
  alter vgate dc = $&vsup
  let stop = 100e-9 + 16e-6/$target
  tran 5p $&stop 0 20p
  let ta = -1
  let tb = -1
  meas tran ta when v(phi)=$&vhalf rise=2 td=100n > /dev/null
  meas tran tb when v(phi)=$&vhalf rise=12 td=100n > /dev/null
  if ta < 0 or tb <= ta
    let failures = failures + 1
  else
    let fout = 10/(tb - ta)/1e6
    if $target = 200
      echo "f200_mhz = $&fout"
      echo "f200_band = $&code"
      echo "f200_vctrl_v = $&vset"
    else
      echo "f300_mhz = $&fout"
      echo "f300_band = $&code"
      echo "f300_vctrl_v = $&vset"
    end
  end
  set wr_singlescale
  set wr_vecnames
  if $target = 200
    wrdata f200.dat v(phi1) v(phi2) v(p1) v(p2) v(phi)
  else
    wrdata f300.dat v(phi1) v(phi2) v(p1) v(p2) v(phi)
  end
  destroy all
  alter vgate dc = 0
end
if failures > 0
  quit 1
end
quit 0
.endc
.end
