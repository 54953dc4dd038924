fit of the loop filter, its precharge and the V-to-I start-up
.include cells/bias.spice
.include cells/vtoi.spice
.include cells/ramp_core.spice
.include cells/charge_pump.spice
.include cells/loop_filter.spice

vsupply vdd 0 {vdd}

* filter with its own references, pump off at vcp and the V-to-I at vctrl
* The unit ac current stands in for the pump. Its 100 meg to vdd/2 only sets the operating point of
* the floating filter.
rfilter_band3 vdd filter_band3 1k
rfilter_rest 0 filter_band_rest 1k
rfilter_enable vdd filter_en 1k
rfilter_off 0 filter_off 1k
rfilter_on vdd filter_on 1k
vfilter_cal filter_cal_source 0 0
rfilter_cal filter_cal_source filter_cal 1k
xfilter_bias vdd 0 filter_en filter_nbias filter_pbias filter_vmid bias
xfilter_vtoi filter_vctrl filter_vmid filter_band3 filter_band_rest filter_band_rest filter_band_rest filter_en
+ filter_itune filter_iref filter_vlow filter_vhigh filter_nbias vdd 0 vtoi
xfilter_core filter_itune filter_off filter_phi filter_p1 filter_p2 vdd 0 ramp_core
xfilter_pump filter_off filter_on filter_off filter_on filter_iref filter_off filter_off filter_cal filter_vcp
+ filter_nbias vdd 0 charge_pump
xfilter filter_vcp filter_vctrl filter_cal vdd 0 loop_filter
cw_filter_vcp filter_vcp 0 20f
cw_filter_vctrl filter_vctrl 0 10f
cw_filter_itune filter_itune 0 15f
cw_filter_iref filter_iref 0 15f
iprobe 0 filter_vcp dc 0 ac 1
rprobe filter_vcp probe_hold 100meg
vprobe_hold probe_hold 0 {vdd/2}

* start-up: enable rises at 10 ns with vctrl held at vdd/2, band 8
vstart_enable start_enable_source 0 pulse(0 {vdd} 10n 100p 100p 10u 20u)
rstart_enable start_enable_source start_en 1k
vstart_control start_control_source 0 {vdd/2}
rstart_control start_control_source start_vctrl 20k
rstart_band3 vdd start_band3 1k
rstart_rest 0 start_band_rest 1k
rstart_off 0 start_off 1k
rstart_on vdd start_on 1k
xstart_bias vdd 0 start_en start_nbias start_pbias start_vmid bias
xstart_vtoi start_vctrl start_vmid start_band3 start_band_rest start_band_rest start_band_rest start_en
+ start_itune start_iref start_vlow start_vhigh start_nbias vdd 0 vtoi
vstart_meter start_itune start_core_itune 0
xstart_core start_core_itune start_off start_phi start_p1 start_p2 vdd 0 ramp_core
xstart_pump start_off start_on start_off start_on start_iref start_off start_off start_on start_vcp
+ start_nbias vdd 0 charge_pump
rstart_vcp start_vcp start_control_source 10k
cw_start_itune start_itune 0 15f
cw_start_iref start_iref 0 15f

* precharge from an empty filter, cal rising at 20 ns through a kit inverter, with the pump's
* output capacitance at vcp and the V-to-I input devices at vctrl
vprecharge_drive precharge_drive 0 pulse({vdd} 0 20n 100p 100p 10u 20u)
xprecharge_drive_n precharge_cal precharge_drive 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xprecharge_drive_p precharge_cal precharge_drive vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xprecharge precharge_vcp precharge_vctrl precharge_cal vdd 0 loop_filter
xprecharge_pump precharge_vcp 0 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
xprecharge_input 0 precharge_vctrl 0 0 sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58
cw_precharge_vcp precharge_vcp 0 20f
cw_precharge_vctrl precharge_vctrl 0 10f
.ic v(xprecharge.plate)=0 v(precharge_vcp)=0 v(precharge_vctrl)=0

* Gear integration is used because trap rings from step to step in the meter current of the start-up
* copy, by about 2% with the 2 ns step.
.option method=gear

.csparam vsup={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set measured = measured_filter.txt
echo "source fit_filter" > $measured
let supply = vsup
set vh = "$&supply"

* filter admittance at vcp and transfer to vctrl
ac dec 20 100k 100meg
let admittance = 1/v(filter_vcp)
let transfer = v(filter_vctrl)/v(filter_vcp)
wrdata filter.dat admittance transfer

* V-to-I start-up with the ramp core's en low, and the precharge
save vstart_meter#branch v(start_en) v(xprecharge.plate) v(precharge_cal)
tran 2n 1.5u 0 2n
wrdata startup.dat i(vstart_meter) v(start_en)
wrdata precharge.dat v(xprecharge.plate) v(precharge_cal)
.endc
.end
