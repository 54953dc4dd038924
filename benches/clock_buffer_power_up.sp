clock_buffer power-up testbench
.include cells/clock_buffer.spice

.param start_enabled=0

vdd vdd 0 {vdd}
vdrive vdd_drive 0 {vdd}

* phase idle for 300 ns, as with the oscillator stopped, then 300 mhz
vphase phase_source 0 pulse({vdd} 0 300n 80p 80p 1.2533n 3.3333n)
xphase_n in phase_source 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xphase_p in phase_source vdd_drive vdd_drive sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* gate_en low until the middle of the eleventh pulse
venable enable_source 0 pwl(0 {vdd} 334.0n {vdd} 334.1n 0)
xenable_n gate_en enable_source 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenable_p gate_en enable_source vdd_drive vdd_drive sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

xbuffer in gate_en out vdd 0 clock_buffer

* customer sampling load
cload out 0 1.2p

* both latches start in either state, with the idle timer just recharged
.ic v(xbuffer.sample_bar)={vdd*(1-start_enabled)} v(xbuffer.sample)={vdd*start_enabled}
.ic v(xbuffer.enable_latched)={vdd*start_enabled} v(xbuffer.disable_latched)={vdd*(1-start_enabled)}
.ic v(xbuffer.active)={vdd}

.save v(vdd) v(in) v(gate_en) v(out) v(xbuffer.enable_latched)

.control
set num_threads=1
* Results leave each transient plot as strings and are kept in the store plot,
* because a vector made with let belongs to the plot that was current.
set curplot = new
set store = $curplot
set wr_singlescale
set wr_vecnames
let failed = 0

let state = 0
while state < 2
  alterparam start_enabled = $&state
  set start_state = "$&state"
  set data_file = power_up_0.dat
  if state = 1
    set data_file = power_up_1.dat
  end
  reset
  tran 2p 372n 0 10p
  let vh = v(vdd)[0]/2
  let start_level = -1
  let clear_time = -1
  meas tran start_level find v(xbuffer.enable_latched) at=1n > /dev/null
  if $start_state = 1
    meas tran clear_time when v(xbuffer.enable_latched)=$&vh fall=1 > /dev/null
  end
  set start_level = "$&start_level"
  set clear_time = "$&clear_time"
  wrdata $data_file v(in) v(gate_en) v(out)
  destroy
  setplot $store
  let start_level = $start_level
  let clear_time = $clear_time
  if start_level < 0
    let failed = 1
  end
  echo "start_enable_latched_$&state = $&start_level"
  if state = 1
    if clear_time < 0
      echo "the idle clear never closed the gate"
      let failed = 1
    end
    let clear_ns = clear_time*1e9
    echo "idle_clear_ns = $&clear_ns"
  end
  let state = state + 1
end

if failed = 1
  echo "clock_buffer power-up bench: a measurement failed"
  quit 1
end
quit 0
.endc

.end
