# threshold bench: slicer inputs driven too stiffly or too softly

The first bench drove the slicer inputs from ideal sources through 400 Ω and 15 fF. The monitor then needed 8 % more than its DAC value at 187 mV at ss, 13 % at 370 mV. With ideal sources straight on the inputs the ratio was 1.006. The difference is kickback: the input pair's gates are kicked through their source impedance, while the threshold pair's gates sit on the DAC's 1.6 pF bypass capacitors.

The CTLE's outputs have 0.09 to 0.13 pF across them from 0.5 to 2.5 GHz (an AC run at ss, tt and ff), besides their load and shunt poly. Driving the slicers from the CTLE itself gave a ratio of 1.025 at 187 mV at ss, but the CTLE cannot reach the x2 range (286 mV at most at ss) and the transient ran ten times longer. The bench now drives each group of slicers through the CTLE's own load and shunt poly from its output common mode, with 0.2 pF a side, which gives 1.023 at the same point.

A straight line through the tap's switching points, all on one side of zero, put the curvature into its intercept (−1.70 against −1.06 mV from a quadratic) and read the small codes 6 % high at ss. The slicer's own offset is now the intercept of a quadratic fit.

What is left is the slicer's own. With the DACs' common mode within 8 mV of the CTLE's, the monitor's switching point still runs ahead of its DAC value by up to 5.9 % at the ends of the x2 range at ss (3.4 % at tt, 1.6 % at ff) and by 3.4 % at ±24 mV at x1 at ss. The tap DAC stays within 2.0 % at every corner. Equal source impedance on the two pairs, or a smaller bypass on the DACs with the kickback it lets through, is the next step, and it lies in the slicer and DAC loads rather than in the servo.

After the CTLE was resized (840 Ω loads) the same bench read 7.1 % for the tap and 11.6 % for the monitor at x2 at ss. The bench's 100 fF a side for the CTLE's own output capacitance was also high. An AC run of the resized CTLE gives 57 to 67 fF a side at 3 GHz once its load and shunt poly are taken off, and the bench now uses 65 fF. The fix is on the DAC side. Each DAC's outputs now leave its bypassed core through a copy of the CTLE's load and shunt poly, with the shunt's DC blocked by a MIM capacitor, so the threshold pair is kicked through the same source as the input pair. The monitor then reads within 1.7 % in both ranges at every corner, and the tap within 1.1 % at tt and ff. The tap has a second switching point near its top codes at ss (see the attempt record for threshold_at_slicer).
