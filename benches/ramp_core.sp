ramp_core testbench
.include cells/ramp_core.spice

vdd vdd 0 {vdd}
vload vdd_load 0 {vdd}
vss vss 0 0

* bench stimulus: ideal tuning current with 100 kohm shunt, the shunt loss at 0.9 V is added back
iset 0 itune dc 120.9u
rshunt itune 0 100k

* enable, released at 2 ns through a kit inverter
ven en_in 0 pulse({vdd} 0 2n 80p 80p 1 2)
xen_n en en_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_p en en_in vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

xdut itune en phi p1 p2 vdd vss ramp_core

* phi load, divider clock input and wiring
xphi_n phi_load phi vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xphi_p phi_load phi vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xphi_wire phi vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1

* p1 and p2 loads, clock_buffer input and wiring
xp1_n p1_load p1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1_p p1_load p1 vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp1_wire p1 vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1
xp2_n p2_load p2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2_p p2_load p2 vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2_wire p2 vss sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1

.control
* meas results carry a colon so that the log shows them apart from the figures
set failed = 0

* 60 uA
alter iset dc = 60.9u
tran 50p 240n 0 50p
let vh = v(vdd)[0]/2
let start = 170n
let m:rise_first = -1
let m:rise_last = -1
meas tran m:rise_first when v(phi)=vh rise=1 td=start
let rise_first = m:rise_first
meas tran m:rise_last when v(phi)=vh rise=7 td=start
let rise_last = m:rise_last
if rise_first < 0 or rise_last < 0
  set failed = 1
else
  let period = (rise_last - rise_first)/6
  let f = 1e-6/period
  set half_60 = "$&period"
  echo "f_i60_mhz = $&f"
end

* 200 uA
alter iset dc = 200.9u
tran 40p 160n 0 40p
let vh = v(vdd)[0]/2
let start = 100n
let m:rise_first = -1
let m:rise_last = -1
meas tran m:rise_first when v(phi)=vh rise=1 td=start
let rise_first = m:rise_first
meas tran m:rise_last when v(phi)=vh rise=11 td=start
let rise_last = m:rise_last
if rise_first < 0 or rise_last < 0
  set failed = 1
else
  let period = (rise_last - rise_first)/10
  let f = 1e-6/period
  set half_200 = "$&period"
  echo "f_i200_mhz = $&f"
end

* 120 uA, with the phase figures
alter iset dc = 120.9u
tran 20p 200n 0 20p
let vh = v(vdd)[0]/2
let vl = v(vdd)[0]/10
let start = 120n
let m:rise_first = -1
let m:rise_last = -1
meas tran m:rise_first when v(phi)=vh rise=1 td=start
let rise_first = m:rise_first
meas tran m:rise_last when v(phi)=vh rise=11 td=start
let rise_last = m:rise_last
if rise_first < 0 or rise_last < 0
  set failed = 1
else
  let period = (rise_last - rise_first)/10
  let half = period/2
  let f = 1e-6/period
  echo "f_i120_mhz = $&f"

  let m:idd = -1
  meas tran m:idd avg i(vdd) from=rise_first to=rise_last
  let idd = m:idd
  let idd = -idd*1e6

  let gap = 1
  let spacing = 0
  let edge = rise_first
  let k = 0
  while k < 10
    let m:p1_fall = -1
    let m:p2_rise = -1
    let m:p2_fall = -1
    let m:p1_low = -1
    let m:p2_low = -1
    let m:p1_rise = -1
    let m:p1_next = -1
    meas tran m:p1_fall when v(p1)=vh fall=1 td=edge
    let p1_fall = m:p1_fall
    meas tran m:p1_low when v(p1)=vl fall=1 td=edge
    let p1_low = m:p1_low
    meas tran m:p2_rise when v(p2)=vl rise=1 td=p1_low
    let p2_rise = m:p2_rise
    meas tran m:p2_fall when v(p2)=vh fall=1 td=p1_fall
    let p2_fall = m:p2_fall
    meas tran m:p2_low when v(p2)=vl fall=1 td=p1_fall
    let p2_low = m:p2_low
    meas tran m:p1_rise when v(p1)=vl rise=1 td=p2_low
    let p1_rise = m:p1_rise
    meas tran m:p1_next when v(p1)=vh fall=1 td=p2_fall
    let p1_next = m:p1_next
    if p1_fall < 0 or p1_low < 0 or p2_rise < 0 or p2_fall < 0 or p2_low < 0 or p1_rise < 0 or p1_next < 0
      set failed = 1
      break
    end
    if p2_rise - p1_low < gap
      let gap = p2_rise - p1_low
    end
    if p1_rise - p2_low < gap
      let gap = p1_rise - p2_low
    end
    if abs(p2_fall - p1_fall - half)/half > spacing
      let spacing = abs(p2_fall - p1_fall - half)/half
    end
    if abs(p1_next - p2_fall - half)/half > spacing
      let spacing = abs(p1_next - p2_fall - half)/half
    end
    let edge = p1_next - 50p
    let k = k + 1
  end
  if $failed = 0
    let gap = gap*1e12
    let spacing = spacing*100
    echo "gap_ps = $&gap"
    echo "edge_spacing_pct = $&spacing"
    echo "idd_ua = $&idd"
  end
end

* latch delay, two-point fit of the half-period against 1/i
if $failed = 0
  let td = ($half_200*200e-6 - $half_60*60e-6)/(2*(200e-6 - 60e-6))*1e12
  echo "td_ps = $&td"
end

rusage totcputime
if $failed = 1
  echo "measurement failed"
  quit 1
end
.endc
.end
