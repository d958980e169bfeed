# Pulse baseline from the real part at the lowest frequency

The pulse code took the DC point of the spectrum as the real part of the response at the lowest grid frequency (25 MHz). The channel alone delays the bit by about 6.7 ns, which turns the phase by about a radian at 25 MHz, so the real part was roughly half the true low-frequency gain. The missing area showed up as a baseline spread evenly over the 40 ns record. On a test delay line of 2 ns with a 0.3 V cursor it pulled every cursor down by 0.19 mV, and summed over the 80 lags of the record it left the DFE eye computed by hand 3 mV short.

We now take the phase step between the two lowest points as the path's delay, turn the lowest point back by that much and use its real part. A pure delay then gives its magnitude exactly, and the first-order and flat cases of the pulse tests are unchanged.
