.subckt vtoi vctrl vmid band3 band2 band1 band0 en itune iref_cp vlow vhigh nbias vdd vss

* enable
xenable_inverter en enb vdd vss vtoi_inverter

* reference amplifier
xamp_tail amp_tail_drain nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nbias unit
xamp_tail_switch amp_tail en amp_tail_drain vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xamp_plus amp_load refnode amp_tail vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide for low vgs at 0.9 v common mode
xamp_minus nref vmid amp_tail vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xamp_diode amp_load amp_load vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ l=2 keeps load noise down
xamp_mirror nref amp_load vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnref_off nref enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_nref nref vss 5f
cw_amp_tail amp_tail vss 2f
cw_amp_load amp_load vss 2f

* reference branch, vdd - vmid across the resistor
xreference_resistor vdd refnode vss sky130_fd_pr__res_high_po w=1 l=26.5 $ 9k, 100 ua at vdd/2
xreference0 refnode nref en vss vtoi_sink
xreference1 refnode nref en vss vtoi_sink
xreference2 refnode nref en vss vtoi_sink
xreference3 refnode nref en vss vtoi_sink
xreference4 refnode nref en vss vtoi_sink
xreference5 refnode nref en vss vtoi_sink
xreference6 refnode nref en vss vtoi_sink
xreference7 refnode nref en vss vtoi_sink
xreference8 refnode nref en vss vtoi_sink
xreference9 refnode nref en vss vtoi_sink
cw_refnode refnode vss 3f

* filter bypass while en is low and for 0.4 us after it rises
xsettle_resistor en settle_delay vss sky130_fd_pr__res_high_po w=0.35 l=600 $ 600k into 1 pf, ends near 0.4 us
xsettle_cap settle_delay vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xsettle_reset settle_delay enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsettle_inverter settle_delay settle_early vdd vss vtoi_inverter
xsettle_done settle_early settle_done vdd vss vtoi_inverter
xsettle_gate en settle_done run_b vdd vss vtoi_nand
xsettle_run run_b run vdd vss vtoi_inverter
cw_settle_delay settle_delay vss 2f
cw_run run vss 2f

* filter bypass for about 0.15 us after any band bit changes
xchange0 band0 change0 vdd vss vtoi_change
xchange1 band1 change1 vdd vss vtoi_change
xchange2 band2 change2 vdd vss vtoi_change
xchange3 band3 change3 vdd vss vtoi_change
xchange_low change0 change1 quiet_low vdd vss vtoi_nor
xchange_high change2 change3 quiet_high vdd vss vtoi_nor
xbypass_gate run quiet_low quiet_high bypass vdd vss vtoi_nand3
xbypass_inverter bypass bypass_b vdd vss vtoi_inverter
cw_change_low quiet_low vss 2f
cw_change_high quiet_high vss 2f
cw_bypass bypass vss 3f
cw_bypass_b bypass_b vss 3f

* band dac, base current
xbase0 sum nref en vss vtoi_sink
xbase1 sum nref en vss vtoi_sink
xbase2 sum nref en vss vtoi_sink
xbase3 sum nref en vss vtoi_sink
xbase4 sum nref en vss vtoi_sink

* band dac, binary bits
xbit0 sum nref band0 vss vtoi_sink
xbit1_0 sum nref band1 vss vtoi_sink
xbit1_1 sum nref band1 vss vtoi_sink
xbit2_0 sum nref band2 vss vtoi_sink
xbit2_1 sum nref band2 vss vtoi_sink
xbit2_2 sum nref band2 vss vtoi_sink
xbit2_3 sum nref band2 vss vtoi_sink
xbit3_0 sum nref band3 vss vtoi_sink
xbit3_1 sum nref band3 vss vtoi_sink
xbit3_2 sum nref band3 vss vtoi_sink
xbit3_3 sum nref band3 vss vtoi_sink
xbit3_4 sum nref band3 vss vtoi_sink
xbit3_5 sum nref band3 vss vtoi_sink
xbit3_6 sum nref band3 vss vtoi_sink
xbit3_7 sum nref band3 vss vtoi_sink

* fine converter, vctrl side sinks from its own mirror
xfine_ctrl fine_sum vctrl ctrl_source ctrl_source sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ isolated well, low vgs for the 0.5 v end
xfine_ctrl_resistor ctrl_source vss vss sky130_fd_pr__res_high_po w=1 l=58.4 $ 19.4k plus 1/gm sets 45 ua/v
xfine_lead ctrl_source vss sky130_fd_pr__cap_mim_m3_1 w=21 l=21 $ 0.9 pf, a zero near 9 mhz against the sink gate line pole of the ramp core
cw_ctrl_source ctrl_source vss 2f

