# slicer: trim range collapses at slow, cold and low supply

The first crossed-corner runs, on an earlier version of the cell, found the slicer's trim range short of the ±40 mV rows at both crossings with ss transistors:

| Corner | Code 0 | Code 31 | Trim LSB |
|---|---|---|---|
| ss, resistors and capacitors high, 1.71 V, −20 °C | −18.0 mV | +16.0 mV | 1.10 mV |
| ss, resistors and capacitors low, 1.8 V, 27 °C | −39.1 mV | +36.9 mV | 2.45 mV |
| ff, resistors and capacitors high, 1.8 V, 27 °C | −62.0 mV | +59.2 mV | 3.91 mV |
| ff, resistors and capacitors low, 1.71 V, 105 °C | −75.7 mV | +72.4 mV | 4.77 mV |

The cell that closed the locked ss corner (0.84 µm cascodes, 4 µm reset pfets on `dip` and `din`) gave the same figures at ss_cold. `signoff sim signoff/crossed.toml slicer --corner ss_cold` read −18.0 mV at code 0, +16.0 mV at code 31 and a 1.10 mV step.

## Cause

The trim cascodes took their gate from a pfet diode hung from `vdd`, so `vcas` sat one pfet threshold below the supply. Slow pfets at −20 °C and 1.71 V put it at 0.96 V, against 1.18 V at tt. The cascodes, whose threshold also rises with slow and cold devices, then left the summing node at 50 mV at code 0 (operating point, clock low). The 33 trim units sat in deep triode and carried about 20 µA in place of about 46 µA. The same limit was already at work at the locked ss corner, where it had been tuned to cancel the larger drop across the slower reset pfets, so the range rested on a balance that the crossing breaks.

We swept `vcas` from an ideal source in a shortened copy of the slicer bench (codes 0, 16 and 31, ten bisection steps) at ss_cold:

| `vcas` | Summing node at code 0 | Code 0 | Code 31 |
|---|---|---|---|
| 0.95 V | 48 mV | −14.8 mV | +13.1 mV |
| 1.05 V | 87 mV | −27.3 mV | +25.4 mV |
| 1.15 V | 141 mV | −42.2 mV | +40.0 mV |
| 1.25 V | 212 mV | −58.0 mV | +55.7 mV |

At ff the range also kept growing with the summing node up to about 0.3 V (−20.9/+19.7 mV at 0.95 V, −51.2/+48.6 mV at 1.25 V), since the fast sinks need more drain voltage at the same current. A fixed `vcas` can't serve both ends, so the bias has to follow the nfet threshold, not the pfet one.

## What the fix needs

