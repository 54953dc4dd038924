.subckt divider clk sel5 sel6 fb vdd vss

* ratio decode
xsel6_inv sel6 sel6_bar vdd vss divider_inv wn=0.42 wp=0.84 $ static, minimum
xsel_nor_p1 sel_mid sel5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xsel_nor_p2 sel_nor sel6 sel_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xsel_nor_n1 sel_nor sel5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xsel_nor_n2 sel_nor sel6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ static, minimum
xsel56_inv sel_nor sel56 vdd vss divider_inv wn=0.42 wp=0.84 $ static, minimum

* flop a, ratio feedback
* next a is not b (by 4), not (b or c) (by 5) or not c (by 6). sel6 wins when both
* selects are high.
xa_clk a_next clk a_up1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 3-stack, must rise within clk low
xa_pb a_up1 b a_up2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as a_clk
xa_ps a_up1 sel6_bar a_up2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as a_clk
xa_pc a_up2 c vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as a_clk
xa_pm a_up2 sel56 vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as a_clk
xa_nb a_next b a_dn1 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ 2-stack, light load on b and c
xa_ns a_dn1 sel6_bar vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as a_nb
xa_nc a_next c a_dn2 vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as a_nb
xa_nm a_dn2 sel56 vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as a_nb
xa_latch clk a_next a vdd vss divider_latch
xa_inv a a_bar vdd vss divider_inv wn=0.65 wp=1.3 $ small, keeps a light

* flop b, follows a
xb_clk b_next clk b_up vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2-stack, one input
xb_pa b_up a_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as b_clk
xb_na b_next a_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, one device
xb_latch clk b_next b vdd vss divider_latch

* flop c, stored inverted
* next c is b and (a or c) rather than b alone, which sends the unused states
* 010 and 101 of the by-6 ring back into the count.
xc_clk c_next clk c_up1 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 3-stack, as flop a
xc_pb c_up1 b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as c_clk
xc_pa c_up1 a c_up2 vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as c_clk
xc_pc c_up2 c vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ as c_clk
xc_nb c_next b c_dn vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ 2-stack, as flop a
xc_na c_dn a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as c_nb
xc_nc c_dn c vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ as c_nb
xc_latch clk c_next c_bar vdd vss divider_latch
xc_inv c_bar c vdd vss divider_inv wn=0.65 wp=1.3 $ as a_inv

* retime flop, follows a
xr_clk retime_next clk retime_up vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as flop b
xr_pa retime_up a_bar vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as flop b
xr_na retime_next a_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as flop b
xr_latch clk retime_next retimed vdd vss divider_latch

* output buffer
xfb_inv1 retimed fb_bar vdd vss divider_inv wn=0.65 wp=1.3 $ small, keeps retimed light
xfb_inv2 fb_bar fb vdd vss divider_inv wn=1.3 wp=2.6 $ taper 2, 15 fF of pfd and logic

* wire loads
cw_a a vss 3f
cw_a_bar a_bar vss 2f
cw_b b vss 3f
cw_c c vss 3f
cw_c_bar c_bar vss 1f
cw_a_next a_next vss 1f
cw_b_next b_next vss 1f
cw_c_next c_next vss 1f
cw_retime_next retime_next vss 1f
cw_retimed retimed vss 1f
cw_fb_bar fb_bar vss 1f
cw_sel6_bar sel6_bar vss 2f
cw_sel_nor sel_nor vss 1f
cw_sel56 sel56 vss 2f

.ends divider

.subckt divider_latch clk d q vdd vss

* precharged stage
xpre eval clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 $ precharges eval within clk low
xeval_d eval d eval_mid vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 2.4x out_n, ends the q dip early
xeval_clk eval_mid clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as eval_d

* clocked output stage
xout_p q eval vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ drives up to four gates
xout_n q eval out_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, q dips while eval falls
xout_clk out_mid clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as out_n

cw_eval eval vss 1f

.ends divider_latch

.subckt divider_inv in out vdd vss wn=0.65 wp=1.3
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
.ends divider_inv
