.subckt pfd ref fb up upb dn dnb vdd vss

* input inverters, rising edges active
xref_inv ref ref_n vdd vss pfd_inv wn=1 wp=2 $ unit, light load on the reference
xfb_inv fb fb_n vdd vss pfd_inv wn=1 wp=2 $ identical to ref path

* up side latches
xup_arm ref_n up_n up_arm vdd vss pfd_nand2 wn=1.5 wp=2 $ 2-stack, balanced edges
xup_hold up_arm up_clear up_hold vdd vss pfd_nand2 wn=1.5 wp=2 $ as up_arm
xup_clear up_hold reset_n up_clear vdd vss pfd_nand2 wn=1.5 wp=2 $ as up_arm
xup_out up_arm up_hold reset_n up_n vdd vss pfd_nand3 wn=4.5 wp=6 wpc=9 $ 3-stack, the reset pfet widest for a fast release

* dn side latches
xdn_arm fb_n dn_n dn_arm vdd vss pfd_nand2 wn=1.5 wp=2 $ mirror of up side
xdn_hold dn_arm dn_clear dn_hold vdd vss pfd_nand2 wn=1.5 wp=2 $ mirror of up side
xdn_clear dn_hold reset_n dn_clear vdd vss pfd_nand2 wn=1.5 wp=2 $ mirror of up side
xdn_out dn_arm dn_hold reset_n dn_n vdd vss pfd_nand3 wn=4.5 wp=6 wpc=9 $ mirror of up side

* reset detection
xup_fired up_arm up_hold up_fired_n vdd vss pfd_nand2 wn=1.5 wp=1 $ small load on the latch nodes
xdn_fired dn_arm dn_hold dn_fired_n vdd vss pfd_nand2 wn=1.5 wp=1 $ mirror of up_fired
xreset up_fired_n dn_fired_n reset vdd vss pfd_nor2 wn=1 wp=3 $ two swapped stacks, same delay from either side
xdelay1 reset delay1 vdd vss pfd_inv wn=1.5 wp=3 $ 1.5x unit, reset width 156 to 238 ps over the corners
xdelay2 delay1 delay2 vdd vss pfd_inv wn=3 wp=6 $ 3x unit, taper into reset_drive
xreset_drive delay2 reset_n vdd vss pfd_inv wn=6 wp=12 $ 6x unit, 34 um of gates at fanout 2

* up outputs
xup_pass up_n up_pass vdd vss pfd_pass wn=1 wp=1.5 $ wider pfet passes the rising up_n in step with up_split
xup_split up_n up_split vdd vss pfd_inv wn=0.8 wp=2.4 $ matched to up_pass delay
xup_drive up_pass up vdd vss pfd_inv wn=1.75 wp=4 $ 15 fF of pump and logic, nfet sized so that up falls as upb rises
xupb_drive up_split upb vdd vss pfd_inv wn=1.4 wp=3.5 $ 10 fF of pump gates, edges matched to up

* dn outputs
xdn_pass dn_n dn_pass vdd vss pfd_pass wn=1 wp=1.5 $ mirror of up outputs
xdn_split dn_n dn_split vdd vss pfd_inv wn=0.8 wp=2.4 $ mirror of up outputs
xdn_drive dn_pass dn vdd vss pfd_inv wn=1.75 wp=4 $ mirror of up outputs
xdnb_drive dn_split dnb vdd vss pfd_inv wn=1.4 wp=3.5 $ mirror of up outputs

* wire loads
cw_up_arm up_arm vss 2f
cw_up_hold up_hold vss 2f
cw_up_n up_n vss 2f
cw_dn_arm dn_arm vss 2f
cw_dn_hold dn_hold vss 2f
cw_dn_n dn_n vss 2f
cw_reset_n reset_n vss 3f
.ends

.subckt pfd_inv in out vdd vss wn=1 wp=2 l=0.15
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt pfd_pass in out vdd vss wn=1 wp=1
xn out vdd in vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp out vss in vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt pfd_nand2 a b out vdd vss wn=1.5 wp=2
xna out a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

.subckt pfd_nand3 a b c out vdd vss wn=4.5 wp=6 wpc=6
xna out a mid1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpc out c vdd vdd sky130_fd_pr__pfet_01v8 w={wpc} l=0.15 ad={0.29*wpc} as={0.29*wpc} pd={2*(wpc+0.29)} ps={2*(wpc+0.29)}
.ends

.subckt pfd_nor2 a b out vdd vss wn=1 wp=3
* stacks in swapped order
xna out a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb out b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa1 mid1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb1 out b mid1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb2 mid2 b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpa2 out a mid2 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends
