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
* pump input stands in for the charge pump's diode master; its current sense sets the operating points
vpump_sense iref_cp pump_master 0
xpump_master pump_master pump_master 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sampling-switch loads, wiring and the logic's clock input
cload1 phi1 0 1.2p
cload2 phi2 0 1.2p
cw_phi phi 0 20f
cw_fb fb 0 15f

.csparam vhalf={vdd/2}
.csparam vsup={vdd}
.options method=trap

.control
set num_threads=1
save v(phi) v(phi1) v(phi2) i(vpump_sense)

* results live in the constant plot, which destroy keeps
let failures = 0
let code = 0
let trial = 0
let target = 0
let iwant = 0
let vset = 0
let run_end = 0
let ta = -1
let tb = -1
let ilast = 0
let flast = 0
let half0 = 0
let half1 = 0
let kfit = 0
let tfit = 0
let v3 = 0
let v2 = 0
let v1 = 0
let v0 = 0
let read_from = 0
let r1 = -1
let r3 = -1
let r5 = -1
let r7 = -1
let fa = 0
let fb = 0
let fc = 0
let bend = 0
let estimate = 0
let going_on = 1

* The half-period is T/2 = k/i + td, with i the pump share of the tuning current at the operating
* point, where the core is still off. k and td start from the refit of the extracted core at typical
* without mismatch and are refitted after each pair of runs, so that a run lands within 1% of 200 MHz
* and from 300 to 306 MHz. The last pair is kept in any case.
let kramp = 6.56e-14
let tdelay = 0.228n
let vlimit = vsup - 0.5

* Band currents and control voltages come from single operating points, because a sweep point
* costs about 3 s at the fast corner (gmin stepping at each) and a single one 2 s. The bands are
* searched from the MSB as the calibration does, and each band's current at vdd/2 is kept once made.
let iband = 0*vector(16)
let known = 0*vector(16)
let bit = 0
let vfirst = 0
let ifirst = 0
let vsecond = 0
let isecond = 0
* pump share of the fine gain, refined at each secant step
let fine_gain = 15e-6

* Every run is read 75 ns in, while the tuning current still settles from the core's start. Three
* successive two-period readings give the settled rate by Aitken's extrapolation, within 0.1% of
* the full run's rate at every corner. A run whose settled rate misses its window stops there
* and only serves the refit, except in the last pass.
let check = 75n

