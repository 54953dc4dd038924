alyramp start-up of bias, v-to-i and loop filter under calibration
.include cells/bias.spice
.include cells/vtoi.spice
.include cells/loop_filter.spice
.include cells/charge_pump.spice

.subckt startup_slice en cal vctrl vmid itune vdd vss
xbias vdd vss en nbias pbias vmid bias
xvtoi vctrl vmid vss vss vss vss en itune iref_cp vlow vhigh nbias vdd vss vtoi
xpump vss vdd vss vdd iref_cp vss vss cal vcp nbias vdd vss charge_pump
xfilter vcp vctrl cal vdd vss loop_filter
* ramp core master stand-in, two unit sinks of the core in parallel
xcore_master itune itune vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xlogic_vlow vlow vdd vss startup_gate
xlogic_vhigh vhigh vdd vss startup_gate
.ends

.subckt startup_gate in vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

vsupply vdd 0 {vdd}

* en rises at 20 ns with cal already high, as the sequencer does it
ven en_source 0 pwl(0 0 20n 0 20.1n {vdd})
ren en_source en 1k
vcal cal_source 0 {vdd}
rcal cal_source cal 1k

* start a: filter empty; start b: filter 0.25 v below vdd/2, as after a restart
xempty en cal vctrl_empty vmid_empty itune_empty vdd 0 startup_slice
xoffset en cal vctrl_offset vmid_offset itune_offset vdd 0 startup_slice
.ic v(vctrl_empty)=0 v(xempty.vcp)=0 v(xempty.xfilter.plate)=0
.ic v(vctrl_offset)={vdd/2-0.25} v(xoffset.vcp)={vdd/2-0.25} v(xoffset.xfilter.plate)={vdd/2-0.25}

.options method=gear
.control
set num_threads=1
tran 1n 2.02u 0 1n
let decision = 0.82e-6
let final = 2.0e-6
let worst_vmid = 0
let worst_vctrl = 0
foreach start empty offset
  meas tran vmid_before find v(vmid_$start) at=19n > /dev/null
  meas tran vctrl_before find v(vctrl_$start) at=19n > /dev/null
  echo "{$start}_vmid_before_enable_v = $&vmid_before"
  echo "{$start}_vctrl_before_enable_v = $&vctrl_before"
  meas tran vmid_at find v(vmid_$start) at=$&decision > /dev/null
  meas tran vmid_end find v(vmid_$start) at=$&final > /dev/null
  meas tran vctrl_at find v(vctrl_$start) at=$&decision > /dev/null
  meas tran vctrl_end find v(vctrl_$start) at=$&final > /dev/null
  let vmid_error = 100*abs(vmid_at - vmid_end)/vmid_end
  let vctrl_error = 100*abs(vctrl_at - vctrl_end)/vctrl_end
  echo "{$start}_vmid_error_pct = $&vmid_error"
  echo "{$start}_vctrl_error_pct = $&vctrl_error"
  if vmid_error > worst_vmid
    let worst_vmid = vmid_error
  end
  if vctrl_error > worst_vctrl
    let worst_vctrl = vctrl_error
  end
end
echo "vmid_error_pct = $&worst_vmid"
echo "vctrl_error_pct = $&worst_vctrl"
quit 0
.endc
.end
