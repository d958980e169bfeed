rx_term differential resistance over every code, both legs in series

vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}

* 20 mV across the pair, centred on the tap
vinp inp 0 dc {vdd/2+0.01}
vinn inn 0 dc {vdd/2-0.01}

* static code bits, set by the control block
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0

xterm inp inn vcm c0 c1 c2 c3 c4 vdd 0 rx_term

.control
set num_threads=1
op
let supply_now = v(vdd)
set supply_value = "$&supply_now"

setplot new
set store = $curplot
let supply = $supply_value
let rdiff = vector(32)
let mismatch = vector(32)

let code = 0
while code < 32
  let level = (code - 2*floor(code/2))*supply
  alter vc0 dc = $&level
  let level = (floor(code/2) - 2*floor(code/4))*supply
  alter vc1 dc = $&level
  let level = (floor(code/4) - 2*floor(code/8))*supply
  alter vc2 dc = $&level
  let level = (floor(code/8) - 2*floor(code/16))*supply
  alter vc3 dc = $&level
  let level = floor(code/16)*supply
  alter vc4 dc = $&level
  op
  * the tap source takes the difference of the leg currents
  let {$store}.rdiff[{$store}.code] = 0.02/(-i(vinp))
  let {$store}.mismatch[{$store}.code] = (i(vinn) + i(vinp))/i(vinn)
  setplot $store
  let code = code + 1
end

let balance_code = 0
let best = 1e9
let code = 0
while code < 32
  let miss = abs(rdiff[code] - 100)
  if miss < best
    let best = miss
    let balance_code = code
  end
  let code = code + 1
end

let rdiff_code0 = rdiff[0]
let rdiff_code31 = rdiff[31]
let rdiff_balance = rdiff[balance_code]

* largest and smallest step, code to code; a negative step is a non-monotonic trim
let step_max = 0
let step_min = 1e9
let code = 0
while code < 31
  let step = 100*(rdiff[code]/rdiff[code+1] - 1)
  if step > step_max
    let step_max = step
  end
  if step < step_min
    let step_min = step
  end
  let code = code + 1
end
let leg_mismatch_pct = 100*mismatch[balance_code]
echo "rdiff_code0_ohm = $&rdiff_code0"
echo "rdiff_code31_ohm = $&rdiff_code31"
echo "balance_code = $&balance_code"
echo "rdiff_balance_ohm = $&rdiff_balance"
echo "step_max_pct = $&step_max"
echo "step_min_pct = $&step_min"
echo "leg_mismatch_pct = $&leg_mismatch_pct"

* every code, for the trim table and the drift run
let code = 0
while code < 32
  let value = rdiff[code]
  echo "rdiff_ohm_code$&code = $&value"
  let code = code + 1
end
.endc
