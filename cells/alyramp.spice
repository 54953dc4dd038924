.subckt alyramp vdd vss ref_in phi1 phi2 phi fb up dn vlow vhigh band3 band2 band1 band0 sel5 sel6 cal en gate_en vctrl

* bias and references
xbias vdd vss en nbias pbias vmid bias

* detector and pump
xpfd ref_in fb up upb dn dnb vdd vss pfd
xpump up upb dn dnb iref_cp sel5 sel6 cal vcp nbias vdd vss charge_pump
xfilter vcp vctrl cal vdd vss loop_filter

* tuning and oscillator
xvtoi vctrl vmid band3 band2 band1 band0 en itune iref_cp vlow vhigh nbias vdd vss vtoi
xcore itune en phi p1 p2 vdd vss ramp_core
xdivider phi sel5 sel6 fb vdd vss divider

* phase drivers
xdrive1 p1 gate_en phi1 vdd vss clock_buffer
xdrive2 p2 gate_en phi2 vdd vss clock_buffer

* top-level routing estimates
cw_vcp vcp vss 20f
cw_vctrl vctrl vss 10f
cw_itune itune vss 15f
cw_iref iref_cp vss 15f
cw_phi phi vss 20f
cw_fb fb vss 10f
cw_p1 p1 vss 10f
cw_p2 p2 vss 10f
.ends alyramp
