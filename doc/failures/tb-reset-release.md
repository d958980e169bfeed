# tb: first host write lost after reset

The first cases wrote SETTLE two word clocks after `rst_n` rose, and the register read back 1343, its reset value, while the writes after it landed. rx_ctrl releases its word and core resets through their own synchronisers, so the core domain stays in reset for a few `clk_word` cycles after `rst_n` rises, and the write was sampled in that window. The driver now waits 16 word clocks after releasing reset before the host port is used, in the first bring-up and after every reset a case applies.