* fine converter, vmid side through the flip mirror into the band sum
xfine_mid flip vmid mid_source mid_source sky130_fd_pr__nfet_01v8 w=80 l=0.5 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ matches fine_ctrl
xfine_mid_resistor mid_source vss vss sky130_fd_pr__res_high_po w=1 l=58.4
cw_mid_source mid_source vss 2f
xflip_master flip flip_gate vdd vss vtoi_flip_unit
xflip_copy sum flip_gate vdd vss vtoi_flip_unit
xflip_follower vdd flip flip_gate vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xflip_sink flip_sink_drain nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nbias unit
xflip_sink_switch flip_gate en flip_sink_drain vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xflip_compensation flip vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about 0.8 pf, dominant pole of the follower loop
xflip_gate_off flip_gate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xflip_off flip enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_flip flip vss 3f
cw_flip_gate flip_gate vss 3f

* mirror master, level-shifted diode
* the master gate sits near 0.4 v, so the follower lifts the sum node to about 1 v to leave the dac its headroom
xmaster0 sum pgate pcasc vdd vss vtoi_source
xmaster1 sum pgate pcasc vdd vss vtoi_source
xmaster2 sum pgate pcasc vdd vss vtoi_source
xmaster_follower vdd sum pgate vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide, keeps the sum node below the flip copy source at low codes
xmaster_sink0 master_sink_drain0 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nbias unit
xmaster_sink1 master_sink_drain1 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nbias unit
xmaster_sink_switch0 pgate en master_sink_drain0 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster_sink_switch1 pgate en master_sink_drain1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmaster_compensation sum vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ about 1.9 pf, dominant pole of the follower loop
xpgate_off pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsum_off sum enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_sum sum vss 5f
cw_pgate pgate vss 5f

* cascode gate, a fixed fraction of the master gate
xcascode_upper pgate pcasc vss sky130_fd_pr__res_high_po w=1 l=204 $ 67k
xcascode_lower pcasc cascode_bottom vss sky130_fd_pr__res_high_po w=1 l=254 $ 83k
xcascode_switch cascode_bottom en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_pcasc pcasc vss 5f

* quiet gate line for the band outputs
* 20 us of rc removes the reference, the dac, vmid and the mirror master from itune at 1 MHz. The bypass
* follows every change of en or band, so the band search still sees a settled current.
xband_filter pgate pgate_quiet vss sky130_fd_pr__res_high_po w=0.35 l=4000 $ 4 meg, under 1 pa at the output
xband_filter_cap vdd pgate_quiet sky130_fd_pr__cap_mim_m3_1 w=50 l=50 $ 5 pf to vdd, so the supply does not reach vsg
* Leakage into the 4 meg node moves the band current, so nothing but this switch, with no voltage across
* it, touches pgate_quiet. With en low the switch passes pgate's off level to the outputs.
xband_bypass_n pgate bypass pgate_quiet vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 2k, settles the 5 pf in 10 ns
xband_bypass_p pgate bypass_b pgate_quiet vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ passes the off level near vdd
cw_pgate_quiet pgate_quiet vss 5f

* band outputs, three to itune and one to the pump
xtune0 itune pgate_quiet pcasc vdd vss vtoi_source
xtune1 itune pgate_quiet pcasc vdd vss vtoi_source
xtune2 itune pgate_quiet pcasc vdd vss vtoi_source
xpump iref_cp pgate_quiet pcasc vdd vss vtoi_source

* fine mirror, level-shifted diode as in the band master
xfine_master0 fine_sum fine_gate fine_casc vdd vss vtoi_fine_source
xfine_master1 fine_sum fine_gate fine_casc vdd vss vtoi_fine_source
xfine_master2 fine_sum fine_gate fine_casc vdd vss vtoi_fine_source
xfine_follower vdd fine_sum fine_gate vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ wide, low vgs leaves the fine master its vsd
xfine_sink fine_sink_drain nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nbias unit
xfine_sink_switch fine_gate en fine_sink_drain vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xfine_compensation fine_sum vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 70 ff, keeps the follower loop from peaking at fast
xfine_gate_off fine_gate en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine_sum_off fine_sum enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfine_cascode_upper fine_gate fine_casc vss sky130_fd_pr__res_high_po w=1 l=204 $ same ratio as the band cascode divider
xfine_cascode_lower fine_casc fine_cascode_bottom vss sky130_fd_pr__res_high_po w=1 l=254
xfine_cascode_switch fine_cascode_bottom en vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_fine_sum fine_sum vss 3f
cw_fine_gate fine_gate vss 3f
cw_fine_casc fine_casc vss 2f

