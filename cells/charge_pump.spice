.subckt charge_pump up upb dn dnb iref sel5 sel6 cal vctrl nbias vdd vss

* select and cal logic
xcal_inv_n calb cal vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcal_inv_p calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsel6_inv_n sel6b sel6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsel6_inv_p sel6b sel6 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrim4_nor_p1 trim4_mid sel5 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrim4_nor_p2 trim4 sel6 trim4_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrim4_nor_n1 trim4 sel5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim4_nor_n2 trim4 sel6 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* master, low-voltage cascode
xmaster_cascode iref ncas master_drain vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ as the sink cascode, so master_drain sits within 1 mV of sink_drain
xmaster1 master_drain iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 units, equal to the sink
xmaster2 master_drain iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmaster3 master_drain iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmaster4 master_drain iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmaster5 master_drain iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmaster6 master_drain iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmaster7 master_drain iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmaster8 master_drain iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtrim5 trim5_drain iref vss vss sky130_fd_pr__nfet_01v8 w=1.16 l=1 ad=0.3364 as=0.3364 pd=2.9 ps=2.9 $ +3.1% of master, r = 0.97
xtrim5_switch master_drain sel6b trim5_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrim4 trim4_drain iref vss vss sky130_fd_pr__nfet_01v8 w=1.21 l=1 ad=0.3509 as=0.3509 pd=3 ps=3 $ +3.3% more, r = 0.94
xtrim4_switch master_drain trim4 trim4_drain vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode bias
xpcas_copy1 pcas iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ quarter of the master
xpcas_copy2 pcas iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcas_diode pcas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vsg of cascode plus about 0.2 V
xncas_feed ncas pcas vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches pcas_diode
xncas_diode ncas ncas vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ vgs of cascode plus about 0.25 V

* down sink
xsink1 sink_drain iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 8 units
xsink2 sink_drain iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink3 sink_drain iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink4 sink_drain iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink5 sink_drain iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink6 sink_drain iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink7 sink_drain iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink8 sink_drain iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_cascode down_steer ncas sink_drain vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ w/l 32, vdsat 0.1 V at 43 uA; l = 0.5 for a gm/gds near 90
xdown_switch pump dn down_steer vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 5 fF of gate
xdown_dummy_switch dummy dnb down_steer vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* up source
xsource1 source_drain pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 8 units
xsource2 source_drain pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsource3 source_drain pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsource4 source_drain pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsource5 source_drain pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsource6 source_drain pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsource7 source_drain pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsource8 source_drain pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xsource_cascode up_steer pcas source_drain vdd sky130_fd_pr__pfet_01v8 w=64 l=0.5 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ four times the sink cascode for the pfet mobility, vdsat 0.11 V
xup_switch pump upb up_steer vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 10 fF of gate
xup_dummy_switch dummy up up_steer vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* output gates
xoutput_gate_n vctrl calb pump vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xoutput_gate_p vctrl cal pump vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ carries the top of the window
xdummy_gate_n dummy cal pump vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xdummy_gate_p dummy calb pump vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* replica, quarter scale
xreplica_source1 replica_source_drain pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2 units
xreplica_source2 replica_source_drain pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xreplica_source_cascode replica_up pcas replica_source_drain vdd sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ quarter of the source cascode, same current density
xreplica_up_switch replica vss replica_up vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreplica_down_switch replica vdd replica_down vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xreplica_sink_cascode replica_down ncas replica_sink_drain vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ quarter of the sink cascode, same current density
xreplica_sink1 replica_sink_drain iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 units
xreplica_sink2 replica_sink_drain iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xreplica_load replica replica_tap vss sky130_fd_pr__res_high_po w=1 l=600 $ lowers the replica node pole
* return the load to dummy while cal is high, so the servo offset current stays off vctrl
xload_gate_n vctrl calb replica_tap vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_gate_p vctrl cal replica_tap vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_dummy_gate_n dummy cal replica_tap vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_dummy_gate_p dummy calb replica_tap vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pgate feed and servo
xfixed_feed1 fixed_drain iref vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=1 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ 0.8 of a quarter, servo adds the rest
xfixed_feed2 fixed_drain iref vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
xfixed_cascode pgate ncas fixed_drain vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half the sink cascode for 9 uA on the same ncas, vdsat 0.08 V
xcontrol pgate control vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, keeps the servo output mid-rail
xpgate_diode1 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2 units
xpgate_diode2 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xcontrol_cap control_zero vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36 $ dominant pole of the servo
xcontrol_zero control control_zero vss sky130_fd_pr__res_high_po w=1 l=27 $ zero near crossover, lifts the margin
xservo vctrl replica control nbias ptail vdd vss charge_pump_amp

