divider bench
.include cells/divider.spice

.param tclk=3.333n
.param sel5_on=0 sel6_on=0
.param start_a=0 start_b=0 start_c=0

vdd vdd 0 {vdd}
vss vss 0 0

* Bench drivers run from their own supply, so i(vdd) is the divider alone.
vdrive drive 0 {vdd}

* clock through a phi-like buffer
vclk clk_source 0 pulse(0 {vdd} 0.2n 80p 80p {tclk/2-80p} {tclk})
xclk_first clk_source clk_mid drive 0 drive_inv wn=0.5 wp=1
xclk_final clk_mid clk drive 0 drive_inv wn=2 wp=4
cclk_logic clk 0 20f $ logic and port wiring on phi

* ratio select, static
vsel5 sel5_source 0 {vdd*(1-sel5_on)}
vsel6 sel6_source 0 {vdd*(1-sel6_on)}
xsel5_drive sel5_source sel5 drive 0 drive_inv wn=0.5 wp=1
xsel6_drive sel6_source sel6 drive 0 drive_inv wn=0.5 wp=1

xdivider clk sel5 sel6 fb vdd vss divider

* pfd input and logic
cfb fb 0 15f

* counter start state, on the storage nodes of the three flops
.ic v(xdivider.a)={start_a*vdd} v(xdivider.b)={start_b*vdd} v(xdivider.c_bar)={start_c*vdd}

.subckt drive_inv in out vdd vss wn=0.5 wp=1
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends drive_inv

.save v(vdd) v(clk) v(fb) i(vdd)
.options noinit
.control
set num_threads=1
* Results leave each transient plot as strings and are kept in the store plot,
* because a vector made with let belongs to the plot that was current.
set curplot = new
set store = $curplot
let failed = 0
let sentinel = -1e30

op
let supply_op = v(vdd)
set supply = "$&supply_op"
destroy
setplot $store
let supply = $supply
let vh = supply/2
set level = "$&vh"

* clock periods, the second at the band search rate for the dynamic nodes
let tclk_nom = 1/300e6
let tclk_lo = 1/100e6

let ratio_nom = vector(3)
let ratio_lo = vector(3)
let delay = vector(3)
let idd = sentinel
let bad_starts = 0

