# dfe_sel: pass-gate latch after the mux too slow

With a static AOI22 mux driving a pass-gate latch, the latest ep arrival at which the even latch still took the right value was 197 ps after the rising ck0 at tt, a loop path of 453 ps against the 450 ps budget. The rising mux output, two series pfets driving the pass gate and the latch node, took about 155 ps alone. The mux and the latch input were merged into one clocked AOI22 with the clock devices at the ends of the stacks and a 3 µm pfet stack, which removes the pass gate from the path. The latest arrival moved to about 328 ps and the loop path to about 322 ps. The decision latches have since moved to delayed clocks, and the bench now judges the retimed outputs rather than the latch node (see the note on the loop window at ss).