* dummy buffer
xdummy_cap dummy vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ holds dummy through steering edges
xbuffer vctrl dummy dummy nbias ptail vdd vss charge_pump_buffer

* amplifier pfet tail bias
xptail_sink ptail nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nbias unit
xptail_diode ptail ptail vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ pfet unit

* wire loads
cw_iref iref vss 3f
cw_master_drain master_drain vss 2f
cw_pcas pcas vss 3f
cw_ncas ncas vss 4f
cw_sink_drain sink_drain vss 3f
cw_down_steer down_steer vss 2f
cw_source_drain source_drain vss 4f
cw_up_steer up_steer vss 2f
cw_pump pump vss 3f
cw_dummy dummy vss 4f
cw_pgate pgate vss 5f
cw_replica replica vss 2f
cw_control control vss 2f
cw_ptail ptail vss 3f
cw_calb calb vss 3f
cw_replica_tap replica_tap vss 1f
cw_sel6b sel6b vss 1f
cw_trim4 trim4 vss 1f
.ends charge_pump

.subckt charge_pump_amp inp inn out nbias ptail vdd vss
* nfet pair
xtail_n1 tail_n nbias tail_n_stack1 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 4 units stacked, quarter current
xtail_n2 tail_n_stack1 nbias tail_n_stack2 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail_n3 tail_n_stack2 nbias tail_n_stack3 vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail_n4 tail_n_stack3 nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinput_n1 load_n inp tail_n vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion, low offset
xinput_n2 out inn tail_n vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xload_p1 load_n load_n vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ pfet unit
xload_p2 out load_n vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* pfet pair, covers the low end
xtail_p1 tail_p ptail tail_p_stack1 vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 4 units stacked, quarter current
xtail_p2 tail_p_stack1 ptail tail_p_stack2 vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail_p3 tail_p_stack2 ptail tail_p_stack3 vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail_p4 tail_p_stack3 ptail vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xinput_p1 load_p inp tail_p tail_p sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ own well, no body effect
xinput_p2 out inn tail_p tail_p sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xload_n1 load_p load_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_n2 out load_p vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

cw_tail_n tail_n vss 2f
cw_tail_p tail_p vss 2f
cw_out out vss 2f
.ends charge_pump_amp

.subckt charge_pump_buffer inp inn out nbias ptail vdd vss
* nfet pair
xtail_n1 tail_n nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ nbias unit
xtail_n2 tail_n nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtail_n3 tail_n nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xinput_n1 load_n inp tail_n vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ weak inversion, low offset
xinput_n2 out inn tail_n vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xload_p1 load_n load_n vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ wide, lifts load_n for high common mode
xload_p2 out load_n vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=1 ad=18.56 as=18.56 pd=128.58 ps=128.58

* pfet pair, covers the low end
xtail_p1 tail_p ptail vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ pfet unit
xtail_p2 tail_p ptail vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtail_p3 tail_p ptail vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xinput_p1 load_p inp tail_p tail_p sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ own well, no body effect
xinput_p2 out inn tail_p tail_p sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xload_n1 load_p load_p vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xload_n2 out load_p vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

cw_tail_n tail_n vss 2f
cw_tail_p tail_p vss 2f
cw_out out vss 2f
.ends charge_pump_buffer