let index = 0
while index < 3
  let ratio = index + 4
  let on5 = 0
  let on6 = 0
  if ratio = 5
    let on5 = 1
  end
  if ratio = 6
    let on6 = 1
  end
  alterparam sel5_on = $&on5
  alterparam sel6_on = $&on6

  * every start state, 8 fb periods to settle, then 3 periods checked
  let state = 0
  while state < 8
    let bit_a = state - 2*floor(state/2)
    let bit_b = floor(state/2) - 2*floor(state/4)
    let bit_c = floor(state/4)
    alterparam start_a = $&bit_a
    alterparam start_b = $&bit_b
    alterparam start_c = $&bit_c
    alterparam tclk = $&tclk_nom
    let tstop = (12*ratio + 2)*tclk_nom
    let tmax = tclk_nom/50
    let tsettle = 8*ratio*tclk_nom
    set stop_time = "$&tstop"
    set max_step = "$&tmax"
    set settle_time = "$&tsettle"
    reset
    tran 10p $stop_time 0 $max_step
    let edge1 = -1e30
    let edge2 = -1e30
    let edge3 = -1e30
    let edge4 = -1e30
    meas tran edge1 when v(fb)=$level rise=1 td=$settle_time > /dev/null
    meas tran edge2 when v(fb)=$level rise=2 td=$settle_time > /dev/null
    meas tran edge3 when v(fb)=$level rise=3 td=$settle_time > /dev/null
    meas tran edge4 when v(fb)=$level rise=4 td=$settle_time > /dev/null
    set edge1 = "$&edge1"
    set edge2 = "$&edge2"
    set edge3 = "$&edge3"
    set edge4 = "$&edge4"
    destroy
    setplot $store
    let edge1 = $edge1
    let edge2 = $edge2
    let edge3 = $edge3
    let edge4 = $edge4
    let good = 0
    if edge1 > sentinel
      if edge4 > sentinel
        let error = abs(edge2 - edge1 - ratio*tclk_nom) + abs(edge3 - edge2 - ratio*tclk_nom) + abs(edge4 - edge3 - ratio*tclk_nom)
        if error < 0.1*tclk_nom
          let good = 1
        end
      end
    end
    if good = 0
      let bad_starts = bad_starts + 1
      echo "bad start: ratio $&ratio state $&state"
    end
    let state = state + 1
  end

  * ratio, delay and current from the reset state
  alterparam start_a = 0
  alterparam start_b = 0
  alterparam start_c = 0
  alterparam tclk = $&tclk_nom
  let tstop = (7*ratio + 2)*tclk_nom
  let tmax = tclk_nom/200
  let tsettle = 2*ratio*tclk_nom
  set stop_time = "$&tstop"
  set max_step = "$&tmax"
  set settle_time = "$&tsettle"
  set period = "$&tclk_nom"
  reset
  tran 5p $stop_time 0 $max_step
  let edge1 = -1e30
  let edge4 = -1e30
  let clk_edge = -1e30
  let supply_mean = -1e30
  meas tran edge1 when v(fb)=$level rise=1 td=$settle_time > /dev/null
  meas tran edge4 when v(fb)=$level rise=4 td=$settle_time > /dev/null
  let tfrom = edge1 - $period
  meas tran clk_edge when v(clk)=$level rise=1 td=$&tfrom > /dev/null
  if edge4 > edge1
    meas tran supply_mean avg i(vdd) from=$&edge1 to=$&edge4 > /dev/null
  end
  set edge1 = "$&edge1"
  set edge4 = "$&edge4"
  set clk_edge = "$&clk_edge"
  set supply_mean = "$&supply_mean"
  destroy
  setplot $store
  let edge1 = $edge1
  let edge4 = $edge4
  let clk_edge = $clk_edge
  let supply_mean = $supply_mean
  if edge1 > sentinel
    if edge4 > sentinel
      let ratio_nom[index] = (edge4 - edge1)/(3*tclk_nom)
    else
      let failed = 1
    end
    if clk_edge > sentinel
      let delay[index] = edge1 - clk_edge
    else
      let failed = 1
    end
  else
    let failed = 1
  end
  if ratio = 4
    if supply_mean > sentinel
      let idd = -supply_mean
    else
      let failed = 1
    end
  end

  * band search rate
  let tperiod = tclk_lo
  alterparam tclk = $&tperiod
  let tstop = (6*ratio + 8)*tperiod
  let tmax = tperiod/50
  let tsettle = 2*ratio*tperiod
  set stop_time = "$&tstop"
  set max_step = "$&tmax"
  set settle_time = "$&tsettle"
  reset
  tran 10p $stop_time 0 $max_step
  let edge1 = -1e30
  let edge4 = -1e30
  meas tran edge1 when v(fb)=$level rise=1 td=$settle_time > /dev/null
  meas tran edge4 when v(fb)=$level rise=4 td=$settle_time > /dev/null
  set edge1 = "$&edge1"
  set edge4 = "$&edge4"
  destroy
  setplot $store
  let edge1 = $edge1
  let edge4 = $edge4
  if edge1 > sentinel
    if edge4 > sentinel
      let ratio_lo[index] = (edge4 - edge1)/(3*tperiod)
    else
      let failed = 1
    end
  else
    let failed = 1
  end

  let index = index + 1
end

if failed = 1
  echo "divider bench: a measurement failed"
  quit 1
end

* figures
let value = ratio_nom[0]
echo "ratio_n4 = $&value"
let value = ratio_nom[1]
echo "ratio_n5 = $&value"
let value = ratio_nom[2]
echo "ratio_n6 = $&value"
let value = ratio_lo[0]
echo "ratio_lo_n4 = $&value"
let value = ratio_lo[1]
echo "ratio_lo_n5 = $&value"
let value = ratio_lo[2]
echo "ratio_lo_n6 = $&value"
let value = delay[0]*1e12
echo "fb_delay_ps = $&value"
let value = (vecmax(delay) - vecmin(delay))*1e12
echo "fb_delay_spread_ps = $&value"
echo "bad_starts = $&bad_starts"
let value = idd*1e6
echo "idd_ua = $&value"
quit 0
.endc
.end
