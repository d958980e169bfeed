* dfe_sel: loop-unrolled one-tap DFE selection and retiming to ck0

* ck180 is used as the complement of ck0 in every latch, so no local clock
* inverters add skew between the two phases. The decision latches take both from
* two matched inverter pairs instead, which delay them alike.

.subckt dfe_sel_inv a y vdd vss wn=0.42 wp=0.84
Xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nf=1
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nf=1
cw_y y vss 2f
.ends

* y = not(s1 d1 + s2 d2), with the late inputs d1 and d2 next to the output
.subckt dfe_sel_aoi22 s1 d1 s2 d2 y vdd vss wn=0.84 wp=1.68
Xn1 y d1 n1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nf=1
Xn2 n1 s1 vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nf=1
Xn3 y d2 n2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nf=1
Xn4 n2 s2 vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nf=1
Xp1 p1 s1 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nf=1
Xp2 p1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nf=1
Xp3 y s2 p1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nf=1
Xp4 y d2 p1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nf=1
cw_y y vss 2f
.ends

* static inverting latch, transparent while g is high (qb = not d, x = d)
.subckt dfe_sel_latch d g gb qb x vdd vss wt=0.84 wn=0.84 wp=1.68
Xtn d g x vss sky130_fd_pr__nfet_01v8 w={wt} l=0.15 ad={wt*0.29} as={wt*0.29} pd={2*(wt+0.29)} ps={2*(wt+0.29)} nf=1
Xtp d gb x vdd sky130_fd_pr__pfet_01v8 w={wt} l=0.15 ad={wt*0.29} as={wt*0.29} pd={2*(wt+0.29)} ps={2*(wt+0.29)} nf=1
Xforward x qb vdd vss dfe_sel_inv wn={wn} wp={wp}
* keeper, a minimum clocked inverter so that the input gate overrides it at once
Xkp1 k1 qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
Xkp2 x g k1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
Xkn2 x gb k2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
Xkn1 k2 qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
cw_x x vss 2f
.ends

* mux latch: x = not(s1 d1 + s2 d2) while g is high and held while g is low, qb = not x
* The clock devices sit in the AOI stacks instead of a pass gate after the mux,
* which takes one stage out of the loop.
.subckt dfe_sel_muxlatch s1 d1 s2 d2 g gb qb x vdd vss
Xn1 x d1 n1 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ late data next to x
Xn2 n1 s1 nc vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
Xn3 x d2 n2 vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
Xn4 n2 s2 nc vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
Xnc nc g vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ shared by both legs
Xpc pc gb vdd vdd sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1 $ three-high pfet stack, sized for the rising x
Xp1 p1 s1 pc vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
Xp2 p1 d1 pc vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
Xp3 x s2 p1 vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
Xp4 x d2 p1 vdd sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
Xforward x qb vdd vss dfe_sel_inv wn=1.0 wp=2.0 $ drives a select pair and a slave latch
Xkp1 k1 qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1 $ minimum keeper
Xkp2 x g k1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
Xkn2 x gb k2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
Xkn1 k2 qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
cw_x x vss 2f
.ends

* rising-edge flip-flop on c, with cb its complement; q follows d
.subckt dfe_sel_dff d c cb q vdd vss
Xmaster d cb c m mx vdd vss dfe_sel_latch
Xslave m c cb q sx vdd vss dfe_sel_latch
.ends

.subckt dfe_sel ep en op on mp force0 force1 ck0 ck180 de do dm vdd vss

* delayed clocks for the decision latches
* The decision latches close about 170 ps after the falling ck0 or ck180 at ss, so a slicer
* that resolves a 1 mV input late is still taken. Their slaves stay on ck0 and ck180, which
* only adds to their hold time, and the outputs still change shortly after the rising ck0.
Xck0_first ck0 ck0_mid vdd vss dfe_sel_inv wn=0.42 wp=0.84 $ small, sets most of the delay
Xck0_second ck0_mid ck0_late vdd vss dfe_sel_inv wn=1.5 wp=3.0 $ three mux latches, about 25 fF
Xck180_first ck180 ck180_mid vdd vss dfe_sel_inv wn=0.42 wp=0.84
Xck180_second ck180_mid ck180_late vdd vss dfe_sel_inv wn=1.5 wp=3.0
Xbalance vdd ck0_late vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ the monitor latch puts 4 um more gate on ck180_late
cw_ck0_late ck0_late vss 3f
cw_ck180_late ck180_late vss 3f

* force decode
Xforce1b force1 force1b vdd vss dfe_sel_inv wn=0.42 wp=0.84 $ static
Xforce0b force0 force0b vdd vss dfe_sel_inv wn=0.42 wp=0.84 $ static

* even decision, selected by the last odd one
* The selects come straight from both nodes of the odd latch (x is the inverse
* of do_l), so the loop sees one gate between a decision and the next mux.
Xsel_even force1 force0b force1b do_x sel_even vdd vss dfe_sel_aoi22 wn=1.0 wp=2.0 $ drives a mux leg
Xselb_even force1 force0 force1b do_l selb_even vdd vss dfe_sel_aoi22 wn=1.0 wp=2.0 $ drives a mux leg
Xlatch_even sel_even ep selb_even en ck0_late ck180_late de_l de_x vdd vss dfe_sel_muxlatch

* odd decision, selected by the even latch
Xsel_odd force1 force0b force1b de_x sel_odd vdd vss dfe_sel_aoi22 wn=1.0 wp=2.0
Xselb_odd force1 force0 force1b de_l selb_odd vdd vss dfe_sel_aoi22 wn=1.0 wp=2.0
Xlatch_odd sel_odd op selb_odd on ck180_late ck0_late do_l do_x vdd vss dfe_sel_muxlatch

* monitor, through the same stages as the even decision
* The mux latch with one leg always on gives mp the load and the delay that ep sees.
Xlatch_mon vdd mp vss vss ck0_late ck180_late dm_l dm_x vdd vss dfe_sel_muxlatch

* retiming to ck0
* The even, odd and monitor latches act as the masters of the first flops. A
* separate master in the same phase would add its setup time to the loop.
Xslave_even de_l ck180 ck0 e1b e1x vdd vss dfe_sel_latch $ default sizes, half a cycle to settle
Xslave_mon dm_l ck180 ck0 m1b m1x vdd vss dfe_sel_latch
Xslave_odd do_l ck0 ck180 o2b o2x vdd vss dfe_sel_latch
Xff_even e1b ck0 ck180 e2b vdd vss dfe_sel_dff $ default sizes, a whole cycle to settle
Xff_mon m1b ck0 ck180 m2b vdd vss dfe_sel_dff

* output drivers, 25 fF each
Xde e2b de vdd vss dfe_sel_inv wn=1.26 wp=2.52
Xdo o2b do vdd vss dfe_sel_inv wn=1.26 wp=2.52
Xdm m2b dm vdd vss dfe_sel_inv wn=1.26 wp=2.52

* clock spines
cw_ck0 ck0 vss 5f
cw_ck180 ck180 vss 5f
.ends
