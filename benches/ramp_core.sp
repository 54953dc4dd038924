ramp_core testbench
.include cells/ramp_core.spice

vdd vdd 0 {vdd}
vload vdd_load 0 {vdd}
vss vss 0 0

* bench stimulus: ideal tuning current with 100 kohm shunt, topped up by the shunt loss
iset 0 itune dc 120u
rshunt itune 0 100k

* replica of the diode master, gives the shunt loss from an op with en low
ireplica 0 replica dc 120u
xreplica1 replica replica vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xreplica2 replica replica vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* enable, released at 2 ns through a kit inverter
ven en_in 0 pulse({vdd} 0 2n 80p 80p 1 2)
xen_n en en_in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xen_p en en_in vdd_load vdd_load sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

xdut itune en phi p1 p2 vdd vss ramp_core

* Every run starts from all six ramps at 0 V. With en low that state is forced out at once, and the
* dead-state and start-up runs below hold en high over it first.
.ic v(xdut.vco_a)=0 v(xdut.vco_b)=0 v(xdut.pg1_a)=0 v(xdut.pg1_b)=0 v(xdut.pg2_a)=0 v(xdut.pg2_b)=0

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
set num_threads=1
* meas results carry a colon so that the log shows them apart from the figures
set failed = 0
set unit = _mhz

* frequency points, currents in ua
foreach current 60 120 160 200
  let drive = $current*1e-6
  alter ireplica dc = $&drive
  op
  let drive = $current*1e-6 + v(replica)/100e3
  alter iset dc = $&drive
  let cycle = 1/(1e8 + 1e12*$current*1e-6)
  let step = cycle/100
  let stop = 40n + 1e-11/($current*1e-6) + 10*cycle
  tran $&step $&stop 0 $&step
  let start = 40n + 1e-11/($current*1e-6)
  let vh = v(vdd)[0]/2
  let m:rise_first = -1
  let m:rise_last = -1
  meas tran m:rise_first when v(phi)=vh rise=1 td=start
  let rise_first = m:rise_first
  meas tran m:rise_last when v(phi)=vh rise=7 td=start
  let rise_last = m:rise_last
  if rise_first < 0 or rise_last < 0
    set failed = 1
    break
  end
  let period = (rise_last - rise_first)/6
  let f = 1e-6/period
  set period_$current = "$&period"
  set f_$current = "$&f"
  echo "f_i$current$unit = $&f"
end
if $failed = 1
  echo "measurement failed"
  quit 1
end

* latch delay, two-point fit of the half-period against 1/i
let td = ($period_200*200e-6 - $period_60*60e-6)/(2*(200e-6 - 60e-6))
let td_ps = td*1e12
echo "td_ps = $&td_ps"
set delay = "$&td"

* currents for 200 and 300 mhz, half-period a/i + b through the two points around each
let slope = ($period_160 - $period_200)/(1/160e-6 - 1/200e-6)
if $f_160 >= 300
  let slope = ($period_120 - $period_160)/(1/120e-6 - 1/160e-6)
end
let offset = $period_160 - slope/160e-6
let i300 = slope/(1/300e6 - offset)
let i300_ua = i300*1e6
echo "i_f300_ua = $&i300_ua"
let slope = ($period_120 - $period_160)/(1/120e-6 - 1/160e-6)
if $f_120 >= 200
  let slope = ($period_60 - $period_120)/(1/60e-6 - 1/120e-6)
end
let offset = $period_120 - slope/120e-6
let i200 = slope/(1/200e6 - offset)
let i200_ua = i200*1e6
echo "i_f200_ua = $&i200_ua"

* phase figures near 300 mhz
set current = "$&i300_ua"
let drive = $current*1e-6
alter ireplica dc = $&drive
op
let drive = $current*1e-6 + v(replica)/100e3
alter iset dc = $&drive
let vdsat = @m.xreplica1.msky130_fd_pr__nfet_01v8[vdsat]*1e3
set vdsat = "$&vdsat"
let step = 1/300e6/200
let stop = 40n + 1e-11/($current*1e-6) + 8/300e6
tran $&step $&stop 0 $&step
let start = 40n + 1e-11/($current*1e-6)
let vh = v(vdd)[0]/2
let vl = v(vdd)[0]/10
let m:rise_first = -1
let m:rise_last = -1
meas tran m:rise_first when v(phi)=vh rise=1 td=start
let rise_first = m:rise_first
meas tran m:rise_last when v(phi)=vh rise=7 td=start
let rise_last = m:rise_last
if rise_first < 0 or rise_last < 0
  echo "measurement failed"
  quit 1
end
let period = (rise_last - rise_first)/6
let half = period/2
let f = 1e-6/period
echo "f_gap_mhz = $&f"

let m:idd = -1
meas tran m:idd avg i(vdd) from=rise_first to=rise_last
let idd = m:idd
let idd = -idd*1e6

