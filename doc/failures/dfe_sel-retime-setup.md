# dfe_sel: retiming flop setup on top of the loop latch

The first cut fed the even latch into a separate flip-flop on ck180, whose master is open while ck0 is high and closes on the same edge as the even latch. The data then has to pass the even latch and the flop's master before that edge, so the flop's setup adds to the loop path. At tt the functional bench read 79 wrong output samples (the even and odd decisions were right, the retimed copies lagged by a bit whenever the latch settled late). The fix uses each decision latch as the master of its first flop and adds only the slave latch, which is the same function with one fewer latch in the same phase. The loop path is then the decision latch's own setup, and the functional run reads no errors.
