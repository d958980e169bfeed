* StrongARM slicer with threshold pair, SR latch and 5-bit current trim
.subckt slicer inp inn thp thn clk trim0 trim1 trim2 trim3 trim4 ib q qb vdd vss

* input and threshold pairs
Xinp dip inp tin vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ 1.2 um2, about 4.6 mV Pelgrom sigma a pair
Xinn din inn tin vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ matches Xinp
Xthp din thp tth vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ same as the input pair for a gain of one
Xthn dip thn tth vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ matches Xthp

* clocked tails
* Each pair has its own current-source tail, so its gm does not depend on its common mode.
Xswi tin clk cin vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ clock switch
Xswt tth clk cth vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ matches Xswi
Xcsi cin ib vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58 nf=1 m=2 $ 20x the diode, long for output resistance
Xcst cth ib vss vss sky130_fd_pr__nfet_01v8 w=80 l=2 ad=23.2 as=23.2 pd=160.58 ps=160.58 nf=1 m=2 $ matches Xcsi

* bias
Xbias ib ib vss vss sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1 $ takes the 20 uA
Xdecouple ib vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ keeps the clock edge kick on the tail drains off ib

* cascode bias
* vcas is an nfet diode of the cascodes' length on a triode foot, so it follows the nfet
* threshold and the summing nodes sit a little under the foot's drop. A pfet diode from vdd
* put vcas at 0.96 V at ss, 1.71 V and -20 C, and the trim sinks fell into triode.
Xcasn casg ib vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=3.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 m=10 $ about 5 uA
Xcasp casg casg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
Xcasm vcas casg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ 5 uA into the stack
Xcasd vcas vcas casf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ cascodes' length, tracks their threshold
Xcasf casf vcas vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ triode, short so that slow sinks lose some headroom toward the end codes, for about 5 mV a step at ss
Xhold vcas vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ holds vcas while dip and din fall

* regenerative latch
Xlnp lp ln dip vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ lvt for drive at low gate voltage
Xlnn ln lp din vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ matches Xlnp
Xlpp lp ln vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ lvt minimum length, small load
Xlpn ln lp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ matches Xlpp

* reset
* While dip and din recharge, the winner's l node is pushed above vdd through the gate of the
* loser's latch nfet, and the loser's l node comes up from 0 V. With 1 um pfets the two were still
* 15 mV apart at the next rising clock at ss, which gave 5.9 mV of hysteresis.
Xrlp lp clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ lp and ln within 0.3 mV by the next edge at ss
Xrln ln clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
Xrdp dip clk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1 $ halves the trim current's drop, which moves with the corner
Xrdn din clk vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* output buffers
* Two inverters isolate lp and ln from q and qb. A latch output that drove the SR pull-up
* directly saw the Miller kick of q and gave 11 mV of hysteresis. Only the edge that follows a
* falling l node is timed, so each inverter is skewed for it and resets slowly within the 500 ps.
Xbpp lpb lp vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ trips early on a falling lp
Xbpn lpb lp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 nf=1 $ reset only, light on lp
Xbnp lnb ln vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
Xbnn lnb ln vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 nf=1
Xdpp lpd lpb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 $ reset only
Xdpn lpd lpb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ turns the q pull-up on
Xdnp lnd lnb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
Xdnn lnd lnb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1

* SR latch
Xqup q lpd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1 $ drives 15 fF
Xqdn q lnb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1 $ drives 15 fF
Xbup qb lnd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 nf=1
Xbdn qb lpb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
Xkqp q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ weak keeper
Xkqn q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ weak keeper
Xkbp qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
Xkbn qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

* trim sinks
* Every cycle dip and din drag the summing nodes down into the sinks' triode region, where the
* drain sees much of the channel. Long sinks (1.26/3.5 um) had not recharged by the next edge at
* ss, and the slicer leaned against its last decision, so the units are short.
Xs0 m0 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 m=1 $ one unit, W/L of 1 for +-40 mV at ff
Xs1 m1 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 m=2
Xs2 m2 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 m=4
Xs3 m3 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 m=8
Xs4 m4 ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 m=16
Xsx mx ib vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1 m=1 $ always on sp, so code 16 is balanced

* trim steering
Xi0p trimb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
Xi0n trimb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
Xi1p trimb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
Xi1n trimb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
Xi2p trimb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
Xi2n trimb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
Xi3p trimb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
Xi3n trimb3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
Xi4p trimb4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
Xi4n trimb4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
* Bits 3 and 4 get wider switches so that their sinks keep the same drain voltage as the others.
* Scaling every switch with the bit weight put too much capacitance on the summing nodes and made
* the bit 4 step go the wrong way.
Xw0n sn trim0 m0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
Xw0p sp trimb0 m0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
Xw1n sn trim1 m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
Xw1p sp trimb1 m1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
Xw2n sn trim2 m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
Xw2p sp trimb2 m2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1
Xw3n sn trim3 m3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
Xw3p sp trimb3 m3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1
Xw4n sn trim4 m4 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 nf=1
Xw4p sp trimb4 m4 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 nf=1
Xwxn sn vss mx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1 $ dummy, always off
Xwxp sp vdd mx vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1

* trim cascodes
* The cascodes keep the switch and sink capacitance off dip and din. Without them that
* capacitance, not the current, set the trim and the step was not monotonic. At minimum width
* they starved the sinks at ss, where the range fell to -31/+27 mV. At 2 um the range followed
* the reset pfets' resistance instead, from +-20 mV at ff to +-80 mV at ss.
Xcdp dip vcas sp vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ passes the sinks' current at every corner
Xcdn din vcas sn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nf=1 $ matches Xcdp

* wire
cw_tin tin vss 2f
cw_tth tth vss 2f
cw_cin cin vss 3f
cw_cth cth vss 3f
cw_dip dip vss 3f
cw_din din vss 3f
cw_lp lp vss 3f
cw_ln ln vss 3f
cw_lpb lpb vss 2f
cw_lnb lnb vss 2f
cw_lpd lpd vss 2f
cw_lnd lnd vss 2f
cw_sp sp vss 2f
cw_sn sn vss 2f
cw_vcas vcas vss 2f
cw_casg casg vss 2f
cw_casf casf vss 2f
cw_ib ib vss 4f
cw_m0 m0 vss 2f
cw_m1 m1 vss 2f
cw_m2 m2 vss 2f
cw_m3 m3 vss 2f
cw_m4 m4 vss 2f
cw_mx mx vss 2f
cw_trimb0 trimb0 vss 2f
cw_trimb1 trimb1 vss 2f
cw_trimb2 trimb2 vss 2f
cw_trimb3 trimb3 vss 2f
cw_trimb4 trimb4 vss 2f
.ends
