bias bench: output currents into diode loads and fixed voltages, and power-down current
vsup vdd 0 {vdd}

* enable levels, behind 1k
ven enh 0 {vdd}
ren enh en 1k
venl enl 0 0
renl enl enoff 1k

* into diode-connected nfet loads, sized like the slicer's own bias diode
iref_a vdd iref_a 100u
vma_sup vdd vdd_a 0
xa iref_a en da_ctle da_tap da_mon da_sl0 da_sl1 da_sl2 da_sl3 da_sl4 vdd_a 0 bias
vma_ctle da_ctle la_ctle 0
vma_tap da_tap la_tap 0
vma_mon da_mon la_mon 0
vma_sl0 da_sl0 la_sl0 0
vma_sl1 da_sl1 la_sl1 0
vma_sl2 da_sl2 la_sl2 0
vma_sl3 da_sl3 la_sl3 0
vma_sl4 da_sl4 la_sl4 0
xla_ctle la_ctle la_ctle 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=8
xla_tap la_tap la_tap 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=8
xla_mon la_mon la_mon 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=8
xla_sl0 la_sl0 la_sl0 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=8
xla_sl1 la_sl1 la_sl1 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=8
xla_sl2 la_sl2 la_sl2 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=8
xla_sl3 la_sl3 la_sl3 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=8
xla_sl4 la_sl4 la_sl4 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=8

* into 0.5 V
iref_b vdd iref_b 100u
vlo vlo 0 0.5
xb iref_b en db_ctle db_tap db_mon db_sl0 db_sl1 db_sl2 db_sl3 db_sl4 vdd 0 bias
vmb_ctle db_ctle vlo 0
vmb_tap db_tap vlo 0
vmb_mon db_mon vlo 0
vmb_sl0 db_sl0 vlo 0
vmb_sl1 db_sl1 vlo 0
vmb_sl2 db_sl2 vlo 0
vmb_sl3 db_sl3 vlo 0
vmb_sl4 db_sl4 vlo 0

* into 1.0 V
iref_c vdd iref_c 100u
vhi vhi 0 1.0
xc iref_c en dc_ctle dc_tap dc_mon dc_sl0 dc_sl1 dc_sl2 dc_sl3 dc_sl4 vdd 0 bias
vmc_ctle dc_ctle vhi 0
vmc_tap dc_tap vhi 0
vmc_mon dc_mon vhi 0
vmc_sl0 dc_sl0 vhi 0
vmc_sl1 dc_sl1 vhi 0
vmc_sl2 dc_sl2 vhi 0
vmc_sl3 dc_sl3 vhi 0
vmc_sl4 dc_sl4 vhi 0

* en low, diode loads, supply pin on its own ammeter
iref_d vdd iref_d 100u
vmd_sup vdd vdd_d 0
xd iref_d enoff dd_ctle dd_tap dd_mon dd_sl0 dd_sl1 dd_sl2 dd_sl3 dd_sl4 vdd_d 0 bias
xld_ctle dd_ctle dd_ctle 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=8
xld_tap dd_tap dd_tap 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=8
xld_mon dd_mon dd_mon 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=8
xld_sl0 dd_sl0 dd_sl0 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=8
xld_sl1 dd_sl1 dd_sl1 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=8
xld_sl2 dd_sl2 dd_sl2 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=8
xld_sl3 dd_sl3 dd_sl3 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=8
xld_sl4 dd_sl4 dd_sl4 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=8

.control
set num_threads=1
op

* diode loads
let value = i(vma_ctle)*1e6
echo "ib_ctle_ua = $&value"
let value = i(vma_tap)*1e6
echo "ib_tap_ua = $&value"
let value = i(vma_mon)*1e6
echo "ib_mon_ua = $&value"
let value = i(vma_sl0)*1e6
echo "ib_sl0_ua = $&value"
let value = i(vma_sl1)*1e6
echo "ib_sl1_ua = $&value"
let value = i(vma_sl2)*1e6
echo "ib_sl2_ua = $&value"
let value = i(vma_sl3)*1e6
echo "ib_sl3_ua = $&value"
let value = i(vma_sl4)*1e6
echo "ib_sl4_ua = $&value"
let vload = v(la_ctle)*1000
echo "vload_mv = $&vload"
let isup = i(vma_sup)*1e6
echo "isup_ua = $&isup"

* fixed load voltages
let value = i(vmb_ctle)*1e6
echo "ib_ctle_0v5_ua = $&value"
let value = i(vmb_tap)*1e6
echo "ib_tap_0v5_ua = $&value"
let value = i(vmb_mon)*1e6
echo "ib_mon_0v5_ua = $&value"
let value = i(vmb_sl0)*1e6
echo "ib_sl0_0v5_ua = $&value"
let value = i(vmb_sl1)*1e6
echo "ib_sl1_0v5_ua = $&value"
let value = i(vmb_sl2)*1e6
echo "ib_sl2_0v5_ua = $&value"
let value = i(vmb_sl3)*1e6
echo "ib_sl3_0v5_ua = $&value"
let value = i(vmb_sl4)*1e6
echo "ib_sl4_0v5_ua = $&value"
let value = i(vmc_ctle)*1e6
echo "ib_ctle_1v0_ua = $&value"
let value = i(vmc_tap)*1e6
echo "ib_tap_1v0_ua = $&value"
let value = i(vmc_mon)*1e6
echo "ib_mon_1v0_ua = $&value"
let value = i(vmc_sl0)*1e6
echo "ib_sl0_1v0_ua = $&value"
let value = i(vmc_sl1)*1e6
echo "ib_sl1_1v0_ua = $&value"
let value = i(vmc_sl2)*1e6
echo "ib_sl2_1v0_ua = $&value"
let value = i(vmc_sl3)*1e6
echo "ib_sl3_1v0_ua = $&value"
let value = i(vmc_sl4)*1e6
echo "ib_sl4_1v0_ua = $&value"

* power-down
let ioff = i(vmd_sup)*1e9
let ioutoff = v(dd_ctle)*1000
echo "isup_off_na = $&ioff"
echo "vload_off_mv = $&ioutoff"
.endc
.end
