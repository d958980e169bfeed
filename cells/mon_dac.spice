* monitor threshold DAC, 7-bit code plus a signed copy of the tap DAC
.subckt mon_dac code0 code1 code2 code3 code4 code5 code6 tap0 tap1 tap2 tap3 tap4 h1sign range ib cmref thp thn vdd vss

* bias diode, as in tap_dac (unit = ib/16)
* range high switches out half of it, which doubles every unit and so the code and h1 steps together
Xdiode ib ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=8
Xdiodex dx ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=8
Xrange ib rangeb dx vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 10 uA at a few mV, far under the diode's own drop
Xrip rangeb range vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
Xrin rangeb range vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

* h1 copy sinks, the same units as tap_dac
Xh0 h0 ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
Xh1 h1 ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=2
Xh2 h2 ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=4
Xh3 h3 ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=8
Xh4 h4 ib vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=16
Xhf hf ib vss vss sky130_fd_pr__nfet_01v8 w=62 l=2 ad=17.98 as=17.98 pd=124.58 ps=124.58 nf=31

* code sinks, the same unit
Xs0 s0 ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
Xs1 s1 ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=2
Xs2 s2 ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=4
Xs3 s3 ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=8
Xs4 s4 ib vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=16
Xs5 s5 ib vss vss sky130_fd_pr__nfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58 nf=32
Xs6 s6 ib vss vss sky130_fd_pr__nfet_01v8 w=128 l=2 ad=37.12 as=37.12 pd=256.58 ps=256.58 nf=64
* one unit on the thp side puts the zero at code 64 rather than 63.5
Xsf sf ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* inverters, minimum size
Xj0p tapb0 tap0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
Xj0n tapb0 tap0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
Xj1p tapb1 tap1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
Xj1n tapb1 tap1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
Xj2p tapb2 tap2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
Xj2n tapb2 tap2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
Xj3p tapb3 tap3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
Xj3n tapb3 tap3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
Xj4p tapb4 tap4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
Xj4n tapb4 tap4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
Xjsp h1signb h1sign vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
Xjsn h1signb h1sign vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
Xi0p codeb0 code0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
Xi0n codeb0 code0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
Xi1p codeb1 code1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
Xi1n codeb1 code1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
Xi2p codeb2 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
Xi2n codeb2 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
Xi3p codeb3 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
Xi3n codeb3 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
Xi4p codeb4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
Xi4n codeb4 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
Xi5p codeb5 code5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
Xi5n codeb5 code5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
Xi6p codeb6 code6 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
Xi6n codeb6 code6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

* h1 steering, tap bit high to node ha, low to hb, as in tap_dac
Xv0a ha tap0 h0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
Xv0b hb tapb0 h0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
Xv1a ha tap1 h1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
Xv1b hb tapb1 h1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
Xv2a ha tap2 h2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 nf=1
Xv2b hb tapb2 h2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 nf=1
Xv3a ha tap3 h3 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.30 ps=7.30 nf=1
Xv3b hb tapb3 h3 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.30 ps=7.30 nf=1
Xv4a ha tap4 h4 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.02 ps=14.02 nf=1
Xv4b hb tapb4 h4 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.02 ps=14.02 nf=1
Xvfa ha vdd hf vss sky130_fd_pr__nfet_01v8 w=13.02 l=0.15 ad=3.78 as=3.78 pd=26.62 ps=26.62 nf=1

* sign swap, h1sign high sends ha to coren (+h1)
* each switch can carry all 62 h1 units
Xxan coren h1sign ha vss sky130_fd_pr__nfet_01v8 w=26 l=0.15 ad=7.54 as=7.54 pd=52.58 ps=52.58 nf=2
Xxbp corep h1sign hb vss sky130_fd_pr__nfet_01v8 w=26 l=0.15 ad=7.54 as=7.54 pd=52.58 ps=52.58 nf=2
Xxap corep h1signb ha vss sky130_fd_pr__nfet_01v8 w=26 l=0.15 ad=7.54 as=7.54 pd=52.58 ps=52.58 nf=2
Xxbn coren h1signb hb vss sky130_fd_pr__nfet_01v8 w=26 l=0.15 ad=7.54 as=7.54 pd=52.58 ps=52.58 nf=2

* code steering into the arm taps, code bit high pulls midn
Xw0n midn code0 s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
Xw0p midp codeb0 s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
Xw1n midn code1 s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
Xw1p midp codeb1 s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
Xw2n midn code2 s2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 nf=1
Xw2p midp codeb2 s2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 nf=1
Xw3n midn code3 s3 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.30 ps=7.30 nf=1
Xw3p midp codeb3 s3 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.30 ps=7.30 nf=1
Xw4n midn code4 s4 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.02 ps=14.02 nf=1
Xw4p midp codeb4 s4 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.02 ps=14.02 nf=1
Xw5n midn code5 s5 vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.90 as=3.90 pd=27.46 ps=27.46 nf=1
Xw5p midp codeb5 s5 vss sky130_fd_pr__nfet_01v8 w=13.44 l=0.15 ad=3.90 as=3.90 pd=27.46 ps=27.46 nf=1
Xw6n midn code6 s6 vss sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 ad=7.80 as=7.80 pd=54.34 ps=54.34 nf=2
Xw6p midp codeb6 s6 vss sky130_fd_pr__nfet_01v8 w=26.88 l=0.15 ad=7.80 as=7.80 pd=54.34 ps=54.34 nf=2
Xwfp midp vdd sf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

