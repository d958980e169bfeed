# threshold bench: E+ on the tap DAC has two switching points near the top codes at ss

With the DACs' outputs behind a copy of the CTLE's loads and shunt, the `threshold` bench at ss reads E+ between 2.3 and 3.3 mV under the tap DAC's value at most codes, but only 0.65 to 0.69 mV under it at the top few codes (30 and 31 with the 1 pF shunt block as built, 27 to 31 with 4 pF). The quadratic fit bends through those codes, its intercept moves by about 1 mV, and code 2 then reads 7.5 % low (10.3 % with 4 pF), so `tap_threshold_at_slicer` fails at ss. The monitor's searches show the same kind of step of about 1.5 mV between neighbouring codes in both ranges, which its fit absorbs.

Both values are exact repeats. Tap code 31 read 172.864 mV with output capacitors of 38, 53 and 61 fF, with shunt blocks of 1 and 4 pF, and with the core's cross capacitor four times larger, and only the set of codes that took that state changed. So the second state does not come from charge held on the DAC's core. Halving the search's first step (3 % of the value plus 4 mV) on a reduced set of codes left codes 30 and 31 in the upper state and 24 to 29 in the lower, so the state does not follow the search's path either. It follows the code and the output network. On the same reduced set, a copy of the bench without O+ and O− read E+ 1.96 to 2.22 mV under the DAC's value at every code from 2 to 31, with no second state, while a copy without E− and O− put codes 24 to 31 in the upper state. So the second state needs O+, which sits at the same switching point half a cycle earlier and kicks the same pins.

## Cause

Traces of E+ and O+ at ss found no second switching point. Every case started its transient from an operating point with the slicers at rest. In their first evaluations the slicers pulled the threshold pins' common mode from 1165.1 mV down to 1153 mV, and the tap DAC's servo then brought it back by 0.8 mV a cycle at first and 0.35 mV a cycle at the end of the search, to 1162.2 mV at 15 ns and 1167.3 mV at 55 ns. The input pins' common mode moved by less than 1.5 mV. E+'s switching point moved with the threshold pins' common mode during the whole search.

E+'s first decision, taken with the level exactly at the DAC's value, then chose the state. Where it was 1 (code 25 alone), the search stepped down, came back up and dithered about 3.4 mV under the DAC's value. Where it was 0 (code 29 alone), the search stepped 12.7 mV up and E+ decided 1 in every later cycle, so the last seven cycles were a ramp down to 1.1 mV under the DAC's value and their mean read 0.66 mV under. That first decision is a near tie, which is why the set of codes in each state moved with small changes to the network and with the cases run before (code 29 read in the lower state in the bench and in the upper state alone). The two values repeat exactly because the search's level is a sum of fixed steps, so the same sequence of decisions gives the same mean. O+'s part in it was not traced.

## Fix

The slicers now clock for 20 ns at the DAC's value before the search starts, in the bench and in the model's block runs, as they always run in the lane. With that, codes 25 and 29 read 3.08 and 3.10 mV under the DAC's value (2.84 and 2.80 mV after 40 ns), and `tap_threshold_at_slicer` reads −2.49 % at ss. The search's own scatter of about ±0.15 mV between neighbouring codes is what remains at code 2.
