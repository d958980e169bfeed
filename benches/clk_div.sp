clk_div testbench
Vdd vdd 0 {vdd}
Vck ck 0 pulse(0 {vdd} 0 50p 50p 450p 1n)
Rck ck ck0 50
Vrst rst 0 0
Xdut ck0 rst ck500 clk_word vdd 0 clk_div
.tran 10p 5n
.control
set num_threads=1
run
meas tran vmax max v(xdut.ckb)
echo "test = 1"
.endc
.end
