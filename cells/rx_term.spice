* rx_term: two calibrated 50 ohm legs to the centre tap
.subckt rx_term inp inn vcm code0 code1 code2 code3 code4 vdd vss
xlegp inp vcm code0 code1 code2 code3 code4 vdd vss rx_term_leg
xlegn inn vcm code0 code1 code2 code3 code4 vdd vss rx_term_leg
.ends rx_term

* One leg. Every resistor is the same unit (1.41 x 5.365 um, 1513 ohm at tt), so a
* branch of weight k is k units in parallel and the LSB is two in series. The switches
* sit in a deep n-well whose p-well is the centre tap, so they have no body effect: at
* the same share of their branch they are about a third narrower than bulk switches, and
* an off switch leaves less drain behind its resistor. Fingers are 2 um throughout.
.subckt rx_term_leg in vcm code0 code1 code2 code3 code4 on vss

* gate feeds
* Each leg's switch gates take their code through their own poly resistor, so an off gate
* follows its drain at signal frequencies and the overlap capacitance no longer loads the branch.
* The legs must not share these nodes, or the gates would sit at the differential midpoint.
xrg0 code0 gate0 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ 49.5 kohm, about 40 ns into the MSB gates; the replica, not the legs, is read during calibration
xrg1 code1 gate1 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ as xrg0
xrg2 code2 gate2 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ as xrg0
xrg3 code3 gate3 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ as xrg0
xrg4 code4 gate4 vss sky130_fd_pr__res_high_po w=0.35 l=50 $ as xrg0

* bit 0, 3125 ohm: two units in series
xr0a in b0m vss sky130_fd_pr__res_high_po w=1.41 l=5.365
xr0b b0m b0 vss sky130_fd_pr__res_high_po w=1.41 l=5.365
xs0 b0 gate0 vcm vcm sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9

* bit 1, 1562 ohm: one unit
xr1a in b1 vss sky130_fd_pr__res_high_po w=1.41 l=5.365
xs1 b1 gate1 vcm vcm sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22

* bit 2: two units
xr2a in b2 vss sky130_fd_pr__res_high_po w=1.41 l=5.365
xr2b in b2 vss sky130_fd_pr__res_high_po w=1.41 l=5.365
xs2 b2 gate2 vcm vcm sky130_fd_pr__nfet_01v8_lvt w=64 l=0.15 nf=32 ad=9.28 as=9.86 pd=73.28 ps=77.86

* bit 3: four units
xr3a in b3 vss sky130_fd_pr__res_high_po w=1.41 l=5.365
xr3b in b3 vss sky130_fd_pr__res_high_po w=1.41 l=5.365
xr3c in b3 vss sky130_fd_pr__res_high_po w=1.41 l=5.365
xr3d in b3 vss sky130_fd_pr__res_high_po w=1.41 l=5.365
xs3 b3 gate3 vcm vcm sky130_fd_pr__nfet_01v8_lvt w=128 l=0.15 nf=64 ad=18.56 as=19.14 pd=146.6 ps=151.1

* bit 4: eight units
xr4a in b4 vss sky130_fd_pr__res_high_po w=1.41 l=5.365
xr4b in b4 vss sky130_fd_pr__res_high_po w=1.41 l=5.365
xr4c in b4 vss sky130_fd_pr__res_high_po w=1.41 l=5.365
xr4d in b4 vss sky130_fd_pr__res_high_po w=1.41 l=5.365
xr4e in b4 vss sky130_fd_pr__res_high_po w=1.41 l=5.365
xr4f in b4 vss sky130_fd_pr__res_high_po w=1.41 l=5.365
xr4g in b4 vss sky130_fd_pr__res_high_po w=1.41 l=5.365
xr4h in b4 vss sky130_fd_pr__res_high_po w=1.41 l=5.365
xs4 b4 gate4 vcm vcm sky130_fd_pr__nfet_01v8_lvt w=256 l=0.15 nf=128 ad=37.12 as=37.7 pd=293.1 ps=297.7

* Fixed branch: 24 units, so the 50 ohm code sits near 15 at tt and three codes stay
* spare at each end over the kit's ss and ff poly spread.
xrf01 in bf vss sky130_fd_pr__res_high_po w=1.41 l=5.365
xrf02 in bf vss sky130_fd_pr__res_high_po w=1.41 l=5.365
xrf03 in bf vss sky130_fd_pr__res_high_po w=1.41 l=5.365
xrf04 in bf vss sky130_fd_pr__res_high_po w=1.41 l=5.365
xrf05 in bf vss sky130_fd_pr__res_high_po w=1.41 l=5.365
xrf06 in bf vss sky130_fd_pr__res_high_po w=1.41 l=5.365
xrf07 in bf vss sky130_fd_pr__res_high_po w=1.41 l=5.365
xrf08 in bf vss sky130_fd_pr__res_high_po w=1.41 l=5.365
xrf09 in bf vss sky130_fd_pr__res_high_po w=1.41 l=5.365
xrf10 in bf vss sky130_fd_pr__res_high_po w=1.41 l=5.365
xrf11 in bf vss sky130_fd_pr__res_high_po w=1.41 l=5.365
xrf12 in bf vss sky130_fd_pr__res_high_po w=1.41 l=5.365
xrf13 in bf vss sky130_fd_pr__res_high_po w=1.41 l=5.365
xrf14 in bf vss sky130_fd_pr__res_high_po w=1.41 l=5.365
xrf15 in bf vss sky130_fd_pr__res_high_po w=1.41 l=5.365
xrf16 in bf vss sky130_fd_pr__res_high_po w=1.41 l=5.365
xrf17 in bf vss sky130_fd_pr__res_high_po w=1.41 l=5.365
xrf18 in bf vss sky130_fd_pr__res_high_po w=1.41 l=5.365
xrf19 in bf vss sky130_fd_pr__res_high_po w=1.41 l=5.365
xrf20 in bf vss sky130_fd_pr__res_high_po w=1.41 l=5.365
xrf21 in bf vss sky130_fd_pr__res_high_po w=1.41 l=5.365
xrf22 in bf vss sky130_fd_pr__res_high_po w=1.41 l=5.365
xrf23 in bf vss sky130_fd_pr__res_high_po w=1.41 l=5.365
xrf24 in bf vss sky130_fd_pr__res_high_po w=1.41 l=5.365
xsf bf on vcm vcm sky130_fd_pr__nfet_01v8_lvt w=768 l=0.15 nf=384 ad=111.4 as=111.9 pd=879.4 ps=883.9
.ends rx_term_leg
