# Clock benches: three different slicer loads

The benches that stand in for the slicers on `ck0` and `ck180` each had their own figure: 15 fF a slicer in `clk_buf`, 33 fF for two in `slicer_offset` and about 35 fF a slicer in `dfe_loop`. None of them was measured, so the skew, duty and loop slack came from clock trees loaded differently from each other and from the lane.

The slicer bench now measures the charge drawn through the slicer's clk pin over a rising clock edge, from the settled low phase to the middle of the high phase, and divides it by VDD (`clk_pin_cap_ff`). It reads 24.1, 23.9 and 24.6 fF at tt, ss and ff. All three benches now load each slicer with the largest, 24.6 fF. With it, `clk_buf` reads 6.3 ps of skew and duty cycles of 50.06 and 49.99 % at tt, and `dfe_loop` keeps 137.5 ps of loop slack with no wrong selection at ss.
