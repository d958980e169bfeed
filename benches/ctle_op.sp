ctle operating point and tail headroom

* supply of the cell and its bias current
vdd vdd 0 {vdd}
iib vdd ib 20u
ven en 0 {vdd}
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

xdut padp padn vcm cal outp outn boost0 boost1 boost2 ib en vdd 0 ctle

cslicers_p outp 0 100f
cslicers_n outn 0 100f

.control
set num_threads=1
op

* pair and split tail, Vds - Vdsat of each
let tail_p = @m.xdut.xtailp.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xtailp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let tail_n = @m.xdut.xtailn.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xtailn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let pair_p = @m.xdut.xinp.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xinp.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let pair_n = @m.xdut.xinn.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.xinn.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let least = min(min(tail_p, tail_n), min(pair_p, pair_n))
let headroom_mv = least * 1e3
let tail_mv = min(tail_p, tail_n) * 1e3
let pair_mv = min(pair_p, pair_n) * 1e3
let tail_ma = @m.xdut.xtailp.msky130_fd_pr__nfet_01v8_lvt[id] * 1e3
let source_v = v(xdut.sp)
let out_cm_v = (v(outp) + v(outn)) / 2
let supply_ma = -i(vdd) * 1e3
echo "headroom_mv = $&headroom_mv"
echo "tail_headroom_mv = $&tail_mv"
echo "pair_headroom_mv = $&pair_mv"
echo "tail_ma = $&tail_ma"
echo "source_v = $&source_v"
echo "out_cm_v = $&out_cm_v"
echo "supply_ma = $&supply_ma"
.endc

.end
