# dfe_sel: AOI22 pull-up wired as the wrong dual

The first dfe_sel netlist put the two select pfets in parallel and the two data pfets in parallel, then stacked the pairs. That network conducts whenever one data input is low, so with the select at 1, ep at 1 and en at 0 the pull-up fought the pull-down. A select line sat at 0.32 V instead of 0 V and the even mux output crawled, which first looked like a timing problem. The pull-up of y = not(s1 d1 + s2 d2) must pair each term instead, (s1 or d1 low) in series with (s2 or d2 low). Fixed in `dfe_sel_aoi22`, and the same shape was used for `clk_div_aoi22` and the mux latch.