* arms as in tap_dac. The code pulls at the taps, so Ra/(Ra+Rb) = 0.52 sets its step against h1's.
Xrap top midp vss sky130_fd_pr__res_high_po w=2 l=4.82
Xrbp midp corep vss sky130_fd_pr__res_high_po w=2 l=4.33
Xran top midn vss sky130_fd_pr__res_high_po w=2 l=4.82
Xrbn midn coren vss sky130_fd_pr__res_high_po w=2 l=4.33
* common-mode servo, as in tap_dac
* Rtop carries about 45 % of the 190 units at x1 and the feed the rest. At x2 the arms drop twice
* as much and the feed runs near triode with about 400 uA at ss, hence its width.
Xrtop vdd top vss sky130_fd_pr__res_high_po w=2 l=24 $ 4k
Xfeed top og vdd vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=0.5 ad=58 as=58 pd=414.5 ps=414.5 nf=20
Xsensep corep cms vss sky130_fd_pr__res_high_po w=0.35 l=270 $ 250k a side, 0.75 % off the differential gain as in tap_dac
Xsensen coren cms vss sky130_fd_pr__res_high_po w=0.35 l=270
Xotail otail ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=4 $ four units
Xosense om cms otail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
Xoref og cmref otail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
Xomd om om vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
Xomo og om vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
Xcomp og top sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ Miller, splits the gate and top poles

* core bypass, the cross cap mainly for the differential part
Xcp corep vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
Xcn coren vss sky130_fd_pr__cap_mim_m3_1 w=28 l=28
Xcd corep coren sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* output network, a copy of the CTLE's load and shunt
* The slicer's input pair is kicked through the CTLE's loads and shunt, so the threshold pair gets the
* same source from the quiet core. With the pair straight on the bypass the switching point ran up to
* 12 % past the DAC's value at ss. No DC flows here, so the step and common mode are the core's.
Xrop corep thp vss sky130_fd_pr__res_high_po w=2.85 l=6.18 $ the CTLE's 840 ohm load
Xron coren thn vss sky130_fd_pr__res_high_po w=2.85 l=6.18
Xrsp thp shp vss sky130_fd_pr__res_high_po w=2.85 l=3.81 $ half of the CTLE's 1.2k shunt
Xrsn shn thn vss sky130_fd_pr__res_high_po w=2.85 l=3.81
* The block charges through the arms, so it sets the settling. 4 pF copied the shunt a little
* better but took the tap 106 ns to settle at ss.
Xcsh shp shn sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF keeps DC off the shunt, 160 ohm at 1 GHz against its 1.2k
Xcop thp vss sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2 $ 38 fF, which with the route and poly gives the input side's kick (set on the threshold bench at ss)
Xcon thn vss sky130_fd_pr__cap_mim_m3_1 w=4.2 l=4.2

* wire
cw_top top vss 5f
cw_cms cms vss 3f
cw_shp shp vss 2f
cw_shn shn vss 2f
cw_og og vss 5f
cw_om om vss 2f
cw_otail otail vss 2f
cw_dx dx vss 2f
cw_rangeb rangeb vss 2f
cw_midp midp vss 3f
cw_midn midn vss 3f
cw_ha ha vss 3f
cw_hb hb vss 3f
cw_ib ib vss 8f
cw_h0 h0 vss 2f
cw_h1 h1 vss 2f
cw_h2 h2 vss 2f
cw_h3 h3 vss 2f
cw_h4 h4 vss 2f
cw_hf hf vss 3f
cw_s0 s0 vss 2f
cw_s1 s1 vss 2f
cw_s2 s2 vss 2f
cw_s3 s3 vss 2f
cw_s4 s4 vss 2f
cw_s5 s5 vss 2f
cw_s6 s6 vss 2f
cw_sf sf vss 2f
cw_tapb0 tapb0 vss 2f
cw_tapb1 tapb1 vss 2f
cw_tapb2 tapb2 vss 2f
cw_tapb3 tapb3 vss 2f
cw_tapb4 tapb4 vss 2f
cw_h1signb h1signb vss 3f
cw_codeb0 codeb0 vss 2f
cw_codeb1 codeb1 vss 2f
cw_codeb2 codeb2 vss 2f
cw_codeb3 codeb3 vss 2f
cw_codeb4 codeb4 vss 2f
cw_codeb5 codeb5 vss 2f
cw_codeb6 codeb6 vss 2f
.ends mon_dac
