slicer bench v0
vsup vdd 0 {vdd}
vclk ck0 0 pulse(0 {vdd} 0.45n 50p 50p 450p 1n)
rclk ck0 ck1 50
xa1 ck2 ck1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nf=1
xa2 ck2 ck1 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1
xb1 clk ck2 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1
xb2 clk ck2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
vip ip 0 pulse(1.205 1.195 1n 50p 50p 950p 2n)
vin in 0 pulse(1.195 1.205 1n 50p 50p 950p 2n)
rip ip inp 200
rin in inn 200
vthp thp 0 1.2
vthn thn 0 1.2
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 {vdd}
iib vdd ib 20u
xdut inp inn thp thn clk t0 t1 t2 t3 t4 ib q qb vdd 0 slicer
cq q 0 15f
cqb qb 0 15f
.tran 1p 8n
.meas tran tcq trig v(clk) val=0.9 rise=3 targ v(q) val=0.9 cross=2
.control
set num_threads=1
run
print tcq
.endc
.end
