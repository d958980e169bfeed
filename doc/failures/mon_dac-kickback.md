# mon_dac: kickback from the monitor slicer

With 0.8 pF from each output to ground and a 0.4 pF cross capacitor, the mon_dac bench at tt showed 1.55 mV peak to peak on v(thp) − v(thn) with the monitor slicer clocking at 1 GHz, about 0.6 of its 2.52 mV LSB. The monitor slicer's input swing in the bench is ±200 mV, so its drain nodes switch hard every cycle. The capacitors were made the same as tap_dac's (1.6 pF to ground on each side, 0.8 pF across), which brought the ripple to 0.81 mV and the settling from code 0 to 127 to 37 ns.

As in tap_dac, these capacitors now hold the core, and the outputs sit behind a copy of the CTLE's loads and shunt.
