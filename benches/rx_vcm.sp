rx_vcm start-up through the legs and the board coupling capacitors

vdd vdd 0 {vdd}
vddvcm vddv 0 {vdd}

* enable at 10 us through 1 kohm, 50 ps edge
ven ens 0 pwl(0 0 10u 0 10.00005u {vdd})
ren ens en 1k

* balance code at tt (15)
vcode1 c1 0 {vdd}
vcode0 c0 0 0

* Two copies of the receive front end, one starting with discharged board capacitors and
* one with them charged to mid-supply. Each far end idles at its 0 V common mode
* behind 50 ohm.
* copy a: discharged
xvcma vcma en vddv 0 rx_vcm
xterma padpa padna vcma c1 c1 c1 c1 c0 vdd 0 rx_term
xpadpa padpa vdd 0 rx_pad
xpadna padna vdd 0 rx_pad
c_ctle_gate_pa padpa 0 20f
c_ctle_gate_na padna 0 20f
cboardpa padpa farpa 100n
cboardna padna farna 100n
rfarpa farpa 0 50
rfarna farna 0 50

* copy b: charged
xvcmb vcmb en vddv 0 rx_vcm
xtermb padpb padnb vcmb c1 c1 c1 c1 c0 vdd 0 rx_term
xpadpb padpb vdd 0 rx_pad
xpadnb padnb vdd 0 rx_pad
c_ctle_gate_pb padpb 0 20f
c_ctle_gate_nb padnb 0 20f
cboardpb padpb farpb 100n
cboardnb padnb farnb 100n
rfarpb farpb 0 50
rfarnb farnb 0 50

.ic v(padpa)=0 v(padna)=0 v(vcma)=0 v(padpb)={vdd/2} v(padnb)={vdd/2} v(vcmb)={vdd/2}

.options method=gear
.tran 10u 25m 0 20u

.control
set num_threads=1
run

* copy a
meas tran vcm_final_a find v(vcma) at=25m
let miss_a = abs(v(vcma) - vcm_final_a)
meas tran settle_a when miss_a = 0.01 fall=last
let vcm_settle_discharged_ms = (settle_a - 10u)*1e3
echo "vcm_settle_discharged_ms = $&vcm_settle_discharged_ms"

* copy b may start inside the 10 mV window
meas tran vcm_final_b find v(vcmb) at=25m
let miss_b = abs(v(vcmb) - vcm_final_b)
meas tran miss_b_max max miss_b from=10u to=25m
if miss_b_max < 0.01
  let vcm_settle_charged_ms = 0
else
  meas tran settle_b when miss_b = 0.01 fall=last
  let vcm_settle_charged_ms = (settle_b - 10u)*1e3
end
echo "vcm_settle_charged_ms = $&vcm_settle_charged_ms"

* final level and the divider current of both copies
let vcm_error_mv = (vcm_final_a - v(vdd)/2)*1e3
meas tran vcm_error_final_mv find vcm_error_mv at=25m
let idd_vcm_ua = -i(vddvcm)*1e6/2
meas tran idd_vcm_each_ua find idd_vcm_ua at=25m
.endc
.end