Every attempt below replaces the pfet diode with a short nfet diode (the cascodes' length) standing on a long foot whose drop sets how far the summing nodes sit above ground. A pfet mirror of `ib` feeds the stack, and a 5 by 5 µm MIM capacitor holds `vcas` against the cascodes' gate capacitance while `dip` and `din` fall. Without that capacitor the ff range fell from −52.1/+48.6 to −44.7/+40.8 mV (shortened bench, 0.42/4 µm foot), because the stack's node is far weaker than the old 10 µA pfet diode.

## Attempts

Figures in this section come from the slicer bench, `signoff sim signoff/lane.toml slicer --corner C` for tt, ss and ff and `signoff sim signoff/crossed.toml slicer --corner C` for ss_cold and ff_hot. Supply is the slicer bench's `supply_ua` at code 16.

1. Triode nfet foot (gate at `vcas`) of 0.42/4 µm and 5 µA in each branch of the bias. Every range row was met, but the summing nodes sat higher than the sinks need at tt and ss, and every cycle `dip` and `din` drag them to ground and the reset charges them back. The supply rose by 7.1 % at tt and 10.6 % at ss, so we did not keep it.

| Corner | Code 0 (mV) | Code 31 (mV) | Step (mV) | Supply (µA) |
|---|---|---|---|---|
| ss_cold | −65.6 | +63.0 | 4.15 | 284.2 |
| tt | −72.4 | +69.1 | 4.56 | 324.5 |
| ss | −92.2 | +88.0 | 5.81 | 307.6 |
| ff | −52.1 | +48.6 | 3.25 | 346.1 |
| ff_hot | −89.8 | +84.7 | 5.63 | 346.0 |

2. A poly foot (res_high_po, 0.35 µm wide) in place of the triode nfet, for a summing node that moves less with temperature, with 2 µA in each branch. In the shortened bench a 130 µm foot gave −41.2/+39.3 mV at ss_cold and −42.4/+40.8 mV at ff, and a 100 µm one −32.8/+31.1 and −34.2/+33.0 mV. The resistor would have to be far longer to reach the range, so we dropped it.

3. Triode nfet foot of 0.42/8 µm and 2 µA in each branch. The summing node sits at 0.19 V at code 0 at ss_cold, 0.30 V at ss and ff and 0.40 V at ff_hot. Every row of the slicer bench is met at all five corners:

| Corner | Code 0 (mV) | Code 31 (mV) | Step (mV) | Supply (µA), before and after | Clock to q at 10 mV (ps), before and after | At 1 mV (ps), before and after |
|---|---|---|---|---|---|---|
| ss_cold | −52.8 | +50.6 | 3.34 | 243.9, 268.9 | 243.6, 243.8 | 315.7, 314.8 |
| tt | −62.5 | +60.1 | 3.95 | 303.0, 307.9 | 196.7, 197.1 | 237.8, 236.4 |
| ss | −78.4 | +75.0 | 4.95 | 278.2, 293.8 | 254.8, 255.4 | 312.7, 309.8 |
| ff | −50.3 | +48.0 | 3.17 | 341.9, 330.2 | 156.5, 156.2 | 183.5, 183.0 |
| ff_hot | −83.9 | +80.1 | 5.29 | 329.0, 331.9 | 192.4, 193.4 | 231.5, 228.5 |

The rise at ss_cold is the sinks carrying their mirrored current again. At ss it is +5.6 %. The sinks there carry about 8 µA more than under the old cascode, which still starved them, and the bias saves 6 µA, so 2.4 µA of it is static (operating point at code 16). The rest comes from recharging the summing nodes every cycle, which sit 0.17 V higher than before at code 16. The threshold gain stays between 0.99 and 1.06 at every corner and common mode, the hysteresis at 0.07 mV or less, and no search ends unbracketed.

The offset at code 16 moved from −0.95 to −2.34 mV at tt and from −0.15 to −1.03 mV at ss (−2.93 mV at ff before and after). That is inside one trim step and the offset calibration takes it out.

The step from code 15 to code 16 at ff goes the wrong way, by 1.6 mV in the old cell and 2.0 mV in attempt 1 (shortened bench, 11 bisection steps).

Attempt 3 still misses, on the residual-offset bench. `signoff sim -j 1 signoff/lane.toml slicer_offset --corner tt` met its row with 3.5 mV at worst, but with `--corner ss` 10 of the 20 samples printed no residual. In sample 2 the coarse staircase at code 16 bracketed a point near 9 mV, and the fine one around it, in 1 mV steps, read 0, 1, 0, 1 going up and 0, 1, 0 coming down, so the search took it as unbracketed and stopped. The other samples stopped the same way, some after a few codes, some only at the 16-run limit. We reran the failing samples with these changes:

| Change to the run | Samples | Result |
|---|---|---|
| 10 ps step in place of 25 ps (copy of the deck without signoff's `.spiceinit`) | 2 | bracketed, 3.4 mV at code 14 |
| 10 ps step, whole bench through signoff | all 20 | 9 without a residual, sample 2 among them (at tt all 20 met, 3.5 mV at worst) |
| `vcas` from an ideal 1.35 V source, 10 ps | 2 | unbracketed at code 16 |
| 10 by 10 µm capacitor on `vcas`, 10 ps | 2 | bracketed, 2.5 mV |
| 10 by 10 µm capacitor on `vcas`, 25 ps | the nine that failed at 10 ps | 8 of 9 still without a residual |

So the disorder comes neither from the time step nor from the bias node alone. It goes with the new operating point of the summing nodes. The nominal cell shows little memory (in the shortened bench at ss, the switching points after 20 cycles at +100 mV and at −100 mV differ by 0.39 mV, against 0.20 mV for the old cell), so the cause lies in what the mismatch bench adds: mismatch, the real bias and clock buffer, and a threshold source with a 3 ns time constant. We did not find it in the time we had.

4. Attempt 1's bias with a shorter foot (0.42/2.5 µm) and short trim sinks (1 by 1 µm units in place of 1.26/3.5 µm). This is the cell we kept. Attempt 1 as it stood printed a residual for only 2 of 20 samples with `signoff sim -j 2 signoff/lane.toml slicer_offset --corner ss`, and that run showed what attempt 3 had left open. The long sinks go into triode every cycle when `dip` and `din` pull the summing nodes down, and their channel charge is not back by the next edge, so the slicer leans against its last decision (see the note on the trim sink memory). Short sinks remove that, a W/L of 1 gets the range back from current, and the shorter foot keeps the ss step small enough for the mismatch bench's first jump. The slicer bench reads, with the unchanged cell run again beside it:

| Corner | Code 0 (mV) | Code 31 (mV) | Step (mV) | Supply (µA), before and after | Clock to q at 10 mV (ps), before and after | At 1 mV (ps), before and after |
|---|---|---|---|---|---|---|
| ss_cold | −49.3 | +46.7 | 3.10 | 243.9, 272.2 | 243.6, 243.6 | 315.7, 315.9 |
| tt | −58.4 | +55.2 | 3.66 | 303.0, 308.1 | 196.7, 196.8 | 237.8, 239.7 |
| ss | −77.9 | +73.6 | 4.89 | 278.2, 302.2 | 254.8, 254.7 | 312.7, 313.2 |
| ff | −45.8 | +42.8 | 2.86 | 341.9, 322.5 | 156.5, 155.5 | 183.5, 182.0 |
| ff_hot | −80.6 | +76.0 | 5.05 | 329.0, 332.2 | 192.4, 191.5 | 231.5, 235.3 |

The supply rises by 1.7 % at tt, 8.6 % at ss and 11.6 % at ss_cold, and falls by 5.7 % at ff. The threshold gain stays between 0.99 and 1.05 at every corner and common mode, and no search ends unbracketed. The hysteresis reads 0.22 mV at ss (three bisection steps) and 0.15 mV at ss_cold, against 0.07 mV for the old cell, and 0.07 mV or less elsewhere. The offset at code 16 is −1.61 mV at tt, −2.34 mV at ss and −0.73 mV at ff.

Every one of the 20 mismatch samples prints its residual at each locked corner, and the recheck of code 16 reads 0 in all of them:

| Corner | Worst residual | Untrimmed offsets | Codes chosen |
|---|---|---|---|
| tt | 2.5 mV | −23.5 to +13.5 mV | 13 to 21 |
| ss | 3.5 mV | −24.5 to +11.5 mV | 14 to 20 |
| ff | 1.8 mV | −21.5 to +14.5 mV | 12 to 24 |

At ss, `signoff sim signoff/lane.toml dfe_loop` reads no wrong selections, a bracketed slack search and 150 ps of loop slack, and `half_cycle` reads 283.1, 362.4, 216.0 and 351.7 ps against its 400 ps rows (that bench has no slicer in it).

## Where it stands

With attempt 4 both crossed rows are met (−49.3 and +46.7 mV at ss_cold), and so is every slicer row at tt, ss and ff. The closest margins are the ff range (+42.8 mV at code 31) and the ss_cold range (+46.7 mV). The cost is slicer supply at the slow corners (+8.6 % at ss); at tt it is +1.7 %.
