* dfe_sel: loop-unrolled one-tap DFE selection and retiming to ck0

* ck180 is used as the complement of ck0 in every latch, so no local clock
* inverters add skew between the two phases.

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
Xp2 p1 s2 vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nf=1
Xp3 y d1 p1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nf=1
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

* rising-edge flip-flop on c, with cb its complement; q follows d
.subckt dfe_sel_dff d c cb q vdd vss
Xmaster d cb c m mx vdd vss dfe_sel_latch
Xslave m c cb q sx vdd vss dfe_sel_latch
.ends

.subckt dfe_sel ep en op on mp force0 force1 ck0 ck180 de do dm vdd vss

* force decode
Xforce1b force1 force1b vdd vss dfe_sel_inv wn=0.42 wp=0.84
Xforce0b force0 force0b vdd vss dfe_sel_inv wn=0.42 wp=0.84

* even decision, selected by the last odd one
* The selects come straight from both nodes of the odd latch (x is the inverse
* of do_l), so the loop sees one gate between a decision and the next mux.
Xsel_even force1 force0b force1b do_x sel_even vdd vss dfe_sel_aoi22 wn=1.0 wp=2.0 $ drives a mux leg
Xselb_even force1 force0 force1b do_l selb_even vdd vss dfe_sel_aoi22 wn=1.0 wp=2.0 $ drives a mux leg
Xmux_even sel_even ep selb_even en muxb_even vdd vss dfe_sel_aoi22 wn=1.0 wp=2.0 $ fast edge into the loop latch
Xlatch_even muxb_even ck0 ck180 de_l de_x vdd vss dfe_sel_latch wt=1.0 wn=1.0 wp=2.0 $ drives the odd select and a latch

* odd decision, selected by the even latch
Xsel_odd force1 force0b force1b de_x sel_odd vdd vss dfe_sel_aoi22 wn=1.0 wp=2.0
Xselb_odd force1 force0 force1b de_l selb_odd vdd vss dfe_sel_aoi22 wn=1.0 wp=2.0
Xmux_odd sel_odd op selb_odd on muxb_odd vdd vss dfe_sel_aoi22 wn=1.0 wp=2.0
Xlatch_odd muxb_odd ck180 ck0 do_l do_x vdd vss dfe_sel_latch wt=1.0 wn=1.0 wp=2.0

* monitor, through the same stages as the even decision
Xmon_in mp monb vdd vss dfe_sel_inv wn=0.5 wp=1.0 $ same load on mp as the mux gives ep
Xlatch_mon monb ck0 ck180 dm_l dm_x vdd vss dfe_sel_latch wt=1.0 wn=1.0 wp=2.0

* retiming to ck0
* The even, odd and monitor latches are the masters of the first flops, so the
* retiming adds no setup time to the loop; a separate master in the same phase
* would (see doc/failures/dfe_sel-retime-setup.md).
Xslave_even de_l ck180 ck0 e1b e1x vdd vss dfe_sel_latch
Xslave_mon dm_l ck180 ck0 m1b m1x vdd vss dfe_sel_latch
Xslave_odd do_l ck0 ck180 o2b o2x vdd vss dfe_sel_latch
Xff_even e1b ck0 ck180 e2b vdd vss dfe_sel_dff
Xff_mon m1b ck0 ck180 m2b vdd vss dfe_sel_dff

* output drivers, 25 fF each
Xde e2b de vdd vss dfe_sel_inv wn=1.26 wp=2.52
Xdo o2b do vdd vss dfe_sel_inv wn=1.26 wp=2.52
Xdm m2b dm vdd vss dfe_sel_inv wn=1.26 wp=2.52

* clock spines
cw_ck0 ck0 vss 5f
cw_ck180 ck180 vss 5f
.ends
