.subckt alyramp_settle vdd vss ref_in phi1 phi2 phi fb up dn vlow vhigh band3 band2 band1 band0 sel5 sel6 cal en gate_en vctrl
+ ramp_charge=160f latch_delay=300p latch_delay_root=0 divider_delay=180p ratio=6

* the loop's detector, pump, filter and V-to-I on transistors, as in alyramp
xbias vdd vss en nbias pbias vmid bias
xpfd ref_in fb up upb dn dnb vdd vss pfd
xpump up upb dn dnb iref_cp sel5 sel6 cal vcp nbias vdd vss charge_pump
xfilter vcp vctrl cal vdd vss loop_filter
xvtoi vctrl vmid band3 band2 band1 band0 en itune iref_cp vlow vhigh nbias vdd vss vtoi
cw_vcp vcp vss 20f
cw_vctrl vctrl vss 10f
cw_itune itune vss 15f
cw_iref iref_cp vss 15f

* the core's tuning input as drawn: the 2-unit diode master, whose current is read, and the
* gates of the 14 sink units, their drains held in saturation, so the tuning line keeps its pole
vmaster itune master 0
xmaster1 master itune vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmaster2 master itune vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
vsink_drain sink_drain vss {0.9}
xsink1 sink_drain itune vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsink2 sink_drain itune vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsink3 sink_drain itune vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsink4 sink_drain itune vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsink5 sink_drain itune vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsink6 sink_drain itune vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsink7 sink_drain itune vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsink8 sink_drain itune vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsink9 sink_drain itune vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsink10 sink_drain itune vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsink11 sink_drain itune vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsink12 sink_drain itune vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsink13 sink_drain itune vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsink14 sink_drain itune vss vss sky130_fd_pr__nfet_01v8 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* oscillator and divider as the model has them: each half-period is ramp_charge/i + t_d(i) at the
* master current i, t_d(i) = latch_delay + latch_delay_root (sqrt(100 uA/i) - 1), integrated as fb
* cycles on a 1 F node; fb rises as the count passes an integer, one divider delay late, with edges
* of about 60 ps; the half-period node is in ns
bhalf half vss v = 1e9*(ramp_charge/max(i(vmaster), 1u) + latch_delay + latch_delay_root*(sqrt(100u/max(i(vmaster), 1u)) - 1))
bcycles vss cycles i = 1/(2*ratio*v(half)*1n)
ccycles cycles vss 1
bfb fb vss v = v(vdd, vss)/2*(1 + tanh(120*sin(2*pi*(v(cycles) - divider_delay/(2*ratio*v(half)*1n)))))

* phase outputs are not modelled
rphi1 phi1 vss 1k
rphi2 phi2 vss 1k
rphi phi vss 1k
.ends alyramp_settle

* the settling run: the oscillator and divider fitted at this corner, the rest on transistors
xdut vdd 0 ref_in phi1 phi2 phi fb up dn vlow vhigh band3 band2 band1 band0 sel5 sel6 cal en gate_en vctrl alyramp_settle
+ ramp_charge={ramp_charge} latch_delay={latch_delay} latch_delay_root={latch_delay_root} divider_delay={divider_delay}
.ic v(xdut.cycles)=0.75
