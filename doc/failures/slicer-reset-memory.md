# slicer: incomplete precharge of the integrating nodes

After the trim was fixed, the slicer still showed −5.4 mV of offset at code 16 and ±4.9 mV of hysteresis. At the start of reset the losing side's latch nfet is still on and ties the winner's latch node to its integrating node, so the winner's `dip` or `din` charges more slowly, and with 1 µm reset pfets the two were still about 20 mV apart at the next rising clock. Most of the trim range also came from this unsettled precharge, since the trim current flowed through the same weak pfets. The reset pfets on `dip` and `din` went to 2 µm, and the trim sinks were made three times wider (1.26 µm) to get the range back from current. Both reset pairs were widened again later (4 µm on `dip` and `din`, 2 µm on `lp` and `ln`), as described in the notes on the trim range and the latch reset at ss.