let targets = vector(2)
let targets[0] = 200
let targets[1] = 303
let fout = 0*vector(2)
let iset = 0*vector(2)
let bands = 0*vector(2)
let vsets = 0*vector(2)
let done = 0*vector(2)
let pass = 0
while pass <= 2
  let index = 0
  while index < 2
    if done[index] = 0
      let target = targets[index]
      let iwant = kramp/(0.5/(target*1e6) - tdelay)

      * highest band at or below the target at vdd/2, as the calibration picks it
      let code = 0
      let bit = 8
      while bit >= 1
        let trial = code + bit
        if known[trial] = 0
          let v3 = floor(trial/8)*vsup
          let v2 = (floor(trial/4) - 2*floor(trial/8))*vsup
          let v1 = (floor(trial/2) - 2*floor(trial/4))*vsup
          let v0 = (trial - 2*floor(trial/2))*vsup
          alter vband3 dc = $&v3
          alter vband2 dc = $&v2
          alter vband1 dc = $&v1
          alter vband0 dc = $&v0
          alter vcontrol dc = $&vhalf
          op
          let iband[trial] = abs(i(vpump_sense))
          let known[trial] = 1
          destroy all
        end
        if iband[trial] <= iwant
          let code = trial
        end
        let bit = bit/2
      end
      let v3 = floor(code/8)*vsup
      let v2 = (floor(code/4) - 2*floor(code/8))*vsup
      let v1 = (floor(code/2) - 2*floor(code/4))*vsup
      let v0 = (code - 2*floor(code/2))*vsup
      alter vband3 dc = $&v3
      alter vband2 dc = $&v2
      alter vband1 dc = $&v1
      alter vband0 dc = $&v0

      * control voltage for the wanted current on that band, one secant step from vdd/2
      let vfirst = vhalf
      if code > 0
        let ifirst = iband[code]
      else
        alter vcontrol dc = $&vhalf
        op
        let ifirst = abs(i(vpump_sense))
        destroy all
      end
      let vsecond = vfirst + (iwant - ifirst)/fine_gain
      if vsecond < 0.5
        let vsecond = 0.5
      end
      if vsecond > vlimit
        let vsecond = vlimit
      end
      let vset = vsecond
      if abs(vsecond - vfirst) > 1e-3
        alter vcontrol dc = $&vsecond
        op
        let isecond = abs(i(vpump_sense))
        destroy all
        if (isecond - ifirst)*(vsecond - vfirst) > 0
          let fine_gain = (isecond - ifirst)/(vsecond - vfirst)
        end
        let vset = vsecond + (iwant - isecond)/fine_gain
        if vset < 0.5
          let vset = 0.5
        end
        if vset > vlimit
          let vset = vlimit
        end
      end
      alter vcontrol dc = $&vset

      * thirty sampling edges after 100 ns, in which the tuning current settles from the operating point
      alter vgate dc = $&vsup
      let run_end = 100e-9 + 16e-6/target
      stop when time > $&check
      tran 5p $&run_end 0 20p
      let pump_current = abs(i(vpump_sense))
      let ilast = pump_current[0]

      * settled rate from six periods before the check, which still fit at 80% of the target
      let read_from = check - 9.4e-6/target
      let r1 = -1
      let r3 = -1
      let r5 = -1
      let r7 = -1
      meas tran r1 when v(phi)=$&vhalf rise=1 td=$&read_from > /dev/null
      meas tran r3 when v(phi)=$&vhalf rise=3 td=$&read_from > /dev/null
      meas tran r5 when v(phi)=$&vhalf rise=5 td=$&read_from > /dev/null
      meas tran r7 when v(phi)=$&vhalf rise=7 td=$&read_from > /dev/null
      let estimate = 0
      if r1 > 0 and r3 > r1
        let estimate = 2/(r3 - r1)/1e6
      end
      if r1 > 0 and r3 > r1 and r5 > r3
        let estimate = 2/(r5 - r3)/1e6
      end
      if r1 > 0 and r3 > r1 and r5 > r3 and r7 > r5
        let fa = 2/(r3 - r1)/1e6
        let fb = 2/(r5 - r3)/1e6
        let fc = 2/(r7 - r5)/1e6
        let estimate = fc
        let bend = (fc - fb) - (fb - fa)
        if abs(fc - fb) < 0.8*abs(fb - fa) and (fc - fb)*(fb - fa) > 0
          let estimate = fc - (fc - fb)*(fc - fb)/bend
        end
      end

      * Where fewer than six periods fit, the latest two give a rough rate for the refit. A run
      * with no reading at all goes on, so that the full run shows the fault.
      let going_on = 1
      if pass < 2 and estimate > 0
        if index = 0 and abs(estimate - 200) > 1.8
          let going_on = 0
        end
        if index = 1 and (estimate < 300.3 or estimate > 305.7)
          let going_on = 0
        end
      end
      delete all
      if going_on = 0
        let fout[index] = estimate
        let iset[index] = ilast
        echo "check $&pass: band $&code at $&vset V, $&ilast A, about $&estimate MHz, stopped"
        destroy all
      else
        resume
        let ta = -1
        let tb = -1
        meas tran ta when v(phi)=$&vhalf rise=2 td=100n > /dev/null
        meas tran tb when v(phi)=$&vhalf rise=12 td=100n > /dev/null
        if ta < 0 or tb <= ta
          echo "no ten periods after 100 ns at band $&code and $&vset V"
          let failures = failures + 1
        else
          let fout[index] = 10/(tb - ta)/1e6
          let iset[index] = ilast
          let bands[index] = code
          let vsets[index] = vset
          let flast = fout[index]
          echo "pass $&pass: band $&code at $&vset V, $&ilast A, $&flast MHz (about $&estimate MHz at the check)"
          if index = 0 and abs(fout[0] - 200) <= 2
            let done[0] = 1
          end
          if index = 1 and fout[1] >= 300 and fout[1] <= 306
            let done[1] = 1
          end
        end
        set wr_singlescale
        set wr_vecnames
        if index = 0
          wrdata f200.dat v(phi1) v(phi2)
        else
          wrdata f300.dat v(phi1) v(phi2)
        end
        destroy all
      end
      alter vgate dc = 0
    end
    let index = index + 1
  end
  if failures > 0 or (done[0] = 1 and done[1] = 1)
    break
  end

  * refit k and td from the two latest runs, or k alone where the two currents lie too close
  let half0 = 0.5/(fout[0]*1e6)
  let half1 = 0.5/(fout[1]*1e6)
  let kfit = 0
  let tfit = 0
  if abs(iset[1] - iset[0]) > 0.05*iset[0]
    let kfit = (half0 - half1)/(1/iset[0] - 1/iset[1])
    let tfit = half0 - kfit/iset[0]
  end
  if kfit > 0 and tfit >= 0 and tfit < 1e-9
    let kramp = kfit
    let tdelay = tfit
  else
    if done[1] = 0
      let kramp = iset[1]*(half1 - tdelay)
    else
      let kramp = iset[0]*(half0 - tdelay)
    end
  end
  echo "refit: k = $&kramp, td = $&tdelay"
  let pass = pass + 1
end

if failures > 0
  quit 1
end
let f200 = fout[0]
let f300 = fout[1]
let band200 = bands[0]
let band300 = bands[1]
let vctrl200 = vsets[0]
let vctrl300 = vsets[1]
echo "f200_mhz = $&f200"
echo "f200_band = $&band200"
echo "f200_vctrl_v = $&vctrl200"
echo "f300_mhz = $&f300"
echo "f300_band = $&band300"
echo "f300_vctrl_v = $&vctrl300"
quit 0
.endc
.end
