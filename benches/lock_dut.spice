* the whole loop on transistors
xdut vdd 0 ref_in phi1 phi2 phi fb up dn vlow vhigh band3 band2 band1 band0 sel5 sel6 cal en gate_en vctrl alyramp
* The oscillator holds phase low, its b ramp just starting, and the divider sits in count state 000 with
* its dynamic latches closed. A running relaxation oscillator and a transparent divider ring have no
* operating point, and the transient op that ngspice falls back to took over 10 minutes here.
.ic v(xdut.xcore.phase)=0 v(xdut.xcore.phase_b)={vdd} v(xdut.xcore.vco_a)={vdd} v(xdut.xcore.vco_b)={vdd}
+ v(xdut.xdivider.a)=0 v(xdut.xdivider.b)=0 v(xdut.xdivider.c_bar)={vdd} v(xdut.xdivider.retimed)=0
* Every ramp starts at vdd, so each threshold's sense node is low and its set output high. Without
* these the 6 um2 sense pfets left the operating point at fast to the transient op.
.ic v(xdut.xcore.pg1_a)={vdd} v(xdut.xcore.pg1_b)={vdd}
+ v(xdut.xcore.pg2_a)={vdd} v(xdut.xcore.pg2_b)={vdd}
+ v(xdut.xcore.xvco_latch.xdetect_a.sense)=0 v(xdut.xcore.xvco_latch.xdetect_b.sense)=0
+ v(xdut.xcore.xvco_latch.set_a)={vdd} v(xdut.xcore.xvco_latch.set_b)={vdd}
+ v(xdut.xcore.xpg1_latch.xdetect_a.sense)=0 v(xdut.xcore.xpg1_latch.xdetect_b.sense)=0
+ v(xdut.xcore.xpg1_latch.set_a)={vdd} v(xdut.xcore.xpg1_latch.set_b)={vdd}
+ v(xdut.xcore.xpg2_latch.xdetect_a.sense)=0 v(xdut.xcore.xpg2_latch.xdetect_b.sense)=0
+ v(xdut.xcore.xpg2_latch.set_a)={vdd} v(xdut.xcore.xpg2_latch.set_b)={vdd}
