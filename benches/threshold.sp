threshold bench: switching point at the slicer input against the DAC code, tap and monitor DACs on their slicers

* supplies and bias
vsup vdd 0 {vdd}
iibt vdd ibt 20u
iibm vdd ibm 20u
isl0 vdd ibs0 20u
isl1 vdd ibs1 20u
isl2 vdd ibs2 20u
isl3 vdd ibs3 20u
isl4 vdd ibs4 20u
iibc vdd ibc 20u

* CTLE in mission at the middle boost code, inputs at the centre tap's VDD/2, for the DACs'
* reference and the slicers' input common mode
vvcm vcm 0 {vdd/2}
vcal cal 0 0
ven en 0 {vdd}
vboost2 boost2 0 {vdd}
xctle vcm vcm vcm cal ctp ctn 0 0 boost2 ibc en cmref vdd 0 ctle
cw_ctp ctp 0 15f
cw_ctn ctn 0 15f
cw_cmref cmref 0 10f

* code pins, set by alter
vt0 tap0 0 0
vt1 tap1 0 0
vt2 tap2 0 0
vt3 tap3 0 0
vt4 tap4 0 0
vm0 mon0 0 0
vm1 mon1 0 0
vm2 mon2 0 0
vm3 mon3 0 0
vm4 mon4 0 0
vm5 mon5 0 0
vm6 mon6 0 {vdd}
vzero zero 0 0
vsign h1sign 0 {vdd}
vrange range 0 0

* DACs with their routes
xtap tap0 tap1 tap2 tap3 tap4 ibt cmref thp thn vdd 0 tap_dac
xmon mon0 mon1 mon2 mon3 mon4 mon5 mon6 zero zero zero zero zero h1sign range ibm cmref mthp mthn vdd 0 mon_dac
cw_thp thp 0 30f
cw_thn thn 0 30f
cw_mthp mthp 0 20f
cw_mthn mthn 0 20f

* clocks
vck0 cks0 0 pulse(0 {vdd} 0.45n 50p 50p 450p 1n)
vck180 cks180 0 pulse(0 {vdd} 0.95n 50p 50p 450p 1n)
rck0 cks0 ck0 50
rck180 cks180 ck180 50
vtrim4 trimhi 0 {vdd}

* Successive approximation in the circuit. In the reset phase after each decision the level
* moves by a step against that decision, and the step halves every cycle down to a floor of
* 0.2 mV. The slicers' kickback on the DACs' bypass capacitors gives the slicer a memory of its
* last decisions, so a plain search ends anywhere in a band of about 1 mV. Over the last seven
* cycles the level dithers across that band instead, and its mean is the switching point.
* The slicers clock for 20 ns at the DAC's value before the search starts, as they always run
* in the lane. Their first evaluations pull the tap DAC's common mode down by about 10 mV at ss,
* and its servo takes tens of ns to bring it back. A search that started with the clocks ran
* during that recovery, and wherever E+'s first decision was 0 it ended on a ramp about 2.7 mV
* above the other codes.
vgate gate 0 pulse(0 1 21n 20p 20p 300p 1n)
vx0t x0t 0 0
vdxt dxt 0 1m
vx0m x0m 0 0
vdxm dxm 0 1m
bacct 0 acct i = 3.125e-3*v(gate)*max(v(dxt)*exp(-max(time-21e-9, 0)*0.693147e9), 0.2e-3)*(v(qep) > 0.5*v(vdd) ? -1 : 1)
baccm 0 accm i = 3.125e-3*v(gate)*max(v(dxm)*exp(-max(time-21e-9, 0)*0.693147e9), 0.2e-3)*(v(qmon) > 0.5*v(vdd) ? -1 : 1)
cacct acct 0 1p
caccm accm 0 1p
racct acct 0 1t
raccm accm 0 1t

