# threshold bench: E+ on the tap DAC has two switching points near the top codes at ss

With the DACs' outputs behind a copy of the CTLE's loads and shunt, the `threshold` bench at ss reads E+ between 2.3 and 3.3 mV under the tap DAC's value at most codes, but only 0.65 to 0.69 mV under it at the top few codes (30 and 31 with the 1 pF shunt block as built, 27 to 31 with 4 pF). The quadratic fit bends through those codes, its intercept moves by about 1 mV, and code 2 then reads 7.5 % low (10.3 % with 4 pF), so `tap_threshold_at_slicer` fails at ss. The monitor's searches show the same kind of step of about 1.5 mV between neighbouring codes in both ranges, which its fit absorbs.

Both values are exact repeats. Tap code 31 read 172.864 mV with output capacitors of 38, 53 and 61 fF, with shunt blocks of 1 and 4 pF, and with the core's cross capacitor four times larger, and only the set of codes that took that state changed. So the second state does not come from charge held on the DAC's core. Halving the search's first step (3 % of the value plus 4 mV) on a reduced set of codes left codes 30 and 31 in the upper state and 24 to 29 in the lower, so the state does not follow the search's path either. It follows the code and the output network. On the same reduced set, a copy of the bench without O+ and O− read E+ 1.96 to 2.22 mV under the DAC's value at every code from 2 to 31, with no second state, while a copy without E− and O− put codes 24 to 31 in the upper state. So the second state needs O+, which sits at the same switching point half a cycle earlier and kicks the same pins.

This is not fixed. The next step is to trace E+ and O+ at codes 29 and 30 at ss (their decisions, latch nodes and the pins at each edge) to find how O+'s decisions move E+'s switching point.
