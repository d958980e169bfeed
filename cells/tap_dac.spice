* h1 threshold DAC, binary current steered between two poly arms
.subckt tap_dac code0 code1 code2 code3 code4 ib cmref thp thn vdd vss

* bias diode, 16 units so one unit carries ib/16 (1.25 uA)
Xdiode ib ib vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=16

* unit sinks, w=2 l=2 each for matching and low Vds sensitivity
Xs0 s0 ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
Xs1 s1 ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=2
Xs2 s2 ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=4
Xs3 s3 ib vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=8
Xs4 s4 ib vss vss sky130_fd_pr__nfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=16
* 31 units held on thn put code 0 at zero and keep the arm sum constant
Xsf sf ib vss vss sky130_fd_pr__nfet_01v8 w=62 l=2 ad=17.98 as=17.98 pd=124.58 ps=124.58 nf=31

* code inverters, minimum size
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

* steering pairs, width scaled with the unit count to keep one current density
Xw0n coren code0 s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
Xw0p corep codeb0 s0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
Xw1n coren code1 s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
Xw1p corep codeb1 s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
Xw2n coren code2 s2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 nf=1
Xw2p corep codeb2 s2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 nf=1
Xw3n coren code3 s3 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.30 ps=7.30 nf=1
Xw3p corep codeb3 s3 vss sky130_fd_pr__nfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.30 ps=7.30 nf=1
Xw4n coren code4 s4 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.02 ps=14.02 nf=1
Xw4p corep codeb4 s4 vss sky130_fd_pr__nfet_01v8 w=6.72 l=0.15 ad=1.95 as=1.95 pd=14.02 ps=14.02 nf=1
* held on, so the fixed sink sees the same cascode as the others
Xwfn coren vdd sf vss sky130_fd_pr__nfet_01v8 w=13.02 l=0.15 ad=3.78 as=3.78 pd=26.62 ps=26.62 nf=1

* arms, 1.89k each for 4.84 mV a code (two units move per code)
* split exactly as in mon_dac so its h1 copy matches
Xrap top midp vss sky130_fd_pr__res_high_po w=2 l=4.82
Xrbp midp corep vss sky130_fd_pr__res_high_po w=2 l=4.33
Xran top midn vss sky130_fd_pr__res_high_po w=2 l=4.82
Xrbn midn coren vss sky130_fd_pr__res_high_po w=2 l=4.33
* common-mode servo
* Rtop carries about half the current and the servo's pfet the rest, so the outputs' common mode
* follows cmref at every corner. Rtop also keeps the top node's impedance finite, which leaves the
* loop with one slow pole at the feed's gate.
Xrtop vdd top vss sky130_fd_pr__res_high_po w=1 l=42.6 $ 14k, about 36 uA of the 77.5 uA at tt
Xfeed top og vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=11.6 as=11.6 pd=82.9 ps=82.9 nf=4 $ the rest, in saturation at every corner
Xsensep corep cms vss sky130_fd_pr__res_high_po w=0.35 l=270 $ 250k a side, 0.75 % off the differential gain
Xsensen coren cms vss sky130_fd_pr__res_high_po w=0.35 l=270
Xotail otail ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=4 $ four units, 5 uA
Xosense om cms otail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ long for a low offset
Xoref og cmref otail vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ gate only, no current from cmref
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
cw_og og vss 3f
cw_om om vss 2f
cw_otail otail vss 2f
cw_midp midp vss 2f
cw_midn midn vss 2f
cw_ib ib vss 5f
cw_s0 s0 vss 2f
cw_s1 s1 vss 2f
cw_s2 s2 vss 2f
cw_s3 s3 vss 2f
cw_s4 s4 vss 2f
cw_sf sf vss 3f
cw_codeb0 codeb0 vss 2f
cw_codeb1 codeb1 vss 2f
cw_codeb2 codeb2 vss 2f
cw_codeb3 codeb3 vss 2f
cw_codeb4 codeb4 vss 2f
.ends tap_dac
