* deser: 1:4 shift register on ck, parallel load on clk_word

.subckt deser_inv a y vdd vss wn=0.42 wp=0.84
Xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nf=1
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nf=1
cw_y y vss 2f
.ends

* static inverting latch, transparent while g is high (qb = not d)
.subckt deser_latch d g gb qb vdd vss
Xtn d g x vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1
Xtp d gb x vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 nf=1
Xforward x qb vdd vss deser_inv wn=0.64 wp=1.26
* keeper, a minimum clocked inverter so that the input gate overrides it at once
Xkp1 k1 qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
Xkp2 x g k1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
Xkn2 x gb k2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
Xkn1 k2 qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
cw_x x vss 2f
.ends

* rising-edge flip-flop on c, with cb its complement; q follows d
.subckt deser_dff d c cb q vdd vss
Xmaster d cb c m vdd vss deser_latch
Xslave m c cb q vdd vss deser_latch
.ends

.subckt deser d ck clk_word q0 q1 q2 q3 vdd vss

* local clocks
Xck_b ck ckb vdd vss deser_inv wn=0.84 wp=1.68 $ eight latch gates
Xck_i ckb cki vdd vss deser_inv wn=0.84 wp=1.68
Xword_b clk_word wordb vdd vss deser_inv wn=0.84 wp=1.68 $ twelve latch gates
Xword_i wordb wordi vdd vss deser_inv wn=0.84 wp=1.68

* shift register, s0 newest
Xshift0 d cki ckb s0 vdd vss deser_dff
Xshift1 s0 cki ckb s1 vdd vss deser_dff
Xshift2 s1 cki ckb s2 vdd vss deser_dff
Xshift3 s2 cki ckb s3 vdd vss deser_dff

* parallel load on the rising clk_word, q0 oldest
Xload0 s3 wordi wordb w0 vdd vss deser_dff
Xload1 s2 wordi wordb w1 vdd vss deser_dff
Xload2 s1 wordi wordb w2 vdd vss deser_dff
Xload3 s0 wordi wordb w3 vdd vss deser_dff

* output latches, open while clk_word is low
* The word is loaded on the rising clk_word but leaves on the falling one, so
* q stays put for 2 ns on either side of the edge that the logic samples on.
Xhold0 w0 wordb wordi q0b vdd vss deser_latch
Xhold1 w1 wordb wordi q1b vdd vss deser_latch
Xhold2 w2 wordb wordi q2b vdd vss deser_latch
Xhold3 w3 wordb wordi q3b vdd vss deser_latch
Xq0 q0b q0 vdd vss deser_inv wn=0.84 wp=1.68 $ 25 fF of logic pin and route
Xq1 q1b q1 vdd vss deser_inv wn=0.84 wp=1.68
Xq2 q2b q2 vdd vss deser_inv wn=0.84 wp=1.68
Xq3 q3b q3 vdd vss deser_inv wn=0.84 wp=1.68

* clock spines
cw_cki cki vss 3f
cw_ckb ckb vss 3f
cw_wordi wordi vss 4f
cw_wordb wordb vss 4f
.ends
