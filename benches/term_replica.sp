term_replica RCAL voltage against code with the pin resistor and cal_ref

vdd vdd 0 {vdd}
vddrep vddr 0 {vdd}
vddref vddf 0 {vdd}

* enable and static code bits, set by the control block
ven ens 0 {vdd}
ren ens en 1k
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

* replica on the RCAL pad, pin resistor to board ground
xrep vddr rcal c0 c1 c2 c3 c4 en 0 term_replica
xpad rcal vdd 0 rx_pad
rpin rcal 0 {rpin}

* reference and the comparator gates that both nets drive
xref vref en vddf 0 cal_ref
c_cal_cmp_gate_rcal rcal 0 20f
c_cal_cmp_gate_vref vref 0 20f

.control
set num_threads=1
op
let supply_now = v(vdd)
set supply_value = "$&supply_now"
setplot new
set store = $curplot
let supply = $supply_value
let vrcal = vector(32)
let vreference = vector(32)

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
  let {$store}.vrcal[{$store}.code] = v(rcal)
  let {$store}.vreference[{$store}.code] = v(vref)
  setplot $store
  let code = code + 1
end

* trip code: first code whose RCAL voltage is above the reference
let balance_code = 32
let code = 31
while code >= 0
  if vrcal[code] > vreference[code]
    let balance_code = code
  end
  let code = code - 1
end
let vrcal_code0_mv = vrcal[0]*1e3
let vrcal_code16_mv = vrcal[16]*1e3
let vrcal_code31_mv = vrcal[31]*1e3
let vref_mv = vreference[16]*1e3
echo "vrcal_code0_mv = $&vrcal_code0_mv"
echo "vrcal_code16_mv = $&vrcal_code16_mv"
echo "vrcal_code31_mv = $&vrcal_code31_mv"
echo "vref_mv = $&vref_mv"
echo "balance_code = $&balance_code"
if balance_code > 0
  if balance_code < 32
    let step_mv = (vrcal[balance_code] - vrcal[balance_code - 1])*1e3
    let miss_mv = (vrcal[balance_code] - vreference[balance_code])*1e3
    echo "mv_per_lsb = $&step_mv"
    echo "rcal_minus_vref_at_trip_mv = $&miss_mv"
  end
end

* every code, for the model
let code = 0
while code < 32
  let value = vrcal[code]*1e3
  echo "vrcal_mv_code$&code = $&value"
  let code = code + 1
end

* powered down, codes all low then all high
alter ven dc = 0
alter vc0 dc = 0
alter vc1 dc = 0
alter vc2 dc = 0
alter vc3 dc = 0
alter vc4 dc = 0
op
let idd_off_na = -i(vddrep)*1e9
echo "replica_idd_en_low_code0_na = $&idd_off_na"
let idd_ref_off_na = -i(vddref)*1e9
echo "cal_ref_idd_en_low_na = $&idd_ref_off_na"
setplot $store
alter vc0 dc = $&supply
alter vc1 dc = $&supply
alter vc2 dc = $&supply
alter vc3 dc = $&supply
alter vc4 dc = $&supply
op
let idd_off_na = -i(vddrep)*1e9
echo "replica_idd_en_low_code31_na = $&idd_off_na"
.endc
.end