* Each group of slicers sees the CTLE's output as its own 840 ohm loads and 1.2 kohm shunt poly from
* the CTLE's output common mode, with 65 fF a side for the drain and Miller capacitance. An AC run of
* the resized CTLE at the middle boost code, less its load and shunt poly, gave 57 to 67 fF a side at
* 3 GHz, where the kick lies, at ss, tt and ff, differential and common mode alike. The differential
* part rises at lower frequencies (83 to 117 fF at 1 GHz), so a plain capacitor fits only near the kick.
* A transient with the CTLE itself as the source gave the same switching points but ran ten times
* longer. The test level is a differential current across the pins, its gain set from an operating
* point so that the level in volts is the level at the pins.
bccm ccm 0 v = (v(ctp) + v(ctn))/2
xrlpt ccm inpt 0 sky130_fd_pr__res_high_po w=2.85 l=6.18
xrlnt ccm innt 0 sky130_fd_pr__res_high_po w=2.85 l=6.18
xrsht inpt innt 0 sky130_fd_pr__res_high_po w=2.85 l=8.9
xrlpm ccm inpm 0 sky130_fd_pr__res_high_po w=2.85 l=6.18
xrlnm ccm innm 0 sky130_fd_pr__res_high_po w=2.85 l=6.18
xrshm inpm innm 0 sky130_fd_pr__res_high_po w=2.85 l=8.9
cdpt inpt 0 65f
cdnt innt 0 65f
cdpm inpm 0 65f
cdnm innm 0 65f
vgt gt 0 5m
vgm gm 0 5m
bit innt inpt i = v(gt)*(v(x0t) + v(acct))
bim innm inpm i = v(gm)*(v(x0m) + v(accm))
cw_inpt inpt 0 15f
cw_innt innt 0 15f
cw_inpm inpm 0 15f
cw_innm innm 0 15f

* the four data slicers on the tap DAC, E- and O- swapped, E+ measured
xsep inpt innt thp thn ck0 0 0 0 0 trimhi ibs0 qep qbep vdd 0 slicer
xsen inpt innt thn thp ck0 0 0 0 0 trimhi ibs1 qen qben vdd 0 slicer
xsop inpt innt thp thn ck180 0 0 0 0 trimhi ibs2 qop qbop vdd 0 slicer
xson inpt innt thn thp ck180 0 0 0 0 trimhi ibs3 qon qbon vdd 0 slicer
xsmon inpm innm mthp mthn ck0 0 0 0 0 trimhi ibs4 qmon qbmon vdd 0 slicer
cw_qep qep 0 8f
cw_qen qen 0 8f
cw_qop qop 0 8f
cw_qon qon 0 8f
cw_qmon qmon 0 8f

.options noopiter klu method=gear

.control
set num_threads=1
save v(vdd) v(thp) v(thn) v(mthp) v(mthn) v(ctp) v(ctn) v(inpt) v(innt) v(inpm) v(innm) v(acct) v(accm) v(qep) v(qmon)

