# Model: the scan's sides at x2 were read from the monitor's zero, not the data thresholds

`link.scan_margin` took each class's data threshold as the monitor at its zero code with its own h1 copy. At x1 the copy is the tap's h1 within 0.8 %, so that is the data threshold. At x2 the copy doubles with the range, so the monitor at its zero code sits near 2·h1 while E+ and O+ still sit at h1, and the upper side of the previous-bit-1 eye and the lower side of the previous-bit-0 eye read low by h1. The lanes' scans ran at x2 with tap 0 or 1 on the 1 m channel, so their figures moved by under 5 mV, but a scan at x2 with a real tap would have been read short by the whole tap.

The data threshold is now the tap DAC's ±h1 about the monitor's zero read with tap 0, and each edge keeps the monitor's own h1 copy. At x1 the figures are unchanged to within the copy's 0.8 %, and a test with the copy doubled at x2 reads the sides from ±h1.
