* ctle: one-stage source-degenerated CTLE with split tail and 3-bit boost

.subckt ctle inp inn vcm cal outp outn boost0 boost1 boost2 ib en vref vdd vss

* control inverters
xcali calb cal vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xcalp calb cal vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xeni enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xenp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb0n boost0b boost0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb0p boost0b boost0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb1n boost1b boost1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb1p boost1b boost1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xb2n boost2b boost2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xb2p boost2b boost2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input isolation
* lvt on both sides because a 0.9 V channel leaves a standard nfet with little overdrive
xsp inp calb gp vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ about 150 ohm with the pfet at 0.9 V
xspp inp cal gp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ lvt pfet minimum length
xsn inn calb gn vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ as xsp
xsnp inn cal gn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ as xspp
xtp gp cal vcm vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ gate tie, sized as the series gate
xtpp gp calb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ gate tie
xtn gn cal vcm vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ gate tie
xtnp gn calb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ gate tie

* bias from ib
xben ib en nbias vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small drop at 20 uA
xbd nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for matching in its mirrors
xbnoff nbias enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsinka shrep nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 uA
xsinkb shref nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 5 uA
xsinkp pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA
xpd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as its mirror xot
xpoff pbias en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output common-mode target, 0.68 of vdd
* A poly ratio sets the target, so the output common mode follows the supply
* (1.16 V at 1.71 V, 1.29 V at 1.89 V) and not the sheet resistance.
xrvt vdd vref vss sky130_fd_pr__res_high_po w=0.69 l=80 $ 8 of 25 parts
xrvb vref vbot vss sky130_fd_pr__res_high_po w=0.69 l=170 $ 17 of 25 parts, about 15 uA in all
xrvsw vbot en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 6 mV drop, 2 mV on the target

* replica half circuit at 1/16
* It carries the tail current over the load's own poly, so the loop below sets the
* tail current that puts the load drop at 0.32 of vdd at every corner.
xrpair rep vcm srep vss sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one finger of the pair
xrtail srep nb vss vss sky130_fd_pr__nfet_01v8_lvt w=75 l=0.25 nf=3 ad=21.75 as=21.75 pd=101.16 ps=101.16 $ three fingers of a tail
xrr1 vdd rr1 vss sky130_fd_pr__res_high_po w=5.73 l=6.18 $ sixteen load units in series
xrr2 rr1 rr2 vss sky130_fd_pr__res_high_po w=5.73 l=6.18
xrr3 rr2 rr3 vss sky130_fd_pr__res_high_po w=5.73 l=6.18
xrr4 rr3 rr4 vss sky130_fd_pr__res_high_po w=5.73 l=6.18
xrr5 rr4 rr5 vss sky130_fd_pr__res_high_po w=5.73 l=6.18
xrr6 rr5 rr6 vss sky130_fd_pr__res_high_po w=5.73 l=6.18
xrr7 rr6 rr7 vss sky130_fd_pr__res_high_po w=5.73 l=6.18
xrr8 rr7 rr8 vss sky130_fd_pr__res_high_po w=5.73 l=6.18
xrr9 rr8 rr9 vss sky130_fd_pr__res_high_po w=5.73 l=6.18
xrr10 rr9 rr10 vss sky130_fd_pr__res_high_po w=5.73 l=6.18
xrr11 rr10 rr11 vss sky130_fd_pr__res_high_po w=5.73 l=6.18
xrr12 rr11 rr12 vss sky130_fd_pr__res_high_po w=5.73 l=6.18
xrr13 rr12 rr13 vss sky130_fd_pr__res_high_po w=5.73 l=6.18
xrr14 rr13 rr14 vss sky130_fd_pr__res_high_po w=5.73 l=6.18
xrr15 rr14 rr15 vss sky130_fd_pr__res_high_po w=5.73 l=6.18
xrr16 rr15 rep vss sky130_fd_pr__res_high_po w=5.73 l=6.18

* loop amplifier
* The pfet pair works behind nfet followers so that its output reaches the tail gate,
* which sits near 0.5 V at ss; an nfet pair fed at 1.2 V could not pull that low.
* The tail gates (2.7 pF) are the only compensation.
xfa vdd rep shrep vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long for a low Vgs offset
xfb vdd vref shref vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as xfa
xot otail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA
xoa om shrep otail vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ near weak inversion for gm
xob nb shref otail vdd sky130_fd_pr__pfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ as xoa
xom om om vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ mirror load
xon nb om vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as xom
xboff nb enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the tails off when en is low

* split tail
* Short and wide for a low Vdsat (76 mV at ss) and little drain capacitance on the sources.
xtailp sp nb vss vss sky130_fd_pr__nfet_01v8_lvt w=1200 l=0.25 nf=48 ad=348 as=348 pd=1264.5 ps=1264.5 $ 48 fingers of 25 um
xtailn sn nb vss vss sky130_fd_pr__nfet_01v8_lvt w=1200 l=0.25 nf=48 ad=348 as=348 pd=1264.5 ps=1264.5 $ as xtailp

* input pair
xinp outn gp sp vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=16 ad=27.84 as=27.84 pd=113.22 ps=113.22 $ wide so the sources sit above 0.2 V
xinn outp gn sn vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=16 ad=27.84 as=27.84 pd=113.22 ps=113.22 $ as xinp

* loads
xrlp vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=6.18 $ 415 ohm, 1.37 mA at tt; wide for the current
xrln vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=6.18 $ as xrlp

