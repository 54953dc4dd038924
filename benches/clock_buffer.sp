clock_buffer testbench
.include cells/clock_buffer.spice

vdd vdd 0 {vdd}
* The drivers have their own supply, so i(vdd) is the buffer alone.
vdrive vdd_drive 0 {vdd}

* phase source, 300 mhz, 40% high after the driver
vphase phase_source 0 pulse({vdd} 0 0.5n 80p 80p 1.2533n 3.3333n)
xphase_n in phase_source 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xphase_p in phase_source vdd_drive vdd_drive sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate enable, seeded toggles
* The source is inverted by the driver, so gate_en starts high. Edge times come from a fixed
* list (seed 20261): four toggles each on the rising and the falling edges of in (within 60 ps),
* five inside the high pulse and five in the low time, over cycles 6 to 45.
venable enable_source 0 pwl(
+ 0 0 20.4311n 0 20.5311n {vdd} 28.4975n {vdd} 28.5975n 0 31.0063n 0 31.1063n {vdd} 36.7142n {vdd} 
+ 36.8142n 0 43.7892n 0 43.8892n {vdd} 55.1690n {vdd} 55.2690n 0 67.7341n 0 67.8341n {vdd} 75.6854n 
+ {vdd} 75.7854n 0 77.1560n 0 77.2560n {vdd} 85.6680n {vdd} 85.7680n 0 91.0212n 0 91.1212n {vdd} 
+ 95.1484n {vdd} 95.2484n 0 116.1888n 0 116.2888n {vdd} 123.8163n {vdd} 123.9163n 0 135.3968n 0 
+ 135.4968n {vdd} 141.2751n {vdd} 141.3751n 0 145.2108n 0 145.3108n {vdd} 147.1429n {vdd} 147.2429n 0)
xenable_n gate_en enable_source 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenable_p gate_en enable_source vdd_drive vdd_drive sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

xbuffer in gate_en out vdd 0 clock_buffer

* customer sampling load
cload out 0 1.2p

.control
tran 2p 154n 0 10p

let period = 1/300e6
let vh = v(vdd)[0]/2
let v10 = 0.2*vh
let v90 = 1.8*vh
let first = 0.34e-9

* edges and delay, cycle 4
let ws = first + 4*period
let in_rise = -1
let in_fall = -1
let out_rise = -1
let out_fall = -1
let r10 = -1
let r90 = -1
let f90 = -1
let f10 = -1
meas tran in_rise when v(in)=$&vh rise=1 td=$&ws > /dev/null
meas tran in_fall when v(in)=$&vh fall=1 td=$&ws > /dev/null
meas tran out_rise when v(out)=$&vh rise=1 td=$&ws > /dev/null
meas tran out_fall when v(out)=$&vh fall=1 td=$&ws > /dev/null
meas tran r10 when v(out)=$&v10 rise=1 td=$&ws > /dev/null
meas tran r90 when v(out)=$&v90 rise=1 td=$&ws > /dev/null
meas tran f90 when v(out)=$&v90 fall=1 td=$&ws > /dev/null
meas tran f10 when v(out)=$&v10 fall=1 td=$&ws > /dev/null
if (in_rise < 0) | (in_fall < 0) | (out_rise < 0) | (out_fall < 0) | (r10 < 0) | (r90 < 0) | (f90 < 0) | (f10 < 0)
  echo "edge measurement failed"
  quit 1
end
let rise_ps = (r90 - r10)*1e12
let fall_ps = (f10 - f90)*1e12
let fall_50_10_ps = (f10 - out_fall)*1e12
let delay_ps = (out_fall - in_fall)*1e12
let width_error_ps = ((out_fall - out_rise) - (in_fall - in_rise))*1e12
echo "rise_ps = $&rise_ps"
echo "fall_ps = $&fall_ps"
echo "fall_50_10_ps = $&fall_50_10_ps"
echo "delay_ps = $&delay_ps"
echo "width_error_ps = $&width_error_ps"

* supply current, cycles 2 to 5 enabled
let idd = 1
let from = first + 2*period
let to = first + 6*period
meas tran idd avg i(vdd) from=$&from to=$&to > /dev/null
if idd > 0
  echo "supply current measurement failed"
  quit 1
end
let idd_ua = -idd*1e6
echo "idd_ua = $&idd_ua"

* pulse check, every cycle after the first
* The gate state is set by the op point until the first falling edge of in, so cycle 0 is skipped.
let runts = 0
let passed = 0
let blocked = 0
let worst = 0
let k = 1
while k < 46
  let ws = first + k*period
  let we = ws + period
  let in_rise = -1
  let in_fall = -1
  meas tran in_rise when v(in)=$&vh rise=1 td=$&ws > /dev/null
  meas tran in_fall when v(in)=$&vh fall=1 td=$&ws > /dev/null
  if (in_rise < 0) | (in_fall < in_rise) | (in_fall > we)
    echo "input pulse $&k not found"
    quit 1
  end
  let peak = 0
  meas tran peak max v(out) from=$&ws to=$&we > /dev/null
  if peak < v10
    let blocked = blocked + 1
  else
    let bad = 0
    if peak < v90
      let bad = 1
    end
    let out_rise = -1
    let out_fall = -1
    meas tran out_rise when v(out)=$&vh rise=1 td=$&ws > /dev/null
    meas tran out_fall when v(out)=$&vh fall=1 td=$&ws > /dev/null
    if (out_rise < in_rise) | (out_fall < out_rise) | (out_fall > we - 0.3e-9)
      let bad = 1
    else
      let width_in = in_fall - in_rise
      let width_out = out_fall - out_rise
      let deviation = abs(width_out - width_in)
      if deviation > 0.1*width_in
        let bad = 1
      end
      let early = 0
      let late = 0
      let tail = out_fall + 0.3e-9
      meas tran early max v(out) from=$&ws to=$&in_rise > /dev/null
      meas tran late max v(out) from=$&tail to=$&we > /dev/null
      if (early > v10) | (late > v10)
        let bad = 1
      end
    end
    if bad > 0
      let runts = runts + 1
      echo "runt in cycle $&k"
    else
      let passed = passed + 1
      if deviation > worst
        let worst = deviation
      end
    end
  end
  let k = k + 1
end
echo "runts = $&runts"
echo "pulses_passed = $&passed"
echo "pulses_blocked = $&blocked"
let worst_width_error_ps = worst*1e12
echo "worst_width_error_ps = $&worst_width_error_ps"
.endc

.end