let gap = 1
let spacing = 0
let edge = rise_first
let k = 0
while k < 5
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
  * Each rise is looked for from a quarter period before the other phase falls, so that phases
  * that overlap give a negative gap, not the next period's edge.
  let search = p1_fall - half/2
  meas tran m:p2_rise when v(p2)=vl rise=1 td=search
  let p2_rise = m:p2_rise
  meas tran m:p2_fall when v(p2)=vh fall=1 td=p1_fall
  let p2_fall = m:p2_fall
  meas tran m:p2_low when v(p2)=vl fall=1 td=p1_fall
  let p2_low = m:p2_low
  let search = p2_fall - half/2
  meas tran m:p1_rise when v(p1)=vl rise=1 td=search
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
if $failed = 1
  echo "measurement failed"
  quit 1
end
* sink drains at the moment each ramp trips, a latch delay before the edge it sets, over the judged
* cycles
let sink_low = v(vdd)[0]
set sinks = ( vco_sink_a vco_sink_b pg1_sink_a pg1_sink_b pg2_sink_a pg2_sink_b )
set edges = ( phase_b phase pg1_q_b pg1_q pg2_q_b pg2_q )
let k = 1
while k <= 6
  set n = "$&k"
  let count = 0
  let edge = rise_first
  while edge < rise_last - half
    let m:edge = -1
    meas tran m:edge when v(xdut.$edges[$n])=vh rise=1 td=edge
    let mark = m:edge
    if mark < 0
      set failed = 1
      break
    end
    let trip = mark - $delay
    let m:sink = -1
    meas tran m:sink find v(xdut.$sinks[$n]) at=trip
    if m:sink < 0
      set failed = 1
      break
    end
    if m:sink < sink_low
      let sink_low = m:sink
    end
    let count = count + 1
    let edge = mark + half/4
  end
  if count < 4
    set failed = 1
  end
  let k = k + 1
end
if $failed = 1
  echo "sink drain measurement failed"
  quit 1
end
let sink_low = sink_low*1e3
let gap = gap*1e12
let spacing = spacing*100
echo "gap_ps = $&gap"
echo "edge_spacing_pct = $&spacing"
echo "idd_ua = $&idd"
echo "sink_low_mv = $&sink_low"
echo "sink_vdsat_mv = $vdsat"

* dead state: every ramp at 0 v and en high throughout, at 200 ua
* the highest level that p1 and p2 reach together, and phi rising edges from 10 to 30 ns
let drive = 200e-6
alter ireplica dc = $&drive
op
let drive = 200e-6 + v(replica)/100e3
alter iset dc = $&drive
alter @ven[pulse] = [ 0 0 1 80p 80p 1 2 ]
let step = 1/($f_200*1e6)/100
tran $&step 30n 0 $&step
let supply = v(vdd)[0]
let empty = v(xdut.vco_a)[0] lt 0.1 and v(xdut.vco_b)[0] lt 0.1 and v(xdut.pg1_a)[0] lt 0.1 and v(xdut.pg1_b)[0] lt 0.1
let empty = empty and v(xdut.pg2_a)[0] lt 0.1 and v(xdut.pg2_b)[0] lt 0.1
if not empty or v(xdut.phase)[0] < 0.9*supply or v(xdut.phase_b)[0] < 0.9*supply
  echo "dead-state run did not start with every ramp empty and both phases high"
  quit 1
end
let both = (v(p1) lt v(p2))*v(p1) + (v(p1) ge v(p2))*v(p2)
let overlap = vecmax(both)/supply*100
echo "dead_overlap_pct = $&overlap"
let vh = supply/2
let high = v(phi) gt vh
let points = length(high)
let rising = (high[1,points-1] - high[0,points-2]) gt 0.5
let window = time[1,points-1] gt 10n
let edges = mean(rising*window)*(points - 1)
echo "dead_edges = $&edges"

* start-up from both ramps at 0 v with en high, then en low for 2 ns from 10 ns
* phi rising edges counted over 20 ns from 5 ns after en returns
let drive = 200e-6
alter ireplica dc = $&drive
op
let drive = 200e-6 + v(replica)/100e3
alter iset dc = $&drive
let supply = v(vdd)
alter @ven[pulse] = [ 0 $&supply 10n 80p 80p 2n 1 ]
let step = 1/($f_200*1e6)/100
tran $&step 37n 0 $&step
if v(xdut.vco_a)[0] > 0.1 or v(xdut.vco_b)[0] > 0.1
  echo "start-up run did not start from empty ramps"
  quit 1
end
let vh = v(vdd)[0]/2
let high = v(phi) gt vh
let points = length(high)
let rising = (high[1,points-1] - high[0,points-2]) gt 0.5
let window = time[1,points-1] gt 17n
let edges = mean(rising*window)*(points - 1)
echo "startup_edges = $&edges"

rusage totcputime
.endc
.end
