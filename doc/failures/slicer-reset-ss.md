# slicer: latch nodes not reset within 500 ps at ss

The slicer bench read 1.4 mV of hysteresis at tt, 0.6 mV at ff and 5.9 mV at ss. We probed the latch at ss with the input toggling and read `lp` and `ln` just before the next rising clock. They were 15 mV apart, with the node that had won the last decision on top, so the slicer favoured its previous decision. The integrating nodes `dip` and `din` were within 0.4 mV of each other, so the memory sat in the latch and not in the precharge.

Two things slow the latch nodes down at ss. The loser's node has to come up from 0 V through its reset pfet. The winner's node is pushed above the supply (to about 1.83 V at 1.71 V) while `dip` and `din` recharge, because it is the gate of the loser's latch nfet, whose source and drain both rise by about 1.6 V. With 1 µm reset pfets at 1.71 V and 105 °C, neither had settled when the clock rose again.

The reset pfets on `lp` and `ln` are now 2 µm. The two nodes are then 0.3 mV apart at the same instant, and the slicer bench reads 0 mV of hysteresis at tt and 0.07 mV at ss and ff. The reset pfets on `dip` and `din` went from 2 to 4 µm in the same change, for the trim range (see the note on the trim range at ss).
