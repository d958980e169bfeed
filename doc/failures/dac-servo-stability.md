# tap_dac and mon_dac: common-mode servo rang with its pole at the feed's gate

The first servo put a 0.2 pF capacitor from the feed pfet's gate to the supply and relied on it for the dominant pole. A 20 mV step on `cmref` in a transient of tap_dac alone at ss and ff gave a growing oscillation of 100 to 300 mV on the outputs' common mode. The top node sees Rtop (14 kΩ) and, through the arms, the 1.6 pF bypass capacitors on each output, so the plant has its own pole at about 3 MHz, and the amplifier's gain of about 100 times the feed's gm·Rtop put the crossover far above it. A series 15 kΩ and 3 pF from the gate, for a zero on that pole, held the tap DAC but not mon_dac at x2, where the 200 µm feed's gate capacitance and the 15 kΩ made a pole near 10 MHz.

The capacitor now sits from the feed's gate to the top node (0.97 pF, Miller), which splits the two poles. The same step settles in 60 to 150 ns with at most 2.8 mV of overshoot at ss, tt and ff in tap_dac and in both ranges of mon_dac.