* cases: every tap code, and the monitor every eighth code and code 127 in both ranges
compose moncodes values 0 8 16 24 32 40 48 56 64 72 80 88 96 104 112 120 127
let nmon = length(moncodes)
let ncase = 2*nmon
let tapsw = vector(32)*0
let tapdac = vector(32)*0
let monsw = vector(ncase)*0
let mondac = vector(ncase)*0
let moncode = vector(ncase)*0
let monrange = vector(ncase)*0
let tapcm = vector(32)*0
let moncm = vector(ncase)*0
let ctlecm = 0
let unbracketed = 0
let supply = 0
let dt = 0
let dm = 0
let ct = 0
let cmon = 0
let cc = 0
let et = 0
let em = 0
let offt = 0
let offm = 0
let gaint = 0
let gainm = 0
op
let const.supply = v(vdd)
setplot const
let k = 0
while k < ncase
  let tc = k % 32
  let mc = moncodes[k % nmon]
  let rg = floor(k/nmon)
  let moncode[k] = mc
  let monrange[k] = rg
  let b = supply*(tc % 2)
  alter vt0 dc = $&b
  let b = supply*(floor(tc/2) % 2)
  alter vt1 dc = $&b
  let b = supply*(floor(tc/4) % 2)
  alter vt2 dc = $&b
  let b = supply*(floor(tc/8) % 2)
  alter vt3 dc = $&b
  let b = supply*(floor(tc/16) % 2)
  alter vt4 dc = $&b
  let b = supply*(mc % 2)
  alter vm0 dc = $&b
  let b = supply*(floor(mc/2) % 2)
  alter vm1 dc = $&b
  let b = supply*(floor(mc/4) % 2)
  alter vm2 dc = $&b
  let b = supply*(floor(mc/8) % 2)
  alter vm3 dc = $&b
  let b = supply*(floor(mc/16) % 2)
  alter vm4 dc = $&b
  let b = supply*(floor(mc/32) % 2)
  alter vm5 dc = $&b
  let b = supply*(floor(mc/64) % 2)
  alter vm6 dc = $&b
  let b = supply*rg
  alter vrange dc = $&b

  * the DACs' own values, then the gain from current to level at the DAC's value, then the
  * search about it
  alter vx0t dc = 0
  alter vx0m dc = 0
  alter vgt dc = 0.005
  alter vgm dc = 0.005
  op
  let const.dt = v(thp) - v(thn)
  let const.dm = v(mthp) - v(mthn)
  let const.ct = (v(thp) + v(thn))/2
  let const.cmon = (v(mthp) + v(mthn))/2
  let const.cc = (v(ctp) + v(ctn))/2
  let const.offt = v(inpt) - v(innt)
  let const.offm = v(inpm) - v(innm)
  setplot const
  alter vx0t dc = $&dt
  alter vx0m dc = $&dm
  op
  let const.gaint = 0.005*dt/(v(inpt) - v(innt) - offt)
  let const.gainm = 0.005*dm/(v(inpm) - v(innm) - offm)
  setplot const
  let wt = 0.06*abs(dt) + 0.004
  let wm = 0.06*abs(dm) + 0.004
  alter vgt dc = $&gaint
  alter vgm dc = $&gainm
  alter vdxt dc = $&wt
  alter vdxm dc = $&wm
  tran 5p 35.4n 0 10p
  meas tran mt avg v(acct) from=28.4n to=35.4n
  meas tran mm avg v(accm) from=28.4n to=35.4n
  let const.et = mt
  let const.em = mm
  setplot const
  if (abs(et) gt 1.7*wt) or (abs(em) gt 1.7*wm)
    let unbracketed = unbracketed + 1
  end
  if k lt 32
    let tapsw[tc] = offt + dt + et
    let tapdac[tc] = dt
    let tapcm[tc] = ct - cc
  end
  let monsw[k] = offm + dm + em
  let mondac[k] = dm
  let moncm[k] = cmon - cc
  let ctlecm = cc
  let swt = offt + dt + et
  let swm = offm + dm + em
  echo "case $&k tap $&tc $&dt $&swt monitor $&mc $&rg $&dm $&swm"
  let k = k + 1
end

* The slicer's own offset is the intercept of a quadratic through the switching points against
* the DAC's value, fitted over the codes at 8 mV or more. A straight line put the tap's one-sided
* curvature into its intercept. Below 8 mV the swapped E- slicer sits near its own switching
* point too, and its kickback moves the tap DAC's output.
let skip = 0.008
let sums = vector(8)*0
let k = 0
while k lt 32
  if abs(tapdac[k]) ge skip
    let x = tapdac[k]
    let y = tapsw[k]
    let sums[0] = sums[0] + 1
    let sums[1] = sums[1] + x
    let sums[2] = sums[2] + x*x
    let sums[3] = sums[3] + x*x*x
    let sums[4] = sums[4] + x*x*x*x
    let sums[5] = sums[5] + y
    let sums[6] = sums[6] + x*y
    let sums[7] = sums[7] + x*x*y
  end
  let k = k + 1
end
let det = sums[0]*(sums[2]*sums[4] - sums[3]*sums[3]) - sums[1]*(sums[1]*sums[4] - sums[3]*sums[2]) + sums[2]*(sums[1]*sums[3] - sums[2]*sums[2])
let tapzero = (sums[5]*(sums[2]*sums[4] - sums[3]*sums[3]) - sums[1]*(sums[6]*sums[4] - sums[3]*sums[7]) + sums[2]*(sums[6]*sums[3] - sums[2]*sums[7]))/det
let tapworst = 0
let tapskipped = 0
let k = 0
while k lt 32
  if abs(tapdac[k]) ge skip
    let err = (tapsw[k] - tapzero)/tapdac[k] - 1
    if abs(err) gt abs(tapworst)
      let tapworst = err
    end
  else
    let tapskipped = tapskipped + 1
  end
  let k = k + 1
