ctle small-signal response over the eight boost codes

* supply of the cell and its bias current
vdd vdd 0 {vdd}
iib vdd ib 20u
ven en 0 {vdd}
vcal cal 0 0

* centre tap, a stand-in for rx_vcm on its own supply
vdd_vcm vdd_vcm 0 {vdd}
rvcm_top vdd_vcm vcm 18k
rvcm_bot vcm 0 18k
cvcm_bypass vcm 0 50p

* boost code, set per pass below
.param bit0=0 bit1=0 bit2=0
vb0 boost0 0 {vdd*bit0}
vb1 boost1 0 {vdd*bit1}
vb2 boost2 0 {vdd*bit2}

* boost code the link model chose at each corner in the model bench, told apart by the supply
.param chosen_tt=2 chosen_ss=2 chosen_ff=3
.param chosen_code = {vdd < 1.75 ? chosen_ss : (vdd > 1.85 ? chosen_ff : chosen_tt)}
vchosen chosen 0 {chosen_code}

* far end behind 50 ohm, pads and termination legs
vtxp txp vcm dc 0 ac 0.5
vtxn txn vcm dc 0 ac -0.5
rtxp txp padp 50
rtxn txn padn 50
cpad_p padp 0 200f
cpad_n padn 0 200f
rleg_p padp vcm 50
rleg_n padn vcm 50

* input current sense, for the capacitance the CTLE adds at the pads
vsense_p padp inp 0
vsense_n padn inn 0

xdut inp inn vcm cal outp outn boost0 boost1 boost2 ib en cmref vdd 0 ctle

* the common-mode reference feeds two DAC servo inputs
ccmref cmref 0 10f

* 100 fF to ground on each side of a like drive, a check on the capacitance arithmetic
vref_p refp 0 dc 0 ac 0.25
vref_n refn 0 dc 0 ac -0.25
vsense_rp refp refcp 0
vsense_rn refn refcn 0
cref_p refcp 0 100f
cref_n refcn 0 100f

* the five slicers as the lane wires them, clocks low, thresholds at the CTLE's common-mode
* target, trims at mid code, and the lane's route on each output
vdd_slicer vdd_slicer 0 {vdd}
vthr thr 0 {0.68*vdd}
vck ck 0 0
vtrim_hi trim_hi 0 {vdd}
vtrim_lo trim_lo 0 0
xs_ep outp outn thr thr ck trim_lo trim_lo trim_lo trim_lo trim_hi ib_sl0 q_ep qb_ep vdd_slicer 0 slicer
xs_en outp outn thr thr ck trim_lo trim_lo trim_lo trim_lo trim_hi ib_sl1 q_en qb_en vdd_slicer 0 slicer
xs_op outp outn thr thr ck trim_lo trim_lo trim_lo trim_lo trim_hi ib_sl2 q_op qb_op vdd_slicer 0 slicer
xs_on outp outn thr thr ck trim_lo trim_lo trim_lo trim_lo trim_hi ib_sl3 q_on qb_on vdd_slicer 0 slicer
xs_mon outp outn thr thr ck trim_lo trim_lo trim_lo trim_lo trim_hi ib_sl4 q_mon qb_mon vdd_slicer 0 slicer
iib_sl0 vdd_slicer ib_sl0 20u
iib_sl1 vdd_slicer ib_sl1 20u
iib_sl2 vdd_slicer ib_sl2 20u
iib_sl3 vdd_slicer ib_sl3 20u
iib_sl4 vdd_slicer ib_sl4 20u
cw_outp outp 0 15f
cw_outn outn 0 15f

.control
set num_threads=1
foreach code 0 1 2 3 4 5 6 7
  let b0 = $code % 2
  let b1 = floor($code / 2) % 2
  let b2 = floor($code / 4)
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  reset
  op
  let supply_ma = -i(vdd) * 1e3
  let out_cm_v = (v(outp) + v(outn)) / 2
  echo "supply_ma_boost$code = $&supply_ma"
  echo "out_cm_v_boost$code = $&out_cm_v"
  let chosen_code = v(chosen)
  set chosen = "$&chosen_code"
  ac dec 100 1e6 2e10
  let gain = db((v(outp) - v(outn)) / (v(padp) - v(padn)))
  meas ac dc_db find gain at=1e6
  meas ac g1g_db find gain at=1e9
  * peak by a scan, since a flat response has no crossing to measure
  let n = length(gain)
  let best = gain[0]
  let fbest = real(frequency[0])
  let index = 1
  while index < n
    if gain[index] > best
      let best = gain[index]
      let fbest = real(frequency[index])
    end
    let index = index + 1
  end
  * bandwidth is taken 3 dB under the peak, on its high side
  let edge = best - 3
  meas ac bw_hz when gain=edge fall=1
  let peaking = g1g_db - dc_db
  let bw_ghz = bw_hz / 1e9
  let peak_ghz = fbest / 1e9
  echo "dc_gain_db_boost$code = $&dc_db"
  echo "gain_1ghz_db_boost$code = $&g1g_db"
  echo "peaking_db_boost$code = $&peaking"
  echo "peak_ghz_boost$code = $&peak_ghz"
  echo "peak_gain_db_boost$code = $&best"
  echo "bw_3db_ghz_boost$code = $&bw_ghz"
  if $code = $chosen
    echo "peak_ghz_chosen = $&peak_ghz"
  end

  * differential input capacitance per pad, from the imaginary part of the sensed admittance
  let yin = (i(vsense_p) - i(vsense_n)) / (v(padp) - v(padn))
  let cin = imag(yin) / (2 * pi * frequency) * 1e15
  meas ac cin_fF find cin at=1e9
  echo "cin_1ghz_ff_boost$code = $&cin_fF"
  if $code = 0
    let yref = (i(vsense_rp) - i(vsense_rn)) / (v(refp) - v(refn))
    let cref_ff = imag(yref) / (2 * pi * frequency) * 1e15
    meas ac cref_1g find cref_ff at=1e9
    echo "cin_check_ff = $&cref_1g"
  end
  destroy all
end
.endc

.end
