charge_pump testbench
.include cells/charge_pump.spice

vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}

* bench stimulus: ideal currents with 100 kohm shunts, sized so that about 40 uA and 20 uA reach the diodes
iiref_source 0 iref_source 47u
riref_shunt iref_source 0 100k
viref_meter iref_source iref 0
inbias_source 0 nbias 27.8u
rnbias_shunt nbias 0 100k
xnbias_diode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* switch drive, two kit inverters each
vup_source up_source 0 dc 0 pulse(0 {vdd} 10n 60p 60p 140p 20n)
vupb_source upb_source 0 dc {vdd} pulse({vdd} 0 10n 60p 60p 140p 20n)
vdn_source dn_source 0 dc 0 pulse(0 {vdd} 10n 60p 60p 140p 20n)
vdnb_source dnb_source 0 dc {vdd} pulse({vdd} 0 10n 60p 60p 140p 20n)
xup_n1 up_mid up_source 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xup_p1 up_mid up_source vdrive vdrive sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xup_n2 up up_mid 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xup_p2 up up_mid vdrive vdrive sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xupb_n1 upb_mid upb_source 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xupb_p1 upb_mid upb_source vdrive vdrive sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xupb_n2 upb upb_mid 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xupb_p2 upb upb_mid vdrive vdrive sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn_n1 dn_mid dn_source 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn_p1 dn_mid dn_source vdrive vdrive sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdn_n2 dn dn_mid 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdn_p2 dn dn_mid vdrive vdrive sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdnb_n1 dnb_mid dnb_source 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdnb_p1 dnb_mid dnb_source vdrive vdrive sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdnb_n2 dnb dnb_mid 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdnb_p2 dnb dnb_mid vdrive vdrive sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* detector logic and port wiring
cw_up up 0 5f
cw_dn dn 0 5f

* static controls, one kit inverter each
vsel5_source sel5_source 0 {vdd}
vsel6_source sel6_source 0 0
vcal_source cal_source 0 {vdd}
xsel5_n sel5 sel5_source 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel5_p sel5 sel5_source vdrive vdrive sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsel6_n sel6 sel6_source 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel6_p sel6 sel6_source vdrive vdrive sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcal_n cal cal_source 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcal_p cal cal_source vdrive vdrive sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output held by the bench, current read in its source
vout_source vctrl 0 0.9

xpump up upb dn dnb iref sel5 sel6 cal vctrl nbias vdd 0 charge_pump

.control
set num_threads=1
op
set failed = 0
let vsupply = v(vdd)
let vtop = vsupply - 0.5
let vh = vsupply/2
let iref_ua = viref_meter#branch*1e6
set supply = $&vsupply
set top = $&vtop
set middle = $&vh
set iref_value = $&iref_ua
echo "iref_ua = $iref_value"

* up and down current over the window, one ratio at a time
* sel5 and sel6 pass an inverter, so their sources hold the complement
set worst = 0
foreach ratio 4 5 6
  if $ratio = 4
    alter vsel5_source dc = $supply
    alter vsel6_source dc = $supply
  end
  if $ratio = 5
    alter vsel5_source dc = 0
    alter vsel6_source dc = $supply
  end
  if $ratio = 6
    alter vsel5_source dc = $supply
    alter vsel6_source dc = 0
  end

  alter vup_source dc = $supply
  alter vupb_source dc = 0
  alter vdn_source dc = 0
  alter vdnb_source dc = $supply
  dc vout_source 0.5 $top 0.02
  let up#mid = 1
  meas dc up#mid find vout_source#branch at=$middle
  if up#mid = 1
    set failed = 1
  end
  set up_plot = $curplot

  alter vup_source dc = 0
  alter vupb_source dc = $supply
  alter vdn_source dc = $supply
  alter vdnb_source dc = 0
  dc vout_source 0.5 $top 0.02
  let dn#mid = 1
  meas dc dn#mid find vout_source#branch at=$middle
  if dn#mid = 1
    set failed = 1
  end

  let iup = {$up_plot}.vout_source#branch
  let idn = -vout_source#branch
  let spread = vecmax(abs(iup - idn)/((iup + idn)/2))*100
  if spread > $worst
    set worst = $&spread
  end
  let icp = ({$up_plot}.up#mid - dn#mid)/2*1e6
  set icp_n$ratio = $&icp
end

if $failed = 1
  echo "a dc measure failed"
  quit 1
end
let icp_n4_ua = $icp_n4
let icp_n5_ua = $icp_n5
let icp_n6_ua = $icp_n6
let ratio_n4 = icp_n4_ua/icp_n6_ua
let ratio_n5 = icp_n5_ua/icp_n6_ua
let ratio_n6 = icp_n6_ua/$iref_value
let mismatch_pct = $worst
echo "icp_n4_ua = $&icp_n4_ua"
echo "icp_n5_ua = $&icp_n5_ua"
echo "icp_n6_ua = $&icp_n6_ua"
echo "ratio_n4 = $&ratio_n4"
echo "ratio_n5 = $&ratio_n5"
echo "ratio_n6 = $&ratio_n6"
echo "mismatch_pct = $&mismatch_pct"

* cal high with up and dn both on
alter vcal_source dc = 0
alter vup_source dc = $supply
alter vupb_source dc = 0
alter vdn_source dc = $supply
alter vdnb_source dc = 0
dc vout_source 0.5 $top 0.02
let cal_leak_na = vecmax(abs(vout_source#branch))*1e9
echo "cal_leak_na = $&cal_leak_na"

* lock-like pulses at mid supply
alter vcal_source dc = $supply
alter vup_source dc = 0
alter vupb_source dc = $supply
alter vdn_source dc = 0
alter vdnb_source dc = $supply
alter vout_source dc = $middle
tran 5p 90n 0 20p
let charge#cycle = 1
let supply#cycle = 1
meas tran charge#cycle integ vout_source#branch from=69n to=89n
meas tran supply#cycle integ vdd#branch from=69n to=89n
if charge#cycle = 1 or supply#cycle = 1
  echo "a transient measure failed"
  quit 1
end
let net_charge_fc = charge#cycle*1e15
let idd_ua = -supply#cycle/20e-9*1e6
echo "net_charge_fc = $&net_charge_fc"
echo "idd_ua = $&idd_ua"
.endc
.end
