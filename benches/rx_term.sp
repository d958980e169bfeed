rx_term leg resistance against code, input capacitance and replica ratio

vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}

* legs probed 10 mV either side of the centre tap
vinp inp 0 dc {vdd/2+0.01} ac 1
vinn inn 0 dc {vdd/2-0.01}

* static code bits, set by the control block
vc0 c0s 0 0
vc1 c1s 0 0
vc2 c2s 0 0
vc3 c3s 0 0
vc4 c4s 0 0
rc0 c0s c0 1k
rc1 c1s c1 1k
rc2 c2s c2 1k
rc3 c3s c3 1k
rc4 c4s c4 1k

xterm inp inn vcm c0 c1 c2 c3 c4 vdd 0 rx_term

* replica on the same code, RCAL held at mid-supply
ven en 0 {vdd}
vmid mid 0 {vdd/2}
xrep vdd mid c0 c1 c2 c3 c4 en 0 term_replica

.control
set num_threads=1
op
let supply_now = v(vdd)
set supply_value = "$&supply_now"

* results live in their own plot, each op run opens a new one
setplot new
set store = $curplot
let supply = $supply_value
let rleg = vector(32)
let rlegn = vector(32)
let rrep = vector(32)

* sweep every code, bounded at 32
let code = 0
while code < 32
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit4 = floor(code/16)
  let level = bit0*supply
  alter vc0 dc = $&level
  let level = bit1*supply
  alter vc1 dc = $&level
  let level = bit2*supply
  alter vc2 dc = $&level
  let level = bit3*supply
  alter vc3 dc = $&level
  let level = bit4*supply
  alter vc4 dc = $&level
  op
  let {$store}.rleg[{$store}.code] = 0.01/(-i(vinp))
  let {$store}.rlegn[{$store}.code] = 0.01/i(vinn)
  let {$store}.rrep[{$store}.code] = (v(vdd)-v(mid))/i(vmid)
  setplot $store
  let code = code + 1
end

* code nearest 50 ohm
let balance_code = 0
let best = 1e9
let code = 0
while code < 32
  let miss = abs(rleg[code] - 50)
  if miss < best
    let best = miss
    let balance_code = code
  end
  let code = code + 1
end

let leg_r_code0 = rleg[0]
let leg_r_code16 = rleg[16]
let leg_r_code31 = rleg[31]
let leg_r_balance = rleg[balance_code]
let legn_r_balance = rlegn[balance_code]
let lsb_pct = 100*(1/rleg[16] - 1/rleg[15])*50
echo "leg_r_code0 = $&leg_r_code0"
echo "leg_r_code16 = $&leg_r_code16"
echo "leg_r_code31 = $&leg_r_code31"
echo "balance_code = $&balance_code"
echo "leg_r_balance = $&leg_r_balance"
echo "legn_r_balance = $&legn_r_balance"
echo "lsb_pct = $&lsb_pct"

* replica ratio at a spread of codes
foreach c 0 8 16 24 31
  let ratio_err = 100*(rrep[$c]/(8*rleg[$c]) - 1)
  echo "ratio_err_pct_code$c = $&ratio_err"
end
let worst = 0
let code = 0
while code < 32
  let err = abs(100*(rrep[code]/(8*rleg[code]) - 1))
  if err > worst
    let worst = err
  end
  let code = code + 1
end
echo "ratio_err_worst_pct = $&worst"

* input capacitance at the balance code and both ends
set balance = "$&balance_code"
set first = 1
foreach c $balance 0 31
  let bit0 = $c - 2*floor($c/2)
  let bit1 = floor($c/2) - 2*floor($c/4)
  let bit2 = floor($c/4) - 2*floor($c/8)
  let bit3 = floor($c/8) - 2*floor($c/16)
  let bit4 = floor($c/16)
  let level = bit0*supply
  alter vc0 dc = $&level
  let level = bit1*supply
  alter vc1 dc = $&level
  let level = bit2*supply
  alter vc2 dc = $&level
  let level = bit3*supply
  alter vc3 dc = $&level
  let level = bit4*supply
  alter vc4 dc = $&level
  ac lin 1 1e9 1e9
  let cin_ff = imag(-i(vinp))/(2*pi*1e9)*1e15
  echo "input_cap_ff_code$c = $&cin_ff"
  if $first > 0
    echo "input_cap_ff_balance = $&cin_ff"
    set first = 0
  end
  setplot $store
end
.endc
.end
