* clk_div: ck0 divided by 2 and 4, a synchronous counter on the falling ck0

.subckt clk_div_inv a y vdd vss wn=0.42 wp=0.84
Xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)} nf=1
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)} nf=1
cw_y y vss 2f
.ends

.subckt clk_div_nor2 a b y vdd vss
Xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
Xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
Xpa pm a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1 $ two in series
Xpb y b pm vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
cw_y y vss 2f
.ends

* y = not(a1 a2 + b1 b2)
.subckt clk_div_aoi22 a1 a2 b1 b2 y vdd vss
Xna1 y a1 na vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1 $ two in series
Xna2 na a2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
Xnb1 y b1 nb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
Xnb2 nb b2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nf=1
Xpa1 pm a1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
Xpa2 pm a2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
Xpb1 y b1 pm vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
Xpb2 y b2 pm vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 nf=1
cw_y y vss 2f
.ends

* static inverting latch, transparent while g is high (qb = not d)
.subckt clk_div_latch d g gb qb vdd vss wt=0.64 wn=0.64 wp=1.26
Xtn d g x vss sky130_fd_pr__nfet_01v8 w={wt} l=0.15 ad={wt*0.29} as={wt*0.29} pd={2*(wt+0.29)} ps={2*(wt+0.29)} nf=1
Xtp d gb x vdd sky130_fd_pr__pfet_01v8 w={wt} l=0.15 ad={wt*0.29} as={wt*0.29} pd={2*(wt+0.29)} ps={2*(wt+0.29)} nf=1
Xforward x qb vdd vss clk_div_inv wn={wn} wp={wp}
* keeper, a minimum clocked inverter so that the input gate overrides it at once
Xkp1 k1 qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
Xkp2 x g k1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
Xkn2 x gb k2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
Xkn1 k2 qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nf=1
cw_x x vss 2f
.ends

* rising-edge flip-flop on c, with cb its complement; q follows d
.subckt clk_div_dff d c cb q vdd vss
Xmaster d cb c m vdd vss clk_div_latch
Xslave m c cb q vdd vss clk_div_latch wt=1.0 wn=1.5 wp=3.0 $ drives an output driver
.ends

.subckt clk_div ck0 rst ck500 clk_word vdd vss

* counter clock, inverted so that clk_word rises between two rising ck0 edges
* ck0 itself is the complement, so the slave's pfet opens on the falling ck0
* with no inverter delay. The race through both latches needs the next-state
* logic to move within one inverter delay, and it takes far longer.
Xckn ck0 ckn vdd vss clk_div_inv wn=1.0 wp=2.0 $ four latch gates

* The flops hold the inverse of each count bit, so that one inverter drives
* each output and clk_word follows the falling ck0 as closely as it can.

* divide by two
Xhalf half_n half vdd vss clk_div_inv
Xnext_half half rst next_half vdd vss clk_div_nor2
Xnext_half_n next_half next_half_n vdd vss clk_div_inv
Xff_half next_half_n ckn ck0 half_n vdd vss clk_div_dff

* divide by four, toggles when half is high
Xquarter quarter_n quarter vdd vss clk_div_inv
Xsame half quarter_n half_n quarter same vdd vss clk_div_aoi22
Xnext_quarter same rst next_quarter vdd vss clk_div_nor2
Xnext_quarter_n next_quarter next_quarter_n vdd vss clk_div_inv
Xff_quarter next_quarter_n ckn ck0 quarter_n vdd vss clk_div_dff

* output drivers
Xck500 half_n ck500 vdd vss clk_div_inv wn=1.0 wp=2.0 $ one pin and its route
Xword quarter_n clk_word vdd vss clk_div_inv wn=3.0 wp=6.0 $ three deser, the logic and 50 fF of route
.ends
