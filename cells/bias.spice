* bias mirrors, 100 uA reference to eight 20 uA pfet outputs
.subckt bias iref en ib_ctle ib_tap ib_mon ib_sl0 ib_sl1 ib_sl2 ib_sl3 ib_sl4 vdd vss

* reference diode, five 20 uA units
Xref iref iref vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 nf=5

* two units into the pfet diode, 40 uA
Xleg leg iref vss vss sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=2
* enable in the cascode position, wide so its drop stays small
Xen pgate en leg vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* pfet diode, two output units
Xpd pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58 nf=16
* pulls the mirror gates to vdd when en is low
Xoff pgate en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1

* outputs, one unit each (w=32 l=2 puts the diode near 0.7 V, mid-range of the loads)
Xctle ib_ctle pgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=8
Xtap ib_tap pgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=8
Xmon ib_mon pgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=8
Xsl0 ib_sl0 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=8
Xsl1 ib_sl1 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=8
Xsl2 ib_sl2 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=8
Xsl3 ib_sl3 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=8
Xsl4 ib_sl4 pgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 nf=8

* wire
cw_iref iref vss 5f
cw_leg leg vss 2f
cw_pgate pgate vss 20f
.ends bias
