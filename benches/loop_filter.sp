loop_filter impedance, precharge and leakage bench
.include cells/loop_filter.spice

vdd vdd 0 {vdd}

* loads on every copy
* Each vcp gets 0.1 pf for the pump output and wiring, and each vctrl a 30 ff kit gate for the v-to-i input.
* The leakage and impedance copies hold cal low through their own inverter.

* impedance at vcp
* The unit ac current stands in for the pump. Its 100 meg to vdd/2 only sets the operating point of the
* floating filter and is about the cascoded pump's own output resistance, so it moves |z| by under 0.1%.
iprobe 0 ac_vcp dc 0 ac 1
rbias ac_vcp bias 100meg
vbias bias 0 {vdd/2}
cpump_ac ac_vcp 0 0.1p
xac ac_vcp ac_vctrl ac_cal vdd 0 loop_filter
xac_load 0 ac_vctrl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xac_drive_n ac_cal vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xac_drive_p ac_cal vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cal edge through a kit inverter
vcal_drive cal_drive 0 pulse({vdd} 0 20n 100p 100p 2u 4u)

* precharge from c1 empty
cpump_empty empty_vcp 0 0.1p
xempty empty_vcp empty_vctrl empty_cal vdd 0 loop_filter
xempty_load 0 empty_vctrl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xempty_drive_n empty_cal cal_drive 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xempty_drive_p empty_cal cal_drive vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge from c1 at vdd/2 - 0.25 v
cpump_offset offset_vcp 0 0.1p
xoffset offset_vcp offset_vctrl offset_cal vdd 0 loop_filter
xoffset_load 0 offset_vctrl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoffset_drive_n offset_cal cal_drive 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xoffset_drive_p offset_cal cal_drive vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ic v(xempty.plate)=0 v(xoffset.plate)={vdd/2-0.25}

* leakage with cal low and vcp held
vhold_low low_vcp 0 0.5
xleak_low low_vcp low_vctrl low_cal vdd 0 loop_filter
xleak_low_load 0 low_vctrl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleak_low_drive_n low_cal vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xleak_low_drive_p low_cal vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

vhold_high high_vcp 0 {vdd-0.5}
xleak_high high_vcp high_vctrl high_cal vdd 0 loop_filter
xleak_high_load 0 high_vctrl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1.8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xleak_high_drive_n high_cal vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xleak_high_drive_p high_cal vdd vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Gear integration is used because trap rings on the small switch nodes after the cal edges.
.option method=gear noinit

.control
set num_threads=1
let failed = 0

* impedance
ac dec 50 1k 1g
let zmag = mag(v(ac_vcp))
let ratio = mag(v(ac_vctrl)/v(ac_vcp))
let corner = ratio[0]/sqrt(2)

let z100 = -1
meas ac z100 find zmag at=100k > /dev/null
if z100 < 0
  let failed = 1
else
  let z_100k_kohm = z100/1e3
  echo "z_100k_kohm = $&z_100k_kohm"
end

let z10m = -1
meas ac z10m find zmag at=10meg > /dev/null
if z10m < 0
  let failed = 1
else
  let z_10meg_kohm = z10m/1e3
  echo "z_10meg_kohm = $&z_10meg_kohm"
end

* The -45 degree point of z sits about 8% above the zero because c2 and c3 shunt the r1 branch. The zero
* is taken from r1 and c1 fitted at 100 khz, with the shunt found at 3.16 mhz, where r3 still isolates c3.
let frequency_low = real(frequency[100])
let frequency_high = real(frequency[175])
let admittance_low = 1/v(ac_vcp)[100]
let admittance_high = 1/v(ac_vcp)[175]
let shunt = 0
let fit_r1 = 0
let fit_c1 = 0
let step = 0
while step < 4
  let branch_low = 1/(admittance_low - j(2*pi*frequency_low*shunt))
  let fit_r1 = real(branch_low)
  let fit_c1 = -1/(2*pi*frequency_low*imag(branch_low))
  let branch_high = 1/(fit_r1 + 1/j(2*pi*frequency_high*fit_c1))
  let shunt = imag(admittance_high - branch_high)/(2*pi*frequency_high)
  let step = step + 1
end
if fit_r1 > 0 and fit_c1 > 0
  let zero_khz = 1/(2*pi*fit_r1*fit_c1)/1e3
  echo "zero_khz = $&zero_khz"
else
  let failed = 1
end

let pole_freq = -1
meas ac pole_freq when ratio=$&corner fall=1 > /dev/null
if pole_freq < 0
  let failed = 1
else
  let pole3_mhz = pole_freq/1e6
  echo "pole3_mhz = $&pole3_mhz"
end

* precharge and leakage
tran 0.1n 850n 0 2n
let vh = v(vdd)[0]/2

let rise_empty = -1
meas tran rise_empty when v(empty_cal)=$&vh rise=1 > /dev/null
let rise_offset = -1
meas tran rise_offset when v(offset_cal)=$&vh rise=1 > /dev/null
if rise_empty < 0 or rise_offset < 0
  let failed = 1
else
  let sample_empty = rise_empty + 0.8u
  let sample_offset = rise_offset + 0.8u
  let vctrl_empty = -1
  meas tran vctrl_empty find v(empty_vctrl) at=$&sample_empty > /dev/null
  let vctrl_offset = -1
  meas tran vctrl_offset find v(offset_vctrl) at=$&sample_offset > /dev/null
  if vctrl_empty < 0 or vctrl_offset < 0
    let failed = 1
  else
    let error_empty = abs(vctrl_empty - vh)
    let error_offset = abs(vctrl_offset - vh)
    let precharge_error_mv = 1e3*max(error_empty, error_offset)
    echo "precharge_error_mv = $&precharge_error_mv"
  end
end

let leak_na = 1e9*max(abs(i(vhold_low)[0]), abs(i(vhold_high)[0]))
echo "leak_na = $&leak_na"

* drawn area, sizes as in the cell
let mim_area = 8*41.68*41.68 + 10.69*10.69 + 11.32*11.32
let resistor_area = 9*1.41*16.16 + 2.85*42.64 + 2.85*42.46
let area_um2 = mim_area + resistor_area
echo "area_um2 = $&area_um2"

if failed > 0
  echo "a measurement failed"
  quit 1
end
quit 0
.endc
.end
