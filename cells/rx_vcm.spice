* rx_vcm: centre-tap bias for the termination legs
.subckt rx_vcm vcm en vdd vss

* enable
xpi enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* rail switches, about 130 ohm each so their difference stays under 1 mV at vcm
xpsw top enb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
xnsw bot en vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* Divider of eight 6 kohm units, 48 kohm in all. That is 37 uA at tt and stays under
* 50 uA at ff, where the poly drops 15 % and the supply is 1.89 V.
xrt1 top t1 vss sky130_fd_pr__res_high_po w=1.41 l=25
xrt2 t1 t2 vss sky130_fd_pr__res_high_po w=1.41 l=25
xrt3 t2 t3 vss sky130_fd_pr__res_high_po w=1.41 l=25
xrt4 t3 vcm vss sky130_fd_pr__res_high_po w=1.41 l=25
xrb1 vcm b1 vss sky130_fd_pr__res_high_po w=1.41 l=25
xrb2 b1 b2 vss sky130_fd_pr__res_high_po w=1.41 l=25
xrb3 b2 b3 vss sky130_fd_pr__res_high_po w=1.41 l=25
xrb4 b3 bot vss sky130_fd_pr__res_high_po w=1.41 l=25

* MIM bypass, two 30 x 30 um plates, for the legs' common-mode current at 1 GHz
xcb1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcb2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* wiring
cw_enb enb vss 2f
cw_top top vss 2f
cw_bot bot vss 2f
cw_vcm vcm vss 10f
.ends rx_vcm
