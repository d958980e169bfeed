* clk_div: divide ck0 by 2 and 4 on its falling edge

.subckt clk_div_inv a y vdd vss wn=0.42 wp=0.84
Xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nf=1
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nf=1
.ends

.subckt clk_div ck0 rst ck500 clk_word vdd vss
Xi1 ck0 ckb vdd vss clk_div_inv wn=0.42 wp=0.84
cw_ckb ckb vss 2f
.ends
