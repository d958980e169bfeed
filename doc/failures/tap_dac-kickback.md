# tap_dac: slicer kickback on the threshold pair

With 0.8 pF of MIM from each output to ground, the tap_dac bench at tt showed 2.0 mV peak to peak on v(thp) − v(thn) at code 31 while the four slicers clocked, about 0.4 LSB and right at the sampling edges. The kick comes from the threshold devices' gate-drain and gate-source capacitance as the slicers' drain nodes swing, and the E− and O− slicers take the pair swapped, so it does not cancel as common mode. Doubling the capacitors to ground (28 by 28 µm) halved it to 1.1 mV, and a 0.8 pF MIM capacitor between thp and thn brought it to 0.54 mV. Settling from code 0 to 31 grew from 8 ns to 27 ns, which is still far inside the microsecond allowed.

These capacitors now hold the DAC's core. The outputs leave the core through a copy of the CTLE's loads and shunt, so the pins carry each kick as the CTLE's outputs do, and the bench reads settling on the core just before each clock edge.
