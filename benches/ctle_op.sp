ctle operating point and tail headroom

* supply of the cell and its bias current
vdd vdd 0 {vdd}
iib vdd ib dc 20u pwl(0 0 100n 0 100.1n 20u)
vsupply_dut vdd vdd_dut 0
* en from logic; en and ib are low through the first 100 ns of the start-up run
ven ens 0 dc {vdd} pwl(0 0 100n 0 100.1n {vdd})
ren ens en 1k
vcal cal 0 0
vb0 boost0 0 0
vb1 boost1 0 0
vb2 boost2 0 0

* centre tap, a stand-in for rx_vcm on its own supply
vdd_vcm vdd_vcm 0 {vdd}
rvcm_top vdd_vcm vcm 18k
rvcm_bot vcm 0 18k
cvcm_bypass vcm 0 50p

* quiet pads on their termination legs
rleg_p padp vcm 50
rleg_n padn vcm 50
cpad_p padp 0 200f
cpad_n padn 0 200f

xdut padp padn vcm cal outp outn boost0 boost1 boost2 ib en cmref vdd_dut 0 ctle

cslicers_p outp 0 100f
cslicers_n outn 0 100f

.control
set num_threads=1
op

* pair, split tail and their replica, Vds - Vdsat of each
let tail_p = @m.xdut.xtailp.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xtailp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let tail_n = @m.xdut.xtailn.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xtailn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let pair_p = @m.xdut.xinp.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let pair_n = @m.xdut.xinn.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xinn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let tail_r = @m.xdut.xrtail.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xrtail.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let pair_r = @m.xdut.xrpair.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xrpair.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let least = min(min(min(tail_p, tail_n), min(pair_p, pair_n)), min(tail_r, pair_r))
let headroom_mv = least * 1e3
let tail_mv = min(min(tail_p, tail_n), tail_r) * 1e3
let pair_mv = min(min(pair_p, pair_n), pair_r) * 1e3
let tail_ma = @m.xdut.xtailp.msky130_fd_pr__nfet_01v8_lvt[id] * 1e3
let source_v = v(xdut.sp)
let out_cm_v = (v(outp) + v(outn)) / 2
let target_v = v(cmref)
let tail_gate_v = v(xdut.nb)
let supply_ma = -i(vdd) * 1e3
echo "headroom_mv = $&headroom_mv"
echo "tail_headroom_mv = $&tail_mv"
echo "pair_headroom_mv = $&pair_mv"
echo "tail_ma = $&tail_ma"
echo "source_v = $&source_v"
echo "out_cm_v = $&out_cm_v"
echo "cm_target_v = $&target_v"
echo "tail_gate_v = $&tail_gate_v"
echo "supply_ma = $&supply_ma"

* start-up from en low
tran 0.5n 2u
let cm = (v(outp) + v(outn)) / 2
meas tran supply_off avg i(vsupply_dut) from=50n to=95n
meas tran cm_final find cm at=2u
meas tran cm_min min cm from=100n to=2u
let error = abs(cm - cm_final)
meas tran settled when error=5m cross=last
let supply_off_na = supply_off * 1e9
let settle_ns = (settled - 100n) * 1e9
let undershoot_mv = (cm_final - cm_min) * 1e3
echo "supply_off_na = $&supply_off_na"
echo "settle_ns = $&settle_ns"
echo "undershoot_mv = $&undershoot_mv"
.endc

.end
