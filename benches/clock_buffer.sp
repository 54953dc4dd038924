clock_buffer testbench
.include cells/clock_buffer.spice

vdd vdd 0 {vdd}
* The drivers have their own supply, so i(vdd) is the buffer alone.
vdrive vdd_drive 0 {vdd}

* phase source, 300 mhz, 40% high after the driver
vphase phase_source 0 pulse({vdd} 0 0.5n 80p 80p 1.2533n 3.3333n)
xphase_n in phase_source 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xphase_p in phase_source vdd_drive vdd_drive sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate enable, seeded toggles from alymeas toggles (make clock_buffer_toggles)
venable enable_source 0 pwl(
+ 0 0 25.2327n 0 25.3327n {vdd} 31.1670n {vdd} 31.2670n 0 41.8488n 0
+ 41.9488n {vdd} 48.4990n {vdd} 48.5990n 0 53.8627n 0 53.9627n {vdd} 63.8288n {vdd}
+ 63.9288n 0 73.8469n 0 73.9469n {vdd} 82.7452n {vdd} 82.8452n 0 90.5323n 0
+ 90.6323n {vdd} 98.5197n {vdd} 98.6197n 0 108.4730n 0 108.5730n {vdd} 117.9696n {vdd}
+ 118.0696n 0 124.9933n 0 125.0933n {vdd} 131.0767n {vdd} 131.1767n 0 138.5685n 0
+ 138.6685n {vdd} 146.5325n {vdd} 146.6325n 0 156.3726n 0 156.4726n {vdd} 163.8366n {vdd}
+ 163.9366n 0 171.8552n 0 171.9552n {vdd} 178.5534n {vdd} 178.6534n 0 184.5305n 0
+ 184.6305n {vdd} 193.9078n {vdd} 194.0078n 0 205.8738n 0 205.9738n {vdd} 211.4694n {vdd}
+ 211.5694n 0 221.2713n 0 221.3713n {vdd} 228.8836n {vdd} 228.9836n 0 236.6975n 0
+ 236.7975n {vdd} 244.1667n {vdd} 244.2667n 0 256.6345n 0 256.7345n {vdd} 262.7146n {vdd}
+ 262.8146n 0 267.2178n 0 267.3178n {vdd} 277.2423n {vdd} 277.3423n 0)
xenable_n gate_en enable_source 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenable_p gate_en enable_source vdd_drive vdd_drive sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

xbuffer in gate_en out vdd 0 clock_buffer

* customer sampling load
cload out 0 1.2p

.save v(vdd) v(in) v(gate_en) v(out) i(vdd)

.control
set num_threads=1
tran 2p 290n 0 10p

* waveforms for the gate rule check
set wr_singlescale
set wr_vecnames
wrdata gate_toggles.dat v(in) v(gate_en) v(out)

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
* The idle clear holds the gate closed for cycle 0, so it is skipped here and judged by the rule check.
let runts = 0
let passed = 0
let blocked = 0
let worst = 0
let k = 1
while k < 86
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
  let peak = -1e30
  meas tran peak max v(out) from=$&ws to=$&we > /dev/null
  if peak < -1e29
    echo "output peak of cycle $&k not measured"
    quit 1
  end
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
      let early = -1e30
      let late = -1e30
      let tail = out_fall + 0.3e-9
      meas tran early max v(out) from=$&ws to=$&in_rise > /dev/null
      meas tran late max v(out) from=$&tail to=$&we > /dev/null
      if (early < -1e29) | (late < -1e29)
        echo "output of cycle $&k not measured outside its pulse"
        quit 1
      end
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
