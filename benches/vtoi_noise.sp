vtoi current noise of itune at code 8, vctrl = vmid
.include cells/vtoi.spice

.subckt bench_inverter in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bench_inverter

vdd vdd 0 {vdd}
vss vss 0 0

* vmid divider, as in bias
xmid_upper vdd vmid vss sky130_fd_pr__res_high_po w=1 l=305.8
xmid_lower vmid vss vss sky130_fd_pr__res_high_po w=1 l=305.8

* bench stimulus: 20 ua into a diode-connected nbias unit, 100k shunt
ibias vdd nbias 20u
rbias nbias vss 100k
xbias_diode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* control voltage through the loop filter resistance
vctrl_source ctrl_drive 0 dc 0.9 ac 1
rctrl ctrl_drive vctrl 20k

* band bits and enable, inverted at the sources
vband3 band3_drive 0 0
vband2 band2_drive 0 {vdd}
vband1 band1_drive 0 {vdd}
vband0 band0_drive 0 {vdd}
venable enable_drive 0 0
xband3 band3_drive band3 vdd vss bench_inverter
xband2 band2_drive band2 vdd vss bench_inverter
xband1 band1_drive band1 vdd vss bench_inverter
xband0 band0_drive band0 vdd vss bench_inverter
xenable enable_drive en vdd vss bench_inverter

xdut vctrl vmid band3 band2 band1 band0 en itune iref_cp vlow vhigh nbias vdd vss vtoi

* ramp core and pump masters
vtune_meter itune tune_load 0
xtune_load tune_load tune_load vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vpump_meter iref_cp pump_load 0
xpump_load pump_load pump_load vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
clow vlow vss 10f
chigh vhigh vss 10f

* noiseless sense of the load current, 1 v per a
hsense tune_sense 0 vtune_meter 1

.control
op
let vmid_v = v(vdd)/2
alter vctrl_source dc=$&vmid_v
op
let tune_dc = i(vtune_meter)

* default solver, klu breaks .noise
noise v(tune_sense) vctrl_source dec 10 100k 10meg
setplot previous
let x = onoise_spectrum[10]/op2.tune_dc
let itune_noise_ppb = x*1e9
let l_1mhz_dbc = 10*log10((0.79*300e6*x)^2/(2*1e12))
echo "itune_noise_ppb = $&itune_noise_ppb"
echo "l_1mhz_dbc = $&l_1mhz_dbc"
.endc
.end