* differential shunt
* The poly across the outputs cuts the differential gain so that the eye at the slicers stays
* inside the monitor's reach. It carries no common-mode current, so the output common mode and the
* replica loop are untouched, and it tracks the loads over the poly corners.
xrsh1 outp outn vss sky130_fd_pr__res_high_po w=5.73 l=7.71 $ 510 ohm, two in parallel to halve the current density
xrsh2 outp outn vss sky130_fd_pr__res_high_po w=5.73 l=7.71 $ as xrsh1

* degeneration resistors, 160 ohm unit
* string is 160 + 80 k ohm for boost code k; a bit low bypasses its segment
xr0 sp r1 vss sky130_fd_pr__res_high_po w=5.73 l=1.58 $ fixed 160 ohm
xra1 r1 r2 vss sky130_fd_pr__res_high_po w=5.73 l=1.58 $ 80 ohm as two units in parallel
xra2 r1 r2 vss sky130_fd_pr__res_high_po w=5.73 l=1.58
xrb r2 r3 vss sky130_fd_pr__res_high_po w=5.73 l=1.58 $ 160 ohm
xrc1 r3 r4 vss sky130_fd_pr__res_high_po w=5.73 l=1.58 $ 320 ohm as two units in series
xrc2 r4 sn vss sky130_fd_pr__res_high_po w=5.73 l=1.58
xswa r1 boost0b r2 vss sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=20 ad=58 as=58 pd=226.38 ps=226.38 $ 4.5 ohm against 80
xswb r2 boost1b r3 vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=29 as=29 pd=123.48 ps=123.48 $ 9 ohm against 160
xswc r3 boost2b sn vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=4 ad=14.5 as=14.5 pd=76.74 ps=76.74 $ 18 ohm against 320

* degeneration capacitors
* each switched step is two halves in opposite sense so both sources see the same parasitics
xc0 sp sn sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3 $ fixed 1.2 pF
xca1 sp ca1 sky130_fd_pr__cap_mim_m3_1 w=7.0 l=7.0 $ 0.2 pF step in two halves
xsca1 ca1 boost0 sn vss sky130_fd_pr__nfet_01v8 w=13 l=0.15 nf=2 ad=3.77 as=3.77 pd=27.16 ps=27.16 $ 70 ohm, well under the half's reactance at 1.5 GHz
xca2 sn ca2 sky130_fd_pr__cap_mim_m3_1 w=7.0 l=7.0
xsca2 ca2 boost0 sp vss sky130_fd_pr__nfet_01v8 w=13 l=0.15 nf=2 ad=3.77 as=3.77 pd=27.16 ps=27.16
xcb1 sp cb1 sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9 $ 0.4 pF step
xscb1 cb1 boost1 sn vss sky130_fd_pr__nfet_01v8 w=26 l=0.15 nf=4 ad=7.54 as=7.54 pd=40.74 ps=40.74 $ 35 ohm
xcb2 sn cb2 sky130_fd_pr__cap_mim_m3_1 w=9.9 l=9.9
xscb2 cb2 boost1 sp vss sky130_fd_pr__nfet_01v8 w=26 l=0.15 nf=4 ad=7.54 as=7.54 pd=40.74 ps=40.74
xcc1 sp cc1 sky130_fd_pr__cap_mim_m3_1 w=14.0 l=14.0 $ 0.8 pF step
xscc1 cc1 boost2 sn vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=4 ad=14.5 as=14.5 pd=76.74 ps=76.74 $ 18 ohm
xcc2 sn cc2 sky130_fd_pr__cap_mim_m3_1 w=14.0 l=14.0
xscc2 cc2 boost2 sp vss sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=4 ad=14.5 as=14.5 pd=76.74 ps=76.74

* wire loads
cw_gp gp vss 5f
cw_gn gn vss 5f
cw_sp sp vss 10f
cw_sn sn vss 10f
cw_outp outp vss 6f
cw_outn outn vss 6f
cw_nb nb vss 10f
cw_nbias nbias vss 5f
cw_pbias pbias vss 5f
cw_vref vref vss 5f
cw_vbot vbot vss 2f
cw_rep rep vss 5f
cw_srep srep vss 2f
cw_shrep shrep vss 2f
cw_shref shref vss 2f
cw_otail otail vss 2f
cw_om om vss 2f
cw_rr1 rr1 vss 2f
cw_rr2 rr2 vss 2f
cw_rr3 rr3 vss 2f
cw_rr4 rr4 vss 2f
cw_rr5 rr5 vss 2f
cw_rr6 rr6 vss 2f
cw_rr7 rr7 vss 2f
cw_rr8 rr8 vss 2f
cw_rr9 rr9 vss 2f
cw_rr10 rr10 vss 2f
cw_rr11 rr11 vss 2f
cw_rr12 rr12 vss 2f
cw_rr13 rr13 vss 2f
cw_rr14 rr14 vss 2f
cw_rr15 rr15 vss 2f
cw_r1 r1 vss 3f
cw_r2 r2 vss 3f
cw_r3 r3 vss 3f
cw_r4 r4 vss 2f
cw_ca1 ca1 vss 2f
cw_ca2 ca2 vss 2f
cw_cb1 cb1 vss 2f
cw_cb2 cb2 vss 2f
cw_cc1 cc1 vss 2f
cw_cc2 cc2 vss 2f
cw_calb calb vss 5f
cw_enb enb vss 2f
cw_boost0b boost0b vss 3f
cw_boost1b boost1b vss 3f
cw_boost2b boost2b vss 3f

.ends ctle
