.subckt loop_filter vcp vctrl cal vdd vss

* r1, zero resistor
xr1_1 vcp r1_1 vss sky130_fd_pr__res_high_po w=1.41 l=16.16 $ 4k unit, four in series
xr1_2 r1_1 r1_2 vss sky130_fd_pr__res_high_po w=1.41 l=16.16 $ 4k unit
xr1_3 r1_2 r1_3 vss sky130_fd_pr__res_high_po w=1.41 l=16.16 $ 4k unit
xr1_4 r1_3 plate vss sky130_fd_pr__res_high_po w=1.41 l=16.16 $ 4k unit

* c1, 28 pf in eight plates
* The bottom plate (c1) of every mim goes to vss, so its own unmodelled parasitic is shorted.
xc1_1 plate vss sky130_fd_pr__cap_mim_m3_1 w=41.68 l=41.68 $ 3.5 pf, one eighth of c1
xc1_2 plate vss sky130_fd_pr__cap_mim_m3_1 w=41.68 l=41.68 $ 3.5 pf
xc1_3 plate vss sky130_fd_pr__cap_mim_m3_1 w=41.68 l=41.68 $ 3.5 pf
xc1_4 plate vss sky130_fd_pr__cap_mim_m3_1 w=41.68 l=41.68 $ 3.5 pf
xc1_5 plate vss sky130_fd_pr__cap_mim_m3_1 w=41.68 l=41.68 $ 3.5 pf
xc1_6 plate vss sky130_fd_pr__cap_mim_m3_1 w=41.68 l=41.68 $ 3.5 pf
xc1_7 plate vss sky130_fd_pr__cap_mim_m3_1 w=41.68 l=41.68 $ 3.5 pf
xc1_8 plate vss sky130_fd_pr__cap_mim_m3_1 w=41.68 l=41.68 $ 3.5 pf

* c2 at the pump node
xc2 vcp vss sky130_fd_pr__cap_mim_m3_1 w=10.69 l=10.69 $ 235 ff, the pump adds 0.25 pf and the resistors and switches the rest

* r3 and c3, third pole
xr3_1 vcp r3_1 vss sky130_fd_pr__res_high_po w=1.41 l=16.16 $ 4k unit, five in series
xr3_2 r3_1 r3_2 vss sky130_fd_pr__res_high_po w=1.41 l=16.16 $ 4k unit
xr3_3 r3_2 r3_3 vss sky130_fd_pr__res_high_po w=1.41 l=16.16 $ 4k unit
xr3_4 r3_3 r3_4 vss sky130_fd_pr__res_high_po w=1.41 l=16.16 $ 4k unit
xr3_5 r3_4 vctrl vss sky130_fd_pr__res_high_po w=1.41 l=16.16 $ 4k unit
xc3 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=11.32 l=11.32 $ 263 ff, with r3 parasitic and 30 ff of v-to-i gives 0.3 pf

* cal complement
xinv_n calb cal vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, drives 3 um of tg pfet
xinv_p calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2x nfet

* precharge divider
* 10k total gives 2.5k from mid, about 3.4k with the c1 switch, so 0.1 us on 29 pf and eight time
* constants in 0.8 us, while it draws vdd/10k (180 ua) only with cal high.
* Only the bottom leg is switched. With cal low mid rises to vdd, which holds the tg nfets at negative vgs.
xdivider_top vdd mid vss sky130_fd_pr__res_high_po w=2.85 l=42.64 $ 5k, wide for about 1 mv of vdd/2 mismatch
xdivider_bottom mid tail vss sky130_fd_pr__res_high_po w=2.85 l=42.46 $ 5k less the 20 ohm of the switch
xswitch_1 tail cal vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ four in parallel, 20 ohm at typical
xswitch_2 tail cal vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 um unit
xswitch_3 tail cal vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 um unit
xswitch_4 tail cal vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 um unit

* precharge switches
* The pfets are nearly off at mid rail and only help near the rails. They are long because a short pfet
* at vsg = 0 leaks a few na per um at 125 c.
xplate_n mid cal plate vss sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 1.5k at slow, sets the time constant
xplate_p mid calb plate vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for leakage
xvcp_n mid cal vcp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, r1 also charges vcp
xvcp_p mid calb vcp vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for leakage

* wiring
cw_plate plate vss 5f
cw_mid mid vss 3f
cw_tail tail vss 2f
cw_calb calb vss 2f
.ends loop_filter
