# Pulse h1 from the PRBS7 class means

The eye-centre search first took the ideal tap as half the difference between the mean level after a 1 and after a 0 over one PRBS7 period. PRBS7 is not quite uncorrelated: a bit and the one before it agree one time less than they disagree over the period, so the class means also carry a share of h0. With h0 = 0.3 V and no h1 at all the estimate came out at -2.5 mV, and every eye lost twice that.

The model now forces the bit before each sampled bit to 1 and then to 0, keeps the rest of the pattern, and takes half the mean difference of the two levels after the CTLE's limit. Without the limit this is the pulse's h1 exactly, and with it, it is the h1 that the tap must cancel at the levels the pattern really reaches.
