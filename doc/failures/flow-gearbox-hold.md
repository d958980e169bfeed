# flow: hold misses on the gearbox's crossing into clk_core

In the first routed run the worst hold slack at the fast corner was −1.11 ns, from `gearbox.pair_data[6]` (clk_word) into `gearbox.word[6]` (clk_core). The pair registers load only on the clk_word edge where clk_core falls, so their outputs never change at a rising clk_core, but the timer checks hold against the clk_word edge that coincides with it. The report also showed that the capture clock's path up to the divider flop took slow-corner delays at the fast corner (1.57 ns clock to Q on the capture side against 0.57 ns on the launch side), which made the miss look larger (see flow-corner-mixed-latency.md). Hold repair after the clock tree added three delay cells on such paths and then stopped (RSZ-0064). The SDC now moves the hold check of the pair registers to the next clk_word edge that really loads them (`set_multicycle_path -hold 1`, 4 ns later) and keeps their 4 ns setup check, as the gearbox was designed.
