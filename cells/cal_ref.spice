* cal_ref: switched mid-supply reference for termination calibration
.subckt cal_ref vref en vdd vss

* enable
xpi enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xni enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Rail switches sized for about 130 ohm each, so their difference moves vref by well
* under 1 mV against the 72 kohm divider.
xpsw top enb vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
xnsw bot en vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* Divider of eight equal 9 kohm units, four a side, 25 uA at tt. Wide units keep the
* body mismatch near 0.3 % a unit and the vref error near 0.1 % sigma.
xrt1 top t1 vss sky130_fd_pr__res_high_po w=1.41 l=38
xrt2 t1 t2 vss sky130_fd_pr__res_high_po w=1.41 l=38
xrt3 t2 t3 vss sky130_fd_pr__res_high_po w=1.41 l=38
xrt4 t3 vref vss sky130_fd_pr__res_high_po w=1.41 l=38
xrb1 vref b1 vss sky130_fd_pr__res_high_po w=1.41 l=38
xrb2 b1 b2 vss sky130_fd_pr__res_high_po w=1.41 l=38
xrb3 b2 b3 vss sky130_fd_pr__res_high_po w=1.41 l=38
xrb4 b3 bot vss sky130_fd_pr__res_high_po w=1.41 l=38

* bypass against comparator kickback
xcb vref vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* wiring
cw_enb enb vss 2f
cw_top top vss 2f
cw_bot bot vss 2f
cw_vref vref vss 5f
.ends cal_ref
