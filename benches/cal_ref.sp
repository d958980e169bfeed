cal_ref output and supply current, enabled and disabled

vdd vdd 0 {vdd}

* enable driven through 1 kohm with a 50 ps edge
ven ens 0 pulse(0 {vdd} 1u 50p 50p 10u 20u)
ren ens en 1k

* next stage: one cal_cmp input gate and the route to it
xref vref en vdd 0 cal_ref
c_cal_cmp_gate vref 0 20f

* trapezoidal integration drifts by several uA on the divider current here, gear does not
.options method=gear
.tran 10n 12u

.control
set num_threads=1
run
let idd_ua = -i(vdd)*1e6
let idd_na = -i(vdd)*1e9
let vref_err = (v(vref) - v(vdd)/2)*1e3
let vref_miss = abs(v(vref) - v(vdd)/2)
meas tran vref_on find v(vref) at=5u
meas tran vref_err_mv find vref_err at=5u
meas tran idd_on_ua find idd_ua at=5u
meas tran idd_off_na find idd_na at=0.9u
meas tran idd_off_after_na find idd_na at=11.9u
meas tran vref_within_1mv when vref_miss = 1e-3 fall=last
let vref_settle_ns = (vref_within_1mv - 1u)*1e9
echo "vref_settle_ns = $&vref_settle_ns"
.endc
.end
