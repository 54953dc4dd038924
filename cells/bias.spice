.subckt bias vdd vss en nbias pbias vmid

* enable inverter
xenable_p enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xenable_n enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
cw_enb enb vss 3f

* pfet mirror
xmirror_p nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit, feeds the nfet diode
xdiode_p pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ unit diode, sets pbias

* nfet pair
xdiode_n nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit diode, sets nbias
xwide_n1 pbias nbias degen vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4x unit with degen
xwide_n2 pbias nbias degen vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwide_n3 pbias nbias degen vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xwide_n4 pbias nbias degen vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdegen degen vss vss sky130_fd_pr__res_high_po w=1 l=12.5 $ 4.4 k, sets 20 uA at typical
cw_degen degen vss 2f

* start-up
xstart_pull start enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, about 0.6 uA always on
xstart_sense start nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers pull once nbias is up
xstart_kick pbias start vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast start, current peaks near 2.5x on release
xstart_off start enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
cw_start start vss 1f

* power-down clamps
xclamp_n nbias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xclamp_p pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vmid divider
* Each half is 195 k, so vmid has about 100 k of source (118 k at slow) and settles into 0.3 pF
* of gates to 0.5% in 0.2 us at slow while the divider draws 4.6 uA.
xdivider_switch divider_top enb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, ron under 0.2% of the half
xupper1 divider_top upper1 vss sky130_fd_pr__res_high_po w=1 l=100 $ 32 k segment, same in both halves
xupper2 upper1 upper2 vss sky130_fd_pr__res_high_po w=1 l=100
xupper3 upper2 upper3 vss sky130_fd_pr__res_high_po w=1 l=100
xupper4 upper3 upper4 vss sky130_fd_pr__res_high_po w=1 l=100
xupper5 upper4 upper5 vss sky130_fd_pr__res_high_po w=1 l=100
xupper6 upper5 vmid vss sky130_fd_pr__res_high_po w=1 l=100
xlower1 vmid lower1 vss sky130_fd_pr__res_high_po w=1 l=100
xlower2 lower1 lower2 vss sky130_fd_pr__res_high_po w=1 l=100
xlower3 lower2 lower3 vss sky130_fd_pr__res_high_po w=1 l=100
xlower4 lower3 lower4 vss sky130_fd_pr__res_high_po w=1 l=100
xlower5 lower4 lower5 vss sky130_fd_pr__res_high_po w=1 l=100
xlower6 lower5 divider_bottom vss sky130_fd_pr__res_high_po w=1 l=100
xdivider_return divider_bottom en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ron near the top switch, cancels its offset
xvmid_clamp vmid enb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

.ends bias
