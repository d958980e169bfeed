cal_cmp decisions at +-2 mV with and without swap, clk-to-q

vdd vdd 0 {vdd}
vddref vddf 0 {vdd}
vddcmp vddc 0 {vdd}

* inn is the real reference, inp comes from RCAL (replica and pin resistor, 200 ohm) on its pad
ven en 0 {vdd}
xref vref en vddf 0 cal_ref
vrcal rcals 0 pwl(0 {vdd/2} 63.9n {vdd/2} 64n {vdd/2} 128n {vdd/2})
rrcal rcals rcal 200
xpad rcal vdd 0 rx_pad

* clock 125 MHz and swap, 50 ohm sources with 50 ps edges
vclk clks 0 pulse(0 {vdd} 4n 50p 50p 3.95n 8n)
rclk clks clk 50
vswap swaps 0 pwl(0 0 32n 0 32.05n {vdd} 64n {vdd} 64.05n 0 96n 0 96.05n {vdd})
rswap swaps swap 50

xcmp rcal vref swap clk q vddc 0 cal_cmp

* next stage: the logic's synchroniser flop input and its route
c_sync_flop q 0 5f

.options method=gear

.control
set num_threads=1

* RCAL sits 2 mV above the reference for 64 ns, then 2 mV below
op
let vref_now = v(vref)
let high = vref_now + 0.002
let low = vref_now - 0.002
set high_value = "$&high"
set low_value = "$&low"
alter @vrcal[pwl] = [ 0 $high_value 63.9n $high_value 64n $low_value 128n $low_value ]
tran 5p 128n
let half = v(vdd)/2

* last decision of each 32 ns phase, read at 31 ns into it
meas tran q_plus2_swap0 find v(q) at=31n
meas tran q_plus2_swap1 find v(q) at=63n
meas tran q_minus2_swap0 find v(q) at=95n
meas tran q_minus2_swap1 find v(q) at=127n
let input = v(rcal) - v(vref)
meas tran in_plus2 find input at=28n
meas tran in_minus2 find input at=92n
let decision_plus2_swap0 = floor(q_plus2_swap0/v(vdd)[0] + 0.5)
let decision_plus2_swap1 = floor(q_plus2_swap1/v(vdd)[0] + 0.5)
let decision_minus2_swap0 = floor(q_minus2_swap0/v(vdd)[0] + 0.5)
let decision_minus2_swap1 = floor(q_minus2_swap1/v(vdd)[0] + 0.5)
echo "decision_plus2_swap0 = $&decision_plus2_swap0"
echo "decision_plus2_swap1 = $&decision_plus2_swap1"
echo "decision_minus2_swap0 = $&decision_minus2_swap0"
echo "decision_minus2_swap1 = $&decision_minus2_swap1"
let in_plus2_mv = in_plus2*1e3
let in_minus2_mv = in_minus2*1e3
echo "input_plus2_mv = $&in_plus2_mv"
echo "input_minus2_mv = $&in_minus2_mv"

* q falls on the first edge with swap set (36 ns) and rises on the one at 100 ns
let half_value = half[0]
meas tran clk_edge_fall when v(clk)=$&half_value rise=5
meas tran q_fall when v(q)=$&half_value fall=1 from=32n
meas tran clk_edge_rise when v(clk)=$&half_value rise=13
meas tran q_rise when v(q)=$&half_value rise=1 from=96n
let clk_to_q_fall_ps = (q_fall - clk_edge_fall)*1e12
let clk_to_q_rise_ps = (q_rise - clk_edge_rise)*1e12
echo "clk_to_q_fall_ps = $&clk_to_q_fall_ps"
echo "clk_to_q_rise_ps = $&clk_to_q_rise_ps"

* average supply current over the last 64 ns
let idd_cmp = -i(vddcmp)
meas tran idd_cmp_avg avg idd_cmp from=64n to=128n
let idd_cmp_ua = idd_cmp_avg*1e6
echo "cmp_idd_avg_ua = $&idd_cmp_ua"
.endc
.end