* fine outputs, three to itune and one to the pump
xfine_tune0 itune fine_gate fine_casc vdd vss vtoi_fine_source
xfine_tune1 itune fine_gate fine_casc vdd vss vtoi_fine_source
xfine_tune2 itune fine_gate fine_casc vdd vss vtoi_fine_source
xfine_pump iref_cp fine_gate fine_casc vdd vss vtoi_fine_source

* window comparator thresholds, 11 : 14 : 11 units of vdd
xtap0 vdd tap1 vss sky130_fd_pr__res_high_po w=1 l=20
xtap1 tap1 tap2 vss sky130_fd_pr__res_high_po w=1 l=20
xtap2 tap2 tap3 vss sky130_fd_pr__res_high_po w=1 l=20
xtap3 tap3 tap4 vss sky130_fd_pr__res_high_po w=1 l=20
xtap4 tap4 tap5 vss sky130_fd_pr__res_high_po w=1 l=20
xtap5 tap5 tap6 vss sky130_fd_pr__res_high_po w=1 l=20
xtap6 tap6 tap7 vss sky130_fd_pr__res_high_po w=1 l=20
xtap7 tap7 tap8 vss sky130_fd_pr__res_high_po w=1 l=20
xtap8 tap8 tap9 vss sky130_fd_pr__res_high_po w=1 l=20
xtap9 tap9 tap10 vss sky130_fd_pr__res_high_po w=1 l=20
xtap10 tap10 tap_high vss sky130_fd_pr__res_high_po w=1 l=20
xtap11 tap_high tap12 vss sky130_fd_pr__res_high_po w=1 l=20
xtap12 tap12 tap13 vss sky130_fd_pr__res_high_po w=1 l=20
xtap13 tap13 tap14 vss sky130_fd_pr__res_high_po w=1 l=20
xtap14 tap14 tap15 vss sky130_fd_pr__res_high_po w=1 l=20
xtap15 tap15 tap16 vss sky130_fd_pr__res_high_po w=1 l=20
xtap16 tap16 tap17 vss sky130_fd_pr__res_high_po w=1 l=20
xtap17 tap17 tap18 vss sky130_fd_pr__res_high_po w=1 l=20
xtap18 tap18 tap19 vss sky130_fd_pr__res_high_po w=1 l=20
xtap19 tap19 tap20 vss sky130_fd_pr__res_high_po w=1 l=20
xtap20 tap20 tap21 vss sky130_fd_pr__res_high_po w=1 l=20
xtap21 tap21 tap22 vss sky130_fd_pr__res_high_po w=1 l=20
xtap22 tap22 tap23 vss sky130_fd_pr__res_high_po w=1 l=20
xtap23 tap23 tap24 vss sky130_fd_pr__res_high_po w=1 l=20
xtap24 tap24 tap_low vss sky130_fd_pr__res_high_po w=1 l=20
xtap25 tap_low tap26 vss sky130_fd_pr__res_high_po w=1 l=20
xtap26 tap26 tap27 vss sky130_fd_pr__res_high_po w=1 l=20
xtap27 tap27 tap28 vss sky130_fd_pr__res_high_po w=1 l=20
xtap28 tap28 tap29 vss sky130_fd_pr__res_high_po w=1 l=20
xtap29 tap29 tap30 vss sky130_fd_pr__res_high_po w=1 l=20
xtap30 tap30 tap31 vss sky130_fd_pr__res_high_po w=1 l=20
xtap31 tap31 tap32 vss sky130_fd_pr__res_high_po w=1 l=20
xtap32 tap32 tap33 vss sky130_fd_pr__res_high_po w=1 l=20
xtap33 tap33 tap34 vss sky130_fd_pr__res_high_po w=1 l=20
xtap34 tap34 tap35 vss sky130_fd_pr__res_high_po w=1 l=20
xtap35 tap35 tap_bottom vss sky130_fd_pr__res_high_po w=1 l=20
xtap_switch tap_bottom en vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide so its drop moves the taps by well under 1 mv

