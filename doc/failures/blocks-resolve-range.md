# Block runs: the slicer resolves every overdrive tried in time

The resolve figure is the least overdrive whose decision still reaches `dfe_sel` in time. At tt the slicer's clock to q into `dfe_sel` is 181 ps at 20 mV and 274 ps at 0.1 mV (rising q, the slower edge), about 20 ps more for each factor of e in overdrive, and `dfe_sel` takes a rising E+ edge up to 524 ps after the rising `ck0` (538 ps falling). A noiseless transient would only miss far below a microvolt, where the switching point cannot be placed.

We do not extrapolate that far. When every overdrive tried is in time, the block figures give the least one tried (0.1 mV) as an upper bound and say so in `details.resolve_is_bound`.
