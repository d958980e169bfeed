# slicer: trim range shrinks further with slow devices off the hot corner

The slicer's trim range misses the ±40 mV rows at both crossings with ss transistors, and the cold one is the worst:

| Corner | Code 0 | Code 31 | Trim LSB |
|---|---|---|---|
| ss, resistors and capacitors high, 1.71 V, −20 °C | −18.0 mV | +16.0 mV | 1.10 mV |
| ss, resistors and capacitors low, 1.8 V, 27 °C | −39.1 mV | +36.9 mV | 2.45 mV |
| ff, resistors and capacitors high, 1.8 V, 27 °C | −62.0 mV | +59.2 mV | 3.91 mV |
| ff, resistors and capacitors low, 1.71 V, 105 °C | −75.7 mV | +72.4 mV | 4.77 mV |

The threshold gain (0.999 to 1.002) and the searches (none unbracketed) hold at all four. The range already misses at the locked ss corner (−31.5 and +26.6 mV on the pending list), where the trim works mostly through charge on its cascoded summing nodes and that charge shrinks with slow devices. Lower temperature takes it further, so any fix for ss must also be checked at ss, 1.71 V and −20 °C. We did not separate the effect of temperature from that of supply. The slicer cell was in work when these runs were made, so the figures belong to the cell as it stood then.
