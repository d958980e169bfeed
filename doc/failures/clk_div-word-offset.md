# clk_div: clk_word rising late in the ck0 cycle

The first divider drove clk_word from each flop through two inverters and clocked the flops from an inverter pair on ck0. The rising clk_word came 847 ps after the last rising ck0, well past the middle of the cycle, which left the deserialiser's load about 300 ps of hold margin against the shift register. The flops now hold the inverted count so that one inverter drives each output, the slave latch of each flop is larger, and ck0 itself serves as the flop clock's complement. The offset is now about 765 ps. Bringing it nearer 500 ps would take a faster flop than a pass-gate master-slave in this kit.
