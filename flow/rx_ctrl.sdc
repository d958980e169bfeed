current_design rx_ctrl

# clocks
create_clock -name clk_word -period 4.0 [get_ports clk_word]

# clk_core is the divider flop's own output, and every core register hangs on that net.
create_generated_clock -name clk_core -source [get_ports clk_word] -divide_by 2 \
    [get_pins {clk_core$_DFF_PN0_/Q}]

set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# on-chip variation
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs -no_clocks]
set_load 0.02 [all_outputs]

# Deserialiser words. The deser bench gives the outputs valid 1.46 ns before the rising
# clk_word at ss and held 2.245 ns after it at ff (deser_setup, deser_hold in
# doc/datasheet.md), so they arrive 4 - 1.46 = 2.54 ns after one edge at the latest
# and change no earlier than 2.245 ns after it.
set deser_ports [get_ports {data[*] mon[*]}]
set_input_delay -clock clk_word -max 2.54 $deser_ports
set_input_delay -clock clk_word -min 2.245 $deser_ports

# Host register port on clk_core. reg_rdata follows reg_addr through the read mux
# in the same cycle, so the host gets a quarter period on each side.
set host_inputs [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set_input_delay -clock clk_core -max 2.0 $host_inputs
set_input_delay -clock clk_core -min 0.0 $host_inputs

set host_outputs [get_ports {reg_rdata[*] word[*] word_mon[*]}]
set_output_delay -clock clk_core -max 2.0 $host_outputs
set_output_delay -clock clk_core -min 0.0 $host_outputs

# static code pins to the analog blocks
set code_outputs [get_ports {en cal cal_en cmp_swap cmp_clk force_sel[*] term_code[*] boost[*]
    tap[*] trim_ep[*] trim_en[*] trim_op[*] trim_on[*] trim_mon[*] mon_code[*] h1sign mon_range}]
set_output_delay -clock clk_core -max 4.0 $code_outputs
set_output_delay -clock clk_core -min 0.0 $code_outputs

# The comparator output and the reset are asynchronous and pass two synchroniser flops,
# so we only bound their route to one period and skip the hold and removal checks.
set_input_delay -clock clk_core 0.0 [get_ports cmp_q]
set_input_delay -clock clk_word 0.0 [get_ports rst_n]
set_false_path -hold -from [get_ports {cmp_q rst_n}]

# The gearbox's pair registers load only on the clk_word edge where clk_core falls, so
# data from them changes 4 ns before and after every rising clk_core. We move the hold
# check to the next edge that really loads them, and keep the 4 ns setup check.
set_multicycle_path -hold 1 -from [get_cells {gearbox.pair_data* gearbox.pair_mon*}] \
    -to [get_clocks clk_core]
