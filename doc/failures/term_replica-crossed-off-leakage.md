# term_replica: off current over its limit when fast and hot

With `en` low the replica draws 1070 nA at ff transistors, 1.71 V and 105 °C (resistors and capacitors low), against the 1000 nA limit of the replica off current row. The locked corners do not show it because ff is run cold (3.5 nA) and ss is run with slow devices (43 nA).

We split the current with the device currents of an operating point at that crossing, codes all low:

| Path | Current |
|---|---|
| output pfets of the six enable AND gates (w = 2 µm, off with 1.71 V across) | 689 nA |
| lvt branch switches (316 µm in all, off, drains at VDD through the strings) | 380 nA |
| everything else | under 1 nA |

The AND gates' output pfets are the larger part. Their outputs only move with `en` and the code, so a narrower or longer output pfet would cut the leakage without slowing anything that matters, and the switches alone stay under the limit. The cell is being redesigned, so the fix is left to that work.

## Fix

The AND gates' output pull-up is now a high-Vt pfet, 1 µm wide and 0.5 µm long. With `en` low the replica draws 568 nA at that crossing (`signoff sim signoff/crossed.toml term_replica --corner ff_hot`), most of it in the lvt switches, which now sit in a deep n-well with their body at mid. At the locked corners it draws 1.7 / 13.2 / 1.8 nA (tt / ss / ff).
