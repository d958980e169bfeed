# threshold bench: the switching point depends on the slicer's last decisions

A plain successive approximation of the E+ switching point, with the step halving every cycle, gave −1.4 mV at tap code 0 and +0.002 mV at code 4 against each DAC value, so the ratios of the small codes were 6 to 8 % off. A trace showed that after one decision of 1 every later test also read 1, down to the end of the bracket. Each decision kicks the DAC's outputs, and the bypass capacitors hold that kick for about 6 ns, so the slicer remembers its last few decisions over a band of about 1 mV. The search now halves its step only down to 0.2 mV and then dithers for seven cycles, and the mean level over those cycles is the switching point. Codes 1 to 5 then read −1.30 to −1.22 mV against their DAC values.

At tap code 0 E− sits at its own switching point too, since its threshold is swapped and zero, and its decisions kick the same DAC. That code reads 1 mV lower than its neighbours. Codes under 8 mV are left out of the errors.
