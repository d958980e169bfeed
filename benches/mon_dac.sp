mon_dac bench: transfer in both ranges, common mode, h1 copy against tap_dac, settling and kickback from the monitor slicer
vsup vdd 0 {vdd}
vmdac vdd vdd_dac 0
iib vdd ib 20u
iibtap vdd ibtap 20u

* code drivers: a shared step in series with each bit's static level, behind 1k
vstep step 0 pulse(0 {vdd} 20n 50p 50p 1 2)
vb0 b0 step 0
vb1 b1 step 0
vb2 b2 step 0
vb3 b3 step 0
vb4 b4 step 0
vb5 b5 step 0
vb6 b6 step 0
rb0 b0 code0 1k
rb1 b1 code1 1k
rb2 b2 code2 1k
rb3 b3 code3 1k
rb4 b4 code4 1k
rb5 b5 code5 1k
rb6 b6 code6 1k

* tap code and sign, shared with the reference tap_dac as in the lane
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vsign sg 0 {vdd}
rt0 t0 tap0 1k
rt1 t1 tap1 1k
rt2 t2 tap2 1k
rt3 t3 tap3 1k
rt4 t4 tap4 1k
rsign sg h1sign 1k

* CTLE in mission for the common-mode reference, inputs at the centre tap's VDD/2
iibc vdd ibc 20u
vvcm vcm 0 {vdd/2}
vcal cal 0 0
ven en 0 {vdd}
vboost2 boost2 0 {vdd}
xctle vcm vcm vcm cal ctp ctn 0 0 boost2 ibc en cmref vdd 0 ctle
cw_ctp ctp 0 15f
cw_ctn ctn 0 15f
cw_cmref cmref 0 10f

vrange rg 0 0
rrange rg range 1k
xdut code0 code1 code2 code3 code4 code5 code6 tap0 tap1 tap2 tap3 tap4 h1sign range ib cmref thp thn vdd_dac 0 mon_dac
cw_thp thp 0 20f
cw_thn thn 0 20f

* reference tap_dac, with the data slicers' threshold load as capacitors
xtap tap0 tap1 tap2 tap3 tap4 ibtap cmref tthp tthn vdd 0 tap_dac
c_slicers_thp tthp 0 40f
c_slicers_thn tthn 0 40f
cw_tthp tthp 0 30f
cw_tthn tthn 0 30f

* monitor slicer on ck0, data at 0.68 VDD toggling every bit
vck0 cks0 0 pulse(0 {vdd} 0.45n 50p 50p 450p 1n)
rck0 cks0 ck0 50
vip ip 0 pulse({0.68*vdd+0.2} {0.68*vdd-0.2} 0.2n 50p 50p 0.95n 2n)
vin in 0 pulse({0.68*vdd-0.2} {0.68*vdd+0.2} 0.2n 50p 50p 0.95n 2n)
rip ip inp 200
rin in inn 200
vtrim4 trimhi 0 {vdd}
islm vdd ibsm 20u
xsmon inp inn thp thn ck0 0 0 0 0 trimhi ibsm qmon qbmon vdd 0 slicer
cw_qmon qmon 0 5f

.control
set num_threads=1
op
let vsupply = v(vdd)
setplot const
let supply = op1.vsupply

* static transfer with h1 off (tap 0), one operating point per code, at x1 and then x2
let diff = vector(256)*0
let cm = vector(256)*0
let ctlecm = 0
let isup = 0
let code = 0
while code < 256
  let c = code % 128
  let bit0 = supply*(c % 2)
  let bit1 = supply*(floor(c/2) % 2)
  let bit2 = supply*(floor(c/4) % 2)
  let bit3 = supply*(floor(c/8) % 2)
  let bit4 = supply*(floor(c/16) % 2)
  let bit5 = supply*(floor(c/32) % 2)
  let bit6 = supply*(floor(c/64) % 2)
  let bitr = supply*floor(code/128)
  alter vb0 dc = $&bit0
  alter vb1 dc = $&bit1
  alter vb2 dc = $&bit2
  alter vb3 dc = $&bit3
  alter vb4 dc = $&bit4
  alter vb5 dc = $&bit5
  alter vb6 dc = $&bit6
  alter vrange dc = $&bitr
  op
  let const.diff[const.code] = v(thp) - v(thn)
  let const.cm[const.code] = (v(thp) + v(thn))/2
  let const.ctlecm = (v(ctp) + v(ctn))/2
  if const.code eq 127
    let const.isup = i(vmdac)
  end
  let const.code = const.code + 1
