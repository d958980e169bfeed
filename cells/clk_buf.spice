* clk_buf: ck0 and ck180 trees from the bench clocks

.subckt clk_buf_inv a y vdd vss wn=0.42 wp=0.84
Xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nf=1
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nf=1
cw_y y vss 2f
.ends

.subckt clk_buf ckin0 ckin180 ck0 ck180 vdd vss

* ck0 chain, about 160 fF at the end
X0a ckin0 a1 vdd vss clk_buf_inv wn=0.64 wp=1.26 $ small load behind the 50 ohm source
X0b a1 a2 vdd vss clk_buf_inv wn=1.26 wp=2.52
X0c a2 a3 vdd vss clk_buf_inv wn=3.0 wp=7.5
X0d a3 ck0 vdd vss clk_buf_inv wn=7.0 wp=19.0 $ three slicers, dfe_sel, three deser, clk_div, route

* ck180 chain, about 125 fF at the end
X1a ckin180 b1 vdd vss clk_buf_inv wn=0.64 wp=1.26
X1b b1 b2 vdd vss clk_buf_inv wn=1.26 wp=2.52
X1c b2 b3 vdd vss clk_buf_inv wn=3.0 wp=7.5
X1d b3 ck180 vdd vss clk_buf_inv wn=5.0 wp=13.5 $ two slicers, dfe_sel, route

* cross-coupling
* Weak inverters between the two chains pull their edges into opposite
* phase, which trims skew and duty error carried in from the inputs.
Xab2 a2 b2 vdd vss clk_buf_inv wn=0.42 wp=0.84
Xba2 b2 a2 vdd vss clk_buf_inv wn=0.42 wp=0.84
Xab3 a3 b3 vdd vss clk_buf_inv wn=0.84 wp=1.68
Xba3 b3 a3 vdd vss clk_buf_inv wn=0.84 wp=1.68

cw_ckin0 ckin0 vss 2f
cw_ckin180 ckin180 vss 2f
.ends
