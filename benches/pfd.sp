pfd testbench
.include cells/pfd.spice

vdd vdd 0 {vdd}
vsense vdd vdd_pfd 0

* input edges, fb delayed for a positive offset
.param offset_ps=0
vref_source ref_source 0 pulse(0 {vdd} {2n+max(0,-offset_ps*1e-12)} 100p 100p 9.9n 20n)
vfb_source fb_source 0 pulse(0 {vdd} {2n+max(0,offset_ps*1e-12)} 100p 100p 9.9n 20n)

* reference driver
xref_n1 ref_mid ref_source 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_p1 ref_mid ref_source vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref_n2 ref ref_mid 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref_p2 ref ref_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* feedback driver
xfb_n1 fb_mid fb_source 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfb_p1 fb_mid fb_source vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfb_n2 fb fb_mid 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfb_p2 fb fb_mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

xpfd ref fb up upb dn dnb vdd_pfd 0 pfd

* pump switch gates, about 10 fF each
xload_up_n 0 up 0 0 sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.93 as=0.93 pd=6.98 ps=6.98
xload_up_p vdd up vdd vdd sky130_fd_pr__pfet_01v8 w=6.4 l=0.15 ad=1.86 as=1.86 pd=13.38 ps=13.38
xload_upb_n 0 upb 0 0 sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.93 as=0.93 pd=6.98 ps=6.98
xload_upb_p vdd upb vdd vdd sky130_fd_pr__pfet_01v8 w=6.4 l=0.15 ad=1.86 as=1.86 pd=13.38 ps=13.38
xload_dn_n 0 dn 0 0 sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.93 as=0.93 pd=6.98 ps=6.98
xload_dn_p vdd dn vdd vdd sky130_fd_pr__pfet_01v8 w=6.4 l=0.15 ad=1.86 as=1.86 pd=13.38 ps=13.38
xload_dnb_n 0 dnb 0 0 sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.93 as=0.93 pd=6.98 ps=6.98
xload_dnb_p vdd dnb vdd vdd sky130_fd_pr__pfet_01v8 w=6.4 l=0.15 ad=1.86 as=1.86 pd=13.38 ps=13.38

* logic and port wiring
cw_up up 0 5f
cw_dn dn 0 5f

.control
set num_threads=1
let failed = 0
let skew = 0
let up_width0 = 0
let dn_width0 = 0
let net_m2ns = 0
let net_m50 = 0
let net_p50 = 0
let net_2ns = 0
let idd = 0

* every meas name carries a # so that its printout is not read as a figure
foreach offset -2000 -50 0 50 2000
  alterparam offset_ps = $offset
  reset
  tran 10p 50n 0 10p
  let vh = v(vdd)[0]/2

  let up#rise = -1
  let up#fall = -1
  let upb#fall = -1
  let upb#rise = -1
  let dn#rise = -1
  let dn#fall = -1
  let dnb#fall = -1
  let dnb#rise = -1
  meas tran up#rise when v(up)=vh rise=1 from=40n
  meas tran up#fall when v(up)=vh fall=1 from=40n
  meas tran upb#fall when v(upb)=vh fall=1 from=40n
  meas tran upb#rise when v(upb)=vh rise=1 from=40n
  meas tran dn#rise when v(dn)=vh rise=1 from=40n
  meas tran dn#fall when v(dn)=vh fall=1 from=40n
  meas tran dnb#fall when v(dnb)=vh fall=1 from=40n
  meas tran dnb#rise when v(dnb)=vh rise=1 from=40n
  let earliest = min(min(min(up#rise, up#fall), min(upb#fall, upb#rise)), min(min(dn#rise, dn#fall), min(dnb#fall, dnb#rise)))
  if earliest < 0
    echo "offset $offset ps: an output edge is missing"
    let const.failed = 1
  end

  let up_width = up#fall - up#rise
  let dn_width = dn#fall - dn#rise
  let net = up_width - dn_width
  let skew_up = max(abs(up#rise - upb#fall), abs(up#fall - upb#rise))
  let skew_dn = max(abs(dn#rise - dnb#fall), abs(dn#fall - dnb#rise))
  let const.skew = max(const.skew, max(skew_up, skew_dn))

  if $offset = -2000
    let const.net_m2ns = net
  end
  if $offset = -50
    let const.net_m50 = net
  end
  if $offset = 0
    let const.up_width0 = up_width
    let const.dn_width0 = dn_width
    let idd#mean = -1
    meas tran idd#mean avg i(vsense) from=30n to=50n
    if idd#mean < 0
      echo "supply current not measured"
      let const.failed = 1
    end
    let const.idd = idd#mean
  end
  if $offset = 50
    let const.net_p50 = net
  end
  if $offset = 2000
    let const.net_2ns = net
  end
end

setplot const
if failed > 0
  quit 1
end
let up_width_ps = up_width0*1e12
let dn_width_ps = dn_width0*1e12
let complement_skew_ps = skew*1e12
let deadzone_gain = (net_p50 - net_m50)/100e-12
let net_2ns_ps = net_2ns*1e12
let net_m2ns_ps = net_m2ns*1e12
let idd_ua = idd*1e6
echo "up_width_ps = $&up_width_ps"
echo "dn_width_ps = $&dn_width_ps"
echo "complement_skew_ps = $&complement_skew_ps"
echo "deadzone_gain = $&deadzone_gain"
echo "net_2ns_ps = $&net_2ns_ps"
echo "net_m2ns_ps = $&net_m2ns_ps"
echo "idd_ua = $&idd_ua"
.endc
.end
