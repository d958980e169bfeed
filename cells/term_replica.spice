* term_replica: 400 ohm replica of one rx_term leg for calibration
.subckt term_replica vdd mid code0 code1 code2 code3 code4 en vss

* Branches are the leg's branches with every unit replaced by a string of eight. Switches
* sit at the mid end, in a deep n-well with the p-well at mid, as in the legs. They carry
* DC here, which the legs' switches never do, so each is 12 % wider than an eighth of the
* leg's; that holds the ratio within 0.41 % from ss at -20 C to ff at 105 C.
* bit 0
xr0a vdd b0m vss term_replica_string
xr0b b0m b0 vss term_replica_string
xs0 b0 g0 mid mid sky130_fd_pr__nfet_01v8_lvt w=2.24 l=0.15 nf=1 ad=0.6496 as=0.6496 pd=5.06 ps=5.06

* bit 1
xr1a vdd b1 vss term_replica_string
xs1 b1 g1 mid mid sky130_fd_pr__nfet_01v8_lvt w=4.48 l=0.15 nf=2 ad=0.6496 as=1.299 pd=5.06 ps=10.12

* bit 2
xr2a vdd b2 vss term_replica_string
xr2b vdd b2 vss term_replica_string
xs2 b2 g2 mid mid sky130_fd_pr__nfet_01v8_lvt w=8.96 l=0.15 nf=4 ad=1.299 as=1.949 pd=10.12 ps=15.18

* bit 3
xr3a vdd b3 vss term_replica_string
xr3b vdd b3 vss term_replica_string
xr3c vdd b3 vss term_replica_string
xr3d vdd b3 vss term_replica_string
xs3 b3 g3 mid mid sky130_fd_pr__nfet_01v8_lvt w=17.92 l=0.15 nf=8 ad=2.598 as=3.248 pd=20.24 ps=25.3

* bit 4
xr4a vdd b4 vss term_replica_string
xr4b vdd b4 vss term_replica_string
xr4c vdd b4 vss term_replica_string
xr4d vdd b4 vss term_replica_string
xr4e vdd b4 vss term_replica_string
xr4f vdd b4 vss term_replica_string
xr4g vdd b4 vss term_replica_string
xr4h vdd b4 vss term_replica_string
xs4 b4 g4 mid mid sky130_fd_pr__nfet_01v8_lvt w=35.84 l=0.15 nf=16 ad=5.197 as=5.846 pd=40.48 ps=45.54

* fixed branch, switched on en alone
xrf01 vdd bf vss term_replica_string
xrf02 vdd bf vss term_replica_string
xrf03 vdd bf vss term_replica_string
xrf04 vdd bf vss term_replica_string
xrf05 vdd bf vss term_replica_string
xrf06 vdd bf vss term_replica_string
xrf07 vdd bf vss term_replica_string
xrf08 vdd bf vss term_replica_string
xrf09 vdd bf vss term_replica_string
xrf10 vdd bf vss term_replica_string
xrf11 vdd bf vss term_replica_string
xrf12 vdd bf vss term_replica_string
xrf13 vdd bf vss term_replica_string
xrf14 vdd bf vss term_replica_string
xrf15 vdd bf vss term_replica_string
xrf16 vdd bf vss term_replica_string
xrf17 vdd bf vss term_replica_string
xrf18 vdd bf vss term_replica_string
xrf19 vdd bf vss term_replica_string
xrf20 vdd bf vss term_replica_string
xrf21 vdd bf vss term_replica_string
xrf22 vdd bf vss term_replica_string
xrf23 vdd bf vss term_replica_string
xrf24 vdd bf vss term_replica_string
xsf bf gf mid mid sky130_fd_pr__nfet_01v8_lvt w=107.5 l=0.15 nf=48 ad=15.59 as=16.24 pd=121.5 ps=126.5

* switch gates: en AND code
xand0 code0 en g0 vdd vss term_replica_and
xand1 code1 en g1 vdd vss term_replica_and
xand2 code2 en g2 vdd vss term_replica_and
xand3 code3 en g3 vdd vss term_replica_and
xand4 code4 en g4 vdd vss term_replica_and
xand5 vdd en gf vdd vss term_replica_and

* wiring
cw_mid mid vss 5f
cw_b0m b0m vss 2f
cw_b0 b0 vss 2f
cw_b1 b1 vss 2f
cw_b2 b2 vss 2f
cw_b3 b3 vss 2f
cw_b4 b4 vss 3f
cw_bf bf vss 6f
cw_g0 g0 vss 2f
cw_g1 g1 vss 2f
cw_g2 g2 vss 2f
cw_g3 g3 vss 3f
cw_g4 g4 vss 4f
cw_gf gf vss 8f
.ends term_replica

* eight leg units in series
.subckt term_replica_string a b vss
xu1 a n1 vss sky130_fd_pr__res_high_po w=1.41 l=5.365
xu2 n1 n2 vss sky130_fd_pr__res_high_po w=1.41 l=5.365
xu3 n2 n3 vss sky130_fd_pr__res_high_po w=1.41 l=5.365
xu4 n3 n4 vss sky130_fd_pr__res_high_po w=1.41 l=5.365
xu5 n4 n5 vss sky130_fd_pr__res_high_po w=1.41 l=5.365
xu6 n5 n6 vss sky130_fd_pr__res_high_po w=1.41 l=5.365
xu7 n6 n7 vss sky130_fd_pr__res_high_po w=1.41 l=5.365
xu8 n7 b vss sky130_fd_pr__res_high_po w=1.41 l=5.365
.ends term_replica_string

* static AND gate for the switch enables
.subckt term_replica_and a b y vdd vss
xpa nb a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpb nb b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xna nb a ns vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnb ns b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output drives up to 104 um of switch gate, which only moves with en and the code, so a
* slow, long high-Vt pull-up is enough; it is the one device that leaks with en low
xpo y nb vdd vdd sky130_fd_pr__pfet_01v8_hvt w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xno y nb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_nb nb vss 2f
cw_ns ns vss 2f
.ends term_replica_and