end
setplot const
let x2 = diff[128,255]
let diff = diff[0,127]

let step = (diff[127] - diff[0])/127
let inl = vecmax(abs(diff - diff[0] - step*vector(128)))/step
let step_x2 = (x2[127] - x2[0])/127
let inl_x2 = vecmax(abs(x2 - x2[0] - step_x2*vector(128)))/step_x2
let step_mv = step*1e3
let code0_mv = diff[0]*1e3
let code64_mv = diff[64]*1e3
let code127_mv = diff[127]*1e3
let step_x2_mv = step_x2*1e3
let code0_x2_mv = x2[0]*1e3
let code64_x2_mv = x2[64]*1e3
let code127_x2_mv = x2[127]*1e3
let range_ratio = step_x2/step
let cm_err_max_mv = (vecmax(cm) - ctlecm)*1e3
let cm_err_min_mv = (vecmin(cm) - ctlecm)*1e3
let isup_ua = isup*1e6
echo "step_mv = $&step_mv"
echo "code0_mv = $&code0_mv"
echo "code64_mv = $&code64_mv"
echo "code127_mv = $&code127_mv"
echo "inl_lsb = $&inl"
echo "step_x2_mv = $&step_x2_mv"
echo "code0_x2_mv = $&code0_x2_mv"
echo "code64_x2_mv = $&code64_x2_mv"
echo "code127_x2_mv = $&code127_x2_mv"
echo "inl_x2_lsb = $&inl_x2"
echo "range_ratio = $&range_ratio"
echo "cm_err_max_mv = $&cm_err_max_mv"
echo "cm_err_min_mv = $&cm_err_min_mv"
echo "isup_ua = $&isup_ua"

* h1 copy at code 64: tap 10 (01010) and 31, each sign, at x1
alter vrange dc = 0
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = 0
alter vb4 dc = 0
alter vb5 dc = 0
alter vb6 dc = supply

alter vt1 dc = supply
alter vt3 dc = supply
op
let mon = v(thp) - v(thn)
let ref = v(tthp) - v(tthn)
let h1_tap10_mv = ref*1e3
let h1_tap10_plus_mv = mon*1e3
let h1_tap10_plus_err_pct = (mon/ref - 1)*100
echo "h1_tap10_mv = $&h1_tap10_mv"
echo "h1_tap10_plus_mv = $&h1_tap10_plus_mv"
echo "h1_tap10_plus_err_pct = $&h1_tap10_plus_err_pct"
alter vsign dc = 0
op
let mon = v(thp) - v(thn)
let ref = v(tthp) - v(tthn)
let h1_tap10_minus_mv = mon*1e3
let h1_tap10_minus_err_pct = (-mon/ref - 1)*100
echo "h1_tap10_minus_mv = $&h1_tap10_minus_mv"
echo "h1_tap10_minus_err_pct = $&h1_tap10_minus_err_pct"

