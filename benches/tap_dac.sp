tap_dac bench: transfer, linearity, common mode, settling and kickback from four slicers
vsup vdd 0 {vdd}
vmdac vdd vdd_dac 0
iib vdd ib 20u

* code drivers: a shared step in series with each bit's static level, behind 1k
vstep step 0 pulse(0 {vdd} 20n 50p 50p 1 2)
vb0 b0 step 0
vb1 b1 step 0
vb2 b2 step 0
vb3 b3 step 0
vb4 b4 step 0
rb0 b0 code0 1k
rb1 b1 code1 1k
rb2 b2 code2 1k
rb3 b3 code3 1k
rb4 b4 code4 1k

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

xdut code0 code1 code2 code3 code4 ib cmref thp thn vdd_dac 0 tap_dac
cw_thp thp 0 30f
cw_thn thn 0 30f

* slicer clocks and data at 0.68 VDD, decisions toggling every bit
vck0 cks0 0 pulse(0 {vdd} 0.45n 50p 50p 450p 1n)
vck180 cks180 0 pulse(0 {vdd} 0.95n 50p 50p 450p 1n)
rck0 cks0 ck0 50
rck180 cks180 ck180 50
vip ip 0 pulse({0.68*vdd+0.125} {0.68*vdd-0.125} 0.2n 50p 50p 0.95n 2n)
vin in 0 pulse({0.68*vdd-0.125} {0.68*vdd+0.125} 0.2n 50p 50p 0.95n 2n)
rip ip inp 200
rin in inn 200
vtrim4 trimhi 0 {vdd}
isl0 vdd ibs0 20u
isl1 vdd ibs1 20u
isl2 vdd ibs2 20u
isl3 vdd ibs3 20u

* E+ and O+ straight, E- and O- swapped
xsep inp inn thp thn ck0 0 0 0 0 trimhi ibs0 qep qbep vdd 0 slicer
xsen inp inn thn thp ck0 0 0 0 0 trimhi ibs1 qen qben vdd 0 slicer
xsop inp inn thp thn ck180 0 0 0 0 trimhi ibs2 qop qbop vdd 0 slicer
xson inp inn thn thp ck180 0 0 0 0 trimhi ibs3 qon qbon vdd 0 slicer
cw_qep qep 0 3f
cw_qen qen 0 3f
cw_qop qop 0 3f
cw_qon qon 0 3f

.control
set num_threads=1

* static transfer, one operating point per code
op
let vsupply = v(vdd)
setplot const
let supply = op1.vsupply
let diff = vector(32)*0
let cm = vector(32)*0
let ctlecm = 0
let isup = 0
let code = 0
while code < 32
  let bit0 = supply*(code % 2)
  let bit1 = supply*(floor(code/2) % 2)
  let bit2 = supply*(floor(code/4) % 2)
  let bit3 = supply*(floor(code/8) % 2)
  let bit4 = supply*(floor(code/16) % 2)
  alter vb0 dc = $&bit0
  alter vb1 dc = $&bit1
  alter vb2 dc = $&bit2
  alter vb3 dc = $&bit3
  alter vb4 dc = $&bit4
  op
  let const.diff[const.code] = v(thp) - v(thn)
  let const.cm[const.code] = (v(thp) + v(thn))/2
  let const.ctlecm = (v(ctp) + v(ctn))/2
  let const.isup = i(vmdac)
  let const.code = const.code + 1
end
setplot const

let step = (diff[31] - diff[0])/31
let line = diff[0] + step*vector(32)
let inl = vecmax(abs(diff - line))/step
let dnl = vecmax(abs(diff[1,31] - diff[0,30] - step))/step
let step_mv = step*1e3
let code0_mv = diff[0]*1e3
let code16_mv = diff[16]*1e3
let code31_mv = diff[31]*1e3
let cm_code0_mv = cm[0]*1e3
let cm_code31_mv = cm[31]*1e3
let isup_ua = isup*1e6
let cm_err_max_mv = (vecmax(cm) - ctlecm)*1e3
let cm_err_min_mv = (vecmin(cm) - ctlecm)*1e3
echo "step_mv = $&step_mv"
echo "code0_mv = $&code0_mv"
echo "code16_mv = $&code16_mv"
echo "code31_mv = $&code31_mv"
echo "cm_code0_mv = $&cm_code0_mv"
echo "cm_code31_mv = $&cm_code31_mv"
echo "inl_lsb = $&inl"
echo "dnl_lsb = $&dnl"
echo "isup_ua = $&isup_ua"
echo "cm_err_max_mv = $&cm_err_max_mv"
echo "cm_err_min_mv = $&cm_err_min_mv"

* step from code 0 to 31 at 20 ns with the slicers clocking
alter vb0 dc = 0
alter vb1 dc = 0
alter vb2 dc = 0
alter vb3 dc = 0
alter vb4 dc = 0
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