* comparator bias
xcomparator_sink_upper comparator_sink_mid nbias comparator_sink_drain vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two stacked nbias units, about 10 ua
xcomparator_sink_lower comparator_sink_drain nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcomparator_sink_switch pcomp en comparator_sink_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcomparator_diode pcomp pcomp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as comparator tails
xpcomp_off pcomp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_pcomp pcomp vss 3f

* level shift for the high comparator
xshift_ctrl vdd vctrl shift_ctrl vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched followers
xshift_tap vdd tap_high shift_tap vss sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xshift_ctrl_sink shift_ctrl_mid nbias shift_ctrl_drain vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two stacked nbias units
xshift_ctrl_sink_lower shift_ctrl_drain nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xshift_ctrl_switch shift_ctrl en shift_ctrl_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xshift_tap_sink shift_tap_mid nbias shift_tap_drain vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two stacked nbias units
xshift_tap_sink_lower shift_tap_drain nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xshift_tap_switch shift_tap en shift_tap_mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* window comparators
xlow_comparator vctrl tap_low pcomp en vlow vdd vss vtoi_comparator
xhigh_comparator shift_tap shift_ctrl pcomp en vhigh vdd vss vtoi_comparator

.ends vtoi

.subckt vtoi_sink drain gate switch vss
xswitch drain switch top vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdevice top gate source vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 ua unit
xdegeneration source vss vss sky130_fd_pr__res_high_po w=1 l=121.6 $ 40k, 0.4 v at 10 ua
.ends vtoi_sink

.subckt vtoi_source drain gate casc vdd vss
xdegeneration vdd source vss sky130_fd_pr__res_high_po w=1 l=13.1 $ 4.65k, 0.2 v at code 8
xdevice middle gate source source sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ wide for a low gate voltage
xcascode drain casc middle middle sky130_fd_pr__pfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ own well, no body effect
.ends vtoi_source

.subckt vtoi_fine_source drain gate casc vdd vss
xdegeneration vdd source vss sky130_fd_pr__res_high_po w=1 l=59.3 $ 19.5k, 0.15 v at the mid-scale fine current
xdevice middle gate source source sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ narrow, its vsg sets fine_sum above the fine converter's drain swing
xcascode drain casc middle middle sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ small gate keeps the fine_casc pole above 20 mhz
.ends vtoi_fine_source

.subckt vtoi_flip_unit drain gate vdd vss
xdegeneration vdd source vss sky130_fd_pr__res_high_po w=1 l=26.8 $ 9.1k, 0.2 v at 22 ua to leave the flip copy headroom
xdevice drain gate source source sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends vtoi_flip_unit

.subckt vtoi_comparator minus plus pcomp en out vdd vss
xtail tail pcomp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 ua from the comparator diode
xinput_minus diode_side minus tail tail sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ own well, low vsg at 0.55 v input
xinput_plus raw plus tail tail sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xload_diode diode_side diode_side vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xload_mirror raw diode_side vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xhysteresis diode_side diode_side hysteresis_source vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 10% of the diode, a few mv
xhysteresis_switch hysteresis_source idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xfirst raw asserted vdd vss vtoi_inverter
xsecond asserted idle vdd vss vtoi_inverter
xgate asserted en gated vdd vss vtoi_nand
xdrive gated out vdd vss vtoi_inverter
cw_tail tail vss 2f
cw_diode_side diode_side vss 2f
cw_raw raw vss 2f
cw_asserted asserted vss 2f
.ends vtoi_comparator

.subckt vtoi_inverter in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends vtoi_inverter

.subckt vtoi_change in changed vdd vss
xdelay_resistor in delayed vss sky130_fd_pr__res_high_po w=0.35 l=300 $ 300k into 0.5 pf, about 0.15 us
xdelay_cap delayed vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xfirst in delayed both vdd vss vtoi_nand
xleft in both left vdd vss vtoi_nand
xright delayed both right vdd vss vtoi_nand
xjoin left right changed vdd vss vtoi_nand
cw_delayed delayed vss 2f
.ends vtoi_change

.subckt vtoi_nor a b out vdd vss
xpa middle a vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpb out b middle vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xna out a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb out b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends vtoi_nor

.subckt vtoi_nand3 a b c out vdd vss
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc out c vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna out a upper vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnb upper b lower vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnc lower c vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends vtoi_nand3

.subckt vtoi_nand a b out vdd vss
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna out a stack vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb stack b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends vtoi_nand
