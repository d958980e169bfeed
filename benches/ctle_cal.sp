ctle isolation with cal asserted and PRBS7 at the pads

* supply of the cell and its bias current
vdd vdd 0 {vdd}
iib vdd ib 20u
ven en 0 {vdd}
vcal cal 0 {vdd}

* strongest boost, the most gain for what leaks through
vb0 boost0 0 {vdd}
vb1 boost1 0 {vdd}
vb2 boost2 0 {vdd}

* centre tap, a stand-in for rx_vcm on its own supply
vdd_vcm vdd_vcm 0 {vdd}
rvcm_top vdd_vcm vcm 18k
rvcm_bot vcm 0 18k
cvcm_bypass vcm 0 50p

* far end: PRBS7 at 2 Gb/s, +/-0.4 V behind 50 ohm a leg, 40 ps ramps
* The sources rest at 0 V through the operating point so that the coupling
* capacitors start charged to their mean and the pads swing about vcm.
vtxp txp 0 pwl
+ 0p 0 960p 0 1000p 0.4 4500p 0.4 4540p -0.4 7500p -0.4 7540p 0.4 8000p 0.4 8040p -0.4 10500p -0.4
+ 10540p 0.4 11500p 0.4 11540p -0.4 13500p -0.4 13540p 0.4 14000p 0.4 14040p -0.4 14500p -0.4
+ 14540p 0.4 15000p 0.4 15040p -0.4 16500p -0.4 16540p 0.4 18500p 0.4 18540p -0.4 19500p -0.4
+ 19540p 0.4 20000p 0.4 20040p -0.4 21500p -0.4 21540p 0.4 22000p 0.4 22040p -0.4 22500p -0.4
+ 22540p 0.4 23500p 0.4 23540p -0.4 24500p -0.4 24540p 0.4 26000p 0.4 26040p -0.4 26500p -0.4
+ 26540p 0.4 27000p 0.4 27040p -0.4 27500p -0.4 27540p 0.4 28000p 0.4 28040p -0.4 29000p -0.4
+ 29040p 0.4 31500p 0.4 31540p -0.4 32000p -0.4 32040p 0.4 32500p 0.4 32540p -0.4 34500p -0.4
+ 34540p 0.4 36000p 0.4 36040p -0.4 37500p -0.4 37540p 0.4 38000p 0.4 38040p -0.4 39000p -0.4
+ 39040p 0.4 39500p 0.4 39540p -0.4 40500p -0.4 40540p 0.4 41500p 0.4 41540p -0.4 42000p -0.4
+ 42040p 0.4 43000p 0.4 43040p -0.4 43500p -0.4 43540p 0.4 44000p 0.4 44040p -0.4 44500p -0.4
+ 44540p 0.4 45500p 0.4 45540p -0.4 46000p -0.4 46040p 0.4 48000p 0.4 48040p -0.4 48500p -0.4
+ 48540p 0.4 49500p 0.4 49540p -0.4 51000p -0.4 51040p 0.4 52000p 0.4 52040p -0.4 52500p -0.4
+ 52540p 0.4 53000p 0.4 53040p -0.4 54000p -0.4 54040p 0.4 54500p 0.4 54540p -0.4 55000p -0.4
+ 55040p 0.4 56500p 0.4 56540p -0.4 57000p -0.4 57040p 0.4 58500p 0.4 58540p -0.4 59500p -0.4
+ 59540p 0.4 60500p 0.4 60540p -0.4 61500p -0.4 61540p 0.4 62000p 0.4 62040p -0.4 62500p -0.4
+ 62540p 0.4 63000p 0.4 63040p -0.4 63500p -0.4 63540p 0.4 64000p 0.4 64040p -0.4
vtxn txn 0 pwl
+ 0p 0 960p 0 1000p -0.4 4500p -0.4 4540p 0.4 7500p 0.4 7540p -0.4 8000p -0.4 8040p 0.4 10500p 0.4
+ 10540p -0.4 11500p -0.4 11540p 0.4 13500p 0.4 13540p -0.4 14000p -0.4 14040p 0.4 14500p 0.4
+ 14540p -0.4 15000p -0.4 15040p 0.4 16500p 0.4 16540p -0.4 18500p -0.4 18540p 0.4 19500p 0.4
+ 19540p -0.4 20000p -0.4 20040p 0.4 21500p 0.4 21540p -0.4 22000p -0.4 22040p 0.4 22500p 0.4
+ 22540p -0.4 23500p -0.4 23540p 0.4 24500p 0.4 24540p -0.4 26000p -0.4 26040p 0.4 26500p 0.4
+ 26540p -0.4 27000p -0.4 27040p 0.4 27500p 0.4 27540p -0.4 28000p -0.4 28040p 0.4 29000p 0.4
+ 29040p -0.4 31500p -0.4 31540p 0.4 32000p 0.4 32040p -0.4 32500p -0.4 32540p 0.4 34500p 0.4
+ 34540p -0.4 36000p -0.4 36040p 0.4 37500p 0.4 37540p -0.4 38000p -0.4 38040p 0.4 39000p 0.4
+ 39040p -0.4 39500p -0.4 39540p 0.4 40500p 0.4 40540p -0.4 41500p -0.4 41540p 0.4 42000p 0.4
+ 42040p -0.4 43000p -0.4 43040p 0.4 43500p 0.4 43540p -0.4 44000p -0.4 44040p 0.4 44500p 0.4
+ 44540p -0.4 45500p -0.4 45540p 0.4 46000p 0.4 46040p -0.4 48000p -0.4 48040p 0.4 48500p 0.4
+ 48540p -0.4 49500p -0.4 49540p 0.4 51000p 0.4 51040p -0.4 52000p -0.4 52040p 0.4 52500p 0.4
+ 52540p -0.4 53000p -0.4 53040p 0.4 54000p 0.4 54040p -0.4 54500p -0.4 54540p 0.4 55000p 0.4
+ 55040p -0.4 56500p -0.4 56540p 0.4 57000p 0.4 57040p -0.4 58500p -0.4 58540p 0.4 59500p 0.4
+ 59540p -0.4 60500p -0.4 60540p 0.4 61500p 0.4 61540p -0.4 62000p -0.4 62040p 0.4 62500p 0.4
+ 62540p -0.4 63000p -0.4 63040p 0.4 63500p 0.4 63540p -0.4 64000p -0.4 64040p 0.4
rtxp txp txcp 50
rtxn txn txcn 50
ccouple_p txcp padp 100n
ccouple_n txcn padn 100n

* pads and termination legs
cpad_p padp 0 200f
cpad_n padn 0 200f
rleg_p padp vcm 50
rleg_n padn vcm 50

xdut padp padn vcm cal outp outn boost0 boost1 boost2 ib en cmref vdd 0 ctle

cslicers_p outp 0 100f
cslicers_n outn 0 100f

.control
set num_threads=1
tran 2p 65n 0 5p
let pads = v(padp) - v(padn)
let out = v(outp) - v(outn)
meas tran pad_max max pads from=1n to=64.5n
meas tran out_avg avg out from=1n to=64.5n
meas tran out_max max out from=1n to=64.5n
meas tran out_min min out from=1n to=64.5n
let above = out_max - out_avg
let below = out_avg - out_min
let cal_residual_mv = max(above, below) * 1e3
let pad_swing_mv = pad_max * 1e3
echo "pad_swing_mv = $&pad_swing_mv"
echo "cal_residual_mv = $&cal_residual_mv"
.endc

.end