end

let monzero = vector(2)*0
let monworst = vector(2)*0
let monskipped = 0
let rg = 0
while rg lt 2
  let sums = vector(8)*0
  let k = 0
  while k lt ncase
    if (monrange[k] eq rg) and (abs(mondac[k]) ge skip)
      let x = mondac[k]
      let y = monsw[k]
      let sums[0] = sums[0] + 1
      let sums[1] = sums[1] + x
      let sums[2] = sums[2] + x*x
      let sums[3] = sums[3] + x*x*x
      let sums[4] = sums[4] + x*x*x*x
      let sums[5] = sums[5] + y
      let sums[6] = sums[6] + x*y
      let sums[7] = sums[7] + x*x*y
    end
    let k = k + 1
  end
  let det = sums[0]*(sums[2]*sums[4] - sums[3]*sums[3]) - sums[1]*(sums[1]*sums[4] - sums[3]*sums[2]) + sums[2]*(sums[1]*sums[3] - sums[2]*sums[2])
  let monzero[rg] = (sums[5]*(sums[2]*sums[4] - sums[3]*sums[3]) - sums[1]*(sums[6]*sums[4] - sums[3]*sums[7]) + sums[2]*(sums[6]*sums[3] - sums[2]*sums[7]))/det
  let k = 0
  while k lt ncase
    if monrange[k] eq rg
      if abs(mondac[k]) ge skip
        let err = (monsw[k] - monzero[rg])/mondac[k] - 1
        if abs(err) gt abs(monworst[rg])
          let monworst[rg] = err
        end
      else
        let monskipped = monskipped + 1
      end
    end
    let k = k + 1
  end
  let rg = rg + 1
end
let worst = monworst[0]
if abs(monworst[1]) gt abs(worst)
  let worst = monworst[1]
end

* common mode of each DAC against the CTLE's output
let tapcm_max = vecmax(tapcm)*1e3
let tapcm_min = vecmin(tapcm)*1e3
let moncm_max = vecmax(moncm)*1e3
let moncm_min = vecmin(moncm)*1e3

let tap_pct = tapworst*100
let mon_pct = worst*100
let mon_x1_pct = monworst[0]*100
let mon_x2_pct = monworst[1]*100
let tap_full = (tapdac[31] - tapdac[0])*1e3
let top1 = nmon - 1
let top2 = ncase - 1
let mon_x1_span = (mondac[top1] - mondac[0])*1e3
let mon_x2_span = (mondac[top2] - mondac[nmon])*1e3
let ctle_cm = ctlecm*1e3
let tap_offset = tapzero*1e3
let mon_x1_offset = monzero[0]*1e3
let mon_x2_offset = monzero[1]*1e3
echo "tap_threshold_err_worst_pct = $&tap_pct"
echo "monitor_threshold_err_worst_pct = $&mon_pct"
echo "monitor_x1_err_worst_pct = $&mon_x1_pct"
echo "monitor_x2_err_worst_pct = $&mon_x2_pct"
echo "tap_span_mv = $&tap_full"
echo "monitor_x1_span_mv = $&mon_x1_span"
echo "monitor_x2_span_mv = $&mon_x2_span"
echo "tap_cm_err_max_mv = $&tapcm_max"
echo "tap_cm_err_min_mv = $&tapcm_min"
echo "monitor_cm_err_max_mv = $&moncm_max"
echo "monitor_cm_err_min_mv = $&moncm_min"
echo "ctle_cm_mv = $&ctle_cm"
echo "tap_slicer_offset_mv = $&tap_offset"
echo "monitor_x1_slicer_offset_mv = $&mon_x1_offset"
echo "monitor_x2_slicer_offset_mv = $&mon_x2_offset"
echo "tap_codes_skipped = $&tapskipped"
echo "monitor_codes_skipped = $&monskipped"
echo "unbracketed_searches = $&unbracketed"
.endc
.end