alter vt0 dc = supply
alter vt2 dc = supply
alter vt4 dc = supply
alter vsign dc = supply
op
let mon = v(thp) - v(thn)
let ref = v(tthp) - v(tthn)
let h1_tap31_mv = ref*1e3
let h1_tap31_plus_mv = mon*1e3
let h1_tap31_plus_err_pct = (mon/ref - 1)*100
echo "h1_tap31_mv = $&h1_tap31_mv"
echo "h1_tap31_plus_mv = $&h1_tap31_plus_mv"
echo "h1_tap31_plus_err_pct = $&h1_tap31_plus_err_pct"
alter vsign dc = 0
op
let mon = v(thp) - v(thn)
let ref = v(tthp) - v(tthn)
let h1_tap31_minus_mv = mon*1e3
let h1_tap31_minus_err_pct = (-mon/ref - 1)*100
echo "h1_tap31_minus_mv = $&h1_tap31_minus_mv"
echo "h1_tap31_minus_err_pct = $&h1_tap31_minus_err_pct"

* h1 copy at tap 31 at x2, where it doubles with the monitor's steps
alter vrange dc = supply
alter vsign dc = supply
op
let mon = v(thp) - v(thn)
let ref = v(tthp) - v(tthn)
let h1_tap31_plus_x2_mv = mon*1e3
let h1_tap31_plus_x2_err_pct = (mon/(2*ref) - 1)*100
echo "h1_tap31_plus_x2_mv = $&h1_tap31_plus_x2_mv"
echo "h1_tap31_plus_x2_err_pct = $&h1_tap31_plus_x2_err_pct"
alter vsign dc = 0
op
let mon = v(thp) - v(thn)
let ref = v(tthp) - v(tthn)
let h1_tap31_minus_x2_mv = mon*1e3
let h1_tap31_minus_x2_err_pct = (-mon/(2*ref) - 1)*100
echo "h1_tap31_minus_x2_mv = $&h1_tap31_minus_x2_mv"
echo "h1_tap31_minus_x2_err_pct = $&h1_tap31_minus_x2_err_pct"
alter vrange dc = 0

* step from code 0 to 127 at 20 ns, h1 off, with the monitor slicer clocking
alter vb6 dc = 0
alter vt0 dc = 0
alter vt1 dc = 0
alter vt2 dc = 0
alter vt3 dc = 0
alter vt4 dc = 0
alter vsign dc = supply
tran 10p 150n
linearize v(thp) v(thn) v(xdut.corep) v(xdut.coren)
let out = v(thp) - v(thn)
let core = v(xdut.corep) - v(xdut.coren)
let common = (v(thp) + v(thn))/2
let window = time gt 120n
let kick_peak_mv = (vecmax(out - 1e3*(1 - window)) - vecmin(out + 1e3*(1 - window)))*1e3
let kick_cm_mv = (vecmax(common - 1e3*(1 - window)) - vecmin(common + 1e3*(1 - window)))*1e3

* The pins carry each kick as the CTLE's outputs do, and the input side sees the same, so settling
* is read on the core, which sets the DAC's value. Core and pins are sampled 10 ps before every
* clock edge, where a decision starts.
let samples = 299
let level = vector(samples)*0
let pin = vector(samples)*0
let at = vector(samples)*0
let k = 0
while k < samples
  let index = 44 + 50*k
  let level[k] = core[index]
  let pin[k] = out[index]
  let at[k] = time[index]
  let k = k + 1
end
let last = at[samples - 1]
if abs(last - 149.44n) lt 1p
  let final = mean(level[samples - 20, samples - 1])
  let outside = abs(level - final) gt 0.5*const.step
  let settle_ns = (vecmax(at*outside) - 20n)*1e9
  let late = at gt 120n
  let kick_mv = (vecmax(level - 1e3*(1 - late)) - vecmin(level + 1e3*(1 - late)))*1e3
  let kick_pin_mv = (vecmax(pin - 1e3*(1 - late)) - vecmin(pin + 1e3*(1 - late)))*1e3
  echo "settle_ns = $&settle_ns"
  echo "kick_mv = $&kick_mv"
  echo "kick_pin_mv = $&kick_pin_mv"
else
  echo "sample grid does not end at 149.44 ns"
end
echo "kick_peak_mv = $&kick_peak_mv"
echo "kick_cm_mv = $&kick_cm_mv"
.endc
.end
