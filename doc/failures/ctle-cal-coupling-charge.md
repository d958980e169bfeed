# ctle_cal pads offset from vcm

The first ctle_cal run showed the pads swinging between 0.9 and 1.3 V rather than about vcm, with 800 mV differential peaks instead of 400 mV. The transmitter sources started at -0.4 V, so the operating point charged the 100 nF coupling capacitors for a steady low bit, and with a 10 µs time constant the pads stayed 200 mV off for the whole run. The sources now rest at 0 V through the operating point and step to the first bit at 1 ns, so the capacitors start at their mean charge. Any deck that feeds the pads through the board capacitors needs the same start.
