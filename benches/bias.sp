bias start-up, power-down and output bench
.include cells/bias.spice

vdd vdd 0 pwl(0 0 1u {vdd})
vcell vdd vdd_cell 0 $ cell current only
vhalf half 0 pwl(0 0 1u {vdd/2})

* enable through a kit inverter pair
* The drive follows the supply ramp, so en is tied high from the start, then drops at 4 us and returns at 7 us.
venable enable_drive 0 pwl(0 0 1u {vdd} 4u {vdd} 4.0001u 0 7u 0 7.0001u {vdd})
xdrive1_p enable_mid enable_drive vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrive1_n enable_mid enable_drive 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrive2_p en enable_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrive2_n en enable_mid 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

xbias vdd_cell 0 en nbias pbias vmid bias

* user gates, 20 units on each bias and 0.3 pF on vmid
xload_n half nbias 0 0 sky130_fd_pr__nfet_01v8 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
xload_p half pbias vdd vdd sky130_fd_pr__pfet_01v8 w=320 l=1 ad=92.8 as=92.8 pd=640.58 ps=640.58
xload_vmid 0 vmid 0 0 sky130_fd_pr__nfet_01v8 w=38 l=1 ad=11.02 as=11.02 pd=76.58 ps=76.58

* unit copies
xcopy_n copy_n nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vsense_n half copy_n 0
xcopy_p copy_p pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
vsense_p copy_p half 0

* Gear integration is used because trap rings on the supply currents after the enable edges.
.option method=gear

.control
set num_threads=1
tran 1n 10u 0 2n
let failed = 0
let sentinel = -1e30

let in_supply = sentinel
meas tran in_supply find i(vsense_n) at=3u > /dev/null
if in_supply > sentinel
  let value = in_supply*1e6
  echo "i_start_supply_ua = $&value"
else
  let failed = 1
end

let in_enable = sentinel
meas tran in_enable find i(vsense_n) at=9u > /dev/null
if in_enable > sentinel
  let value = in_enable*1e6
  echo "i_start_en_ua = $&value"
else
  let failed = 1
end

let supply_off = sentinel
meas tran supply_off find i(vdd) at=6u > /dev/null
if supply_off > sentinel
  let value = -supply_off*1e6
  echo "i_off_ua = $&value"
else
  let failed = 1
end

let ip_copy = sentinel
meas tran ip_copy find i(vsense_p) at=9u > /dev/null
if ip_copy > sentinel
  let value = ip_copy*1e6
  echo "ip_unit_ua = $&value"
else
  let failed = 1
end

let vmid_at = sentinel
meas tran vmid_at find v(vmid) at=9u > /dev/null
let supply_at = sentinel
meas tran supply_at find v(vdd) at=9u > /dev/null
if vmid_at > sentinel
  let value = (vmid_at - supply_at/2)*1e3
  echo "vmid_error_mv = $&value"
else
  let failed = 1
end

* settling against the end value, checked on both sides
let vmid_final = v(vmid)[length(v(vmid))-1]
let low_bound = 0.995*vmid_final
let high_bound = 1.005*vmid_final
let settle_low = sentinel
meas tran settle_low when v(vmid)=$&low_bound cross=last from=7u > /dev/null
let settle_high = sentinel
let vmid_peak = sentinel
meas tran vmid_peak max v(vmid) from=7u > /dev/null
if vmid_peak > high_bound
  meas tran settle_high when v(vmid)=$&high_bound cross=last from=7u > /dev/null
end
if settle_low > sentinel
  let settle = settle_low
  if settle_high > settle
    let settle = settle_high
  end
  let value = (settle - 7u)*1e9
  echo "vmid_settle_ns = $&value"
else
  let failed = 1
end

let cell_on = sentinel
meas tran cell_on find i(vcell) at=9u > /dev/null
if cell_on > sentinel
  let value = cell_on*1e6
  echo "idd_ua = $&value"
else
  let failed = 1
end

if failed > 0
  quit 1
end
.endc
.end
