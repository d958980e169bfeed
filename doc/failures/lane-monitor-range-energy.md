# Lane bench: the monitor held in the range the scan ended in

With the monitor's x2 range in, the lane bench drove the monitor DAC at its x2 zero whenever the logic's scan had ended at x2, which it does at tt and ff on the resized CTLE's eye. The logic does not: once the scan ends it hands the monitor's pins back to MON_CODE and MON_RANGE, and the training trace ends with the monitor at its x1 zero. At x2 the monitor DAC's servo pfet carries several hundred µA more, so the DAC supply read 1.38 mW at tt against 0.90 mW at ss (where the scan ended at x1), and the lane's energy read 4.84 pJ/bit against the resized budget of 4.7.

The lane bench now takes the monitor's code and range from the last entry of the training trace, the pins the logic drives in mission, and fails if the trace does not hold them. The lane at tt (`signoff sim signoff/lane.toml lane --corner tt`) then reads 0.95 mW on the DAC supply and 4.62 pJ/bit, with the monitor bits still matching the data (0 of 38 mismatches).
