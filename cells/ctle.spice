* ctle: one-stage source-degenerated CTLE with split tail and 3-bit boost

.subckt ctle inp inn vcm cal outp outn boost0 boost1 boost2 ib en vdd vss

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

* tail bias
xben ib en nb vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small drop at 20 uA
xbd nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=9 l=0.5 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ 1:78 to each tail, 1.4 mA
xboff nb enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the tails off when en is low

* split tail
xtailp sp nb vss vss sky130_fd_pr__nfet_01v8_lvt w=700 l=0.5 nf=28 ad=203 as=203 pd=758.7 ps=758.7 $ wide so Vdsat stays near 90 mV
xtailn sn nb vss vss sky130_fd_pr__nfet_01v8_lvt w=700 l=0.5 nf=28 ad=203 as=203 pd=758.7 ps=758.7 $ as xtailp

* input pair
xinp outn gp sp vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=16 ad=27.84 as=27.84 pd=113.22 ps=113.22 $ wide so the sources sit above 0.2 V
xinn outp gn sn vss sky130_fd_pr__nfet_01v8_lvt w=96 l=0.15 nf=16 ad=27.84 as=27.84 pd=113.22 ps=113.22 $ as xinp

* loads
xrlp vdd outp vss sky130_fd_pr__res_high_po w=5.73 l=6.18 $ 415 ohm puts the output CM near 1.2 V; wide for 1.4 mA
xrln vdd outn vss sky130_fd_pr__res_high_po w=5.73 l=6.18 $ as xrlp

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
cw_outp outp vss 4f
cw_outn outn vss 4f
cw_nb nb vss 10f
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
