* cal_cmp: calibration comparator, q high when inp > inn with swap low
.subckt cal_cmp inp inn swap clk q vdd vss

* swap control
xpsi swapb swap vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnsi swapb swap vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* input swap, straight when swap is low
xnt1 inp swapb gp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpt1 inp swap gp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt2 inn swapb gn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpt2 inn swap gn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt3 inn swap gp vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpt3 inn swapb gp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnt4 inp swap gn vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpt4 inp swapb gn vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Preamp. A StrongARM pair this large kicks about 60 fC onto its gates at every clock,
* which leaves cal_ref's 18 kohm node tens of mV off at the next decision while RCAL
* recovers at once. The static pair takes that charge away from both inputs.
* Input pair, 16 um x 1 um each: with about 5 mV um for nfet Vt mismatch this gives
* 5/sqrt(16) = 1.25 mV sigma, the main part of the 3 mV budget.
xpre1 an gp src vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xpre2 ap gn src vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* resistor tail, 12 uA with the inputs at mid-supply
xrtail src vss vss sky130_fd_pr__res_high_po w=0.35 l=20
* 80 kohm loads for a gain of about 9, output common mode near 1.3 V
xrl1 vdd an vss sky130_fd_pr__res_high_po w=0.35 l=80
xrl2 vdd ap vss sky130_fd_pr__res_high_po w=0.35 l=80

* StrongARM tail
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* StrongARM pair, 0.6 um2 each, its 6.5 mV sigma is divided by the preamp gain
xin1 x1 ap tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin2 x2 an tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled latch, 1 um2 each (5 mV sigma, divided by the pair's gain at the input)
xln1 outn outp x1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xln2 outp outn x2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlp1 outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlp2 outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset
xrs1 outn clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs2 outp clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs3 x1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrs4 x2 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Equal inverters on both outputs before the latch. A NAND latch straight on outp and
* outn loads the two sides unequally by its state and gave the comparator a memory
* worth more than 18 mV at the preamp output.
xipn outnb outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinn outnb outn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xipp outpb outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinp outpb outp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* NOR SR latch holds the decision across reset
xsr1 q outpb qb vdd vss cal_cmp_nor
xsr2 qb outnb q vdd vss cal_cmp_nor

* wiring
cw_gp gp vss 3f
cw_gn gn vss 3f
cw_tail tail vss 2f
cw_src src vss 2f
cw_ap ap vss 3f
cw_an an vss 3f
cw_x1 x1 vss 2f
cw_x2 x2 vss 2f
cw_outp outp vss 3f
cw_outn outn vss 3f
cw_qb qb vss 2f
cw_outpb outpb vss 2f
cw_outnb outnb vss 2f
cw_swapb swapb vss 3f
.ends cal_cmp

.subckt cal_cmp_nor y a b vdd vss
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
cw_mid mid vss 2f
.ends cal_cmp_nor
