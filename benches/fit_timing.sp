fit of the detector's reset and delay and the divider's delay
.include cells/bias.spice
.include cells/charge_pump.spice
.include cells/pfd.spice
.include cells/divider.spice

vsupply vdd 0 {vdd}

* bias, and about 40 uA of pump reference from a kit resistor
ren vdd en 1k
roff 0 off 1k
xbias vdd 0 en nbias pbias vmid bias
xreference vdd iref_cp 0 sky130_fd_pr__res_high_po w=1 l=80
cw_iref iref_cp 0 15f

* reference and fb at the same instant, 50 MHz, through the bench buffers
vref_source ref_source 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
vfb_source fb_source 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
xref_drive ref_source ref vdd 0 bench_buffer
xfb_drive fb_source fb vdd 0 bench_buffer
xpfd ref fb up upb dn dnb vdd 0 pfd
cw_up up 0 5f
cw_dn dn 0 5f
cw_ref ref 0 10f
cw_fb fb 0 10f

* the pump as the detector's load
xpump up upb dn dnb iref_cp off off off pump_out nbias vdd 0 charge_pump
rpump_out pump_out pump_hold 10k
vpump_hold pump_hold 0 {vdd/2}

* divider by 6 at 300 MHz, fb into a detector input
vclock_source clock_source 0 pulse(0 {vdd} 1n 100p 100p 1.5667n 3.3333n)
xclock_drive clock_source clock vdd 0 bench_buffer
rsel6 vdd sel6 1k
xdivider clock off sel6 divided vdd 0 divider
cw_clock clock 0 20f
cw_divided divided 0 10f
xload_pfd off divided load_up load_upb load_dn load_dnb vdd 0 pfd
.ic v(xdivider.a)=0 v(xdivider.b)=0 v(xdivider.c_bar)=0

.control
set num_threads=1
set measured = measured_timing.txt
echo "source fit_timing" > $measured
save v(vdd) v(ref) v(fb) v(up) v(dn) v(clock) v(divided)
tran 10p 50n 0 10p
let half = v(vdd)[0]/2
let failed = 0

* detector, second reference cycle
let ref_rise = -1
let fb_rise = -1
let up_rise = -1
let up_fall = -1
let dn_rise = -1
let dn_fall = -1
meas tran ref_rise when v(ref)=half rise=1 td=29n > /dev/null
meas tran fb_rise when v(fb)=half rise=1 td=29n > /dev/null
meas tran up_rise when v(up)=half rise=1 td=29n > /dev/null
meas tran up_fall when v(up)=half fall=1 td=29n > /dev/null
meas tran dn_rise when v(dn)=half rise=1 td=29n > /dev/null
meas tran dn_fall when v(dn)=half fall=1 td=29n > /dev/null
if ref_rise < 0 or fb_rise < 0 or up_rise < 0 or up_fall < 0 or dn_rise < 0 or dn_fall < 0
  echo "detector edges not found"
  quit 1
end
echo "reference_edge $&ref_rise" >> $measured
echo "feedback_edge $&fb_rise" >> $measured
echo "up_rise $&up_rise" >> $measured
echo "up_fall $&up_fall" >> $measured
echo "down_rise $&dn_rise" >> $measured
echo "down_fall $&dn_fall" >> $measured

* divider, last fb rise and fall, each from the clock edge before it
let divided_rise = -1
let divided_fall = -1
meas tran divided_rise when v(divided)=half rise=1 td=30n > /dev/null
meas tran divided_fall when v(divided)=half fall=1 td=30n > /dev/null
if divided_rise < 0 or divided_fall < 0
  echo "divider edges not found"
  quit 1
end
let clock_period = 3.3333e-9
let before_rise = divided_rise - 0.9*clock_period
let before_fall = divided_fall - 0.9*clock_period
let clock_rise = -1
let clock_fall = -1
meas tran clock_rise when v(clock)=half rise=1 td=before_rise > /dev/null
meas tran clock_fall when v(clock)=half rise=1 td=before_fall > /dev/null
if clock_rise < 0 or clock_fall < 0 or clock_rise > divided_rise or clock_fall > divided_fall
  echo "clock edges before the divider edges not found"
  quit 1
end
echo "divider_clock_rise $&clock_rise" >> $measured
echo "divider_output_rise $&divided_rise" >> $measured
echo "divider_clock_fall $&clock_fall" >> $measured
echo "divider_output_fall $&divided_fall" >> $measured
.endc
.end
