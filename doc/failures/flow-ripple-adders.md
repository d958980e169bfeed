# flow: ripple-carry adders miss the core period after routing

The first run through the stock flow mapped every adder with the kit's full-adder map (`ADDER_MAP_FILE`), which gives ripple carries of `fa_2` cells. Routed at the slow corner with the 5 % derate, the worst setup path ran from `offsets.judge_a.half[2]` into `offsets.judge_a.offset_1[15]` through eight full adders of about 0.75 ns each, and missed the 8 ns clk_core period by 0.93 ns (`setup_slack_slow_ns = -0.93`, 4858 cells after synthesis, 7240 instances routed with fill, 18 min 6 s of wall time). Timing repair after the clock tree had cut it from 1.0 ns and could do no more by sizing. The flow now leaves adders to Yosys's own prefix adder and ABC (`ADDER_MAP_FILE :=` in `flow/config.mk`), which gave 5079 cells after synthesis and a worst placed path of −0.77 ns on the register read port instead of the judge's adders.
