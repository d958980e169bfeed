# slicer: trim range short at ss

With the trim cascodes at minimum width, the slicer bench read an offset of −31.5 mV at code 0 and +26.6 mV at code 31 at ss, against the ±40 mV that the offset spread needs (16 mismatch samples at ss gave −25.2 to +13.2 mV). The same cell gave −44.1 and +41.3 mV at tt and −62.8 and +60.6 mV at ff.

An operating point at ss with code 0 shows the cause. The 0.42 µm cascode, with its gate at 1.13 V, passed only 24 µA, so the 32 trim units sat in deep triode with their summing node at 80 mV. The trim then came mostly from things that move with the corner: the drop of that current across the reset pfet of its integrating node (51 mV between `dip` and `din` at code 0), and the charge of the idle summing node, which floats up to a threshold below `vcas` and is dumped into its integrating node once that falls below it.

Widening the cascodes lets the sinks carry their mirrored current, but the range then follows the reset pfets' resistance:

| Cascode | Reset pfets on `dip`, `din` | ss, code 0 / 31 (mV) | ff, code 0 / 31 (mV) |
|---|---|---|---|
| 0.42 µm | 2 µm | −31.3 / +26.7 | −62.8 / +60.6 (whole bench) |
| 2 µm | 2 µm | −149.7 / +149.7 (search clamped) | not run |
| 2 µm | 4 µm | −80.6 / +76.8 | −19.9 / +18.5 |
| 0.42 µm | 4 µm | −24.0 / +20.5 | −43.4 / +41.9 |
| 0.84 µm | 4 µm | −48.6 / +45.1 | −52.4 / +48.9 |

These come from a shortened copy of the slicer bench (codes 16, 0 and 31 at 1.2 V, nine bisection steps), with the `lp` and `ln` reset pfets at 2 µm except in the first two rows. We kept 0.84 µm cascodes and 4 µm reset pfets. At that width the cascode still limits the current a little at ss, which offsets the larger drop across the slower reset pfet, so the range is nearly the same at every corner and the step stays near 3 mV. The whole slicer bench now reads:

| Corner | Code 0 (mV) | Code 31 (mV) | Step (mV) | Supply at 1 GHz (µA), before and after |
|---|---|---|---|---|
| tt | −53.8 | +51.6 | 3.40 | 267.9, 303.0 |
| ss | −48.4 | +45.3 | 3.02 | 249.6, 278.2 |
| ff | −52.4 | +49.1 | 3.28 | 303.5, 342.0 |

The cost is supply current. The sinks now carry about 48 µA at tt where the starved ones carried 39 µA, and the wider reset pfets add switched capacitance on the integrating and latch nodes. The input capacitance did not move (11.79 fF at tt).
