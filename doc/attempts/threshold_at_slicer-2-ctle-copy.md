# threshold_at_slicer, attempt 2: a copy of the CTLE's load and shunt on the DAC outputs

Rows `tap_threshold_at_slicer` and `monitor_threshold_at_slicer` (switching point within 1 ± 3 % of the DAC's v(thp) − v(thn), worst code at 8 mV or more).

After the CTLE was resized, the slicers' input pairs saw 840 Ω loads and a 1.2 kΩ shunt while the threshold pairs sat straight on the DACs' 1.6 pF bypass capacitors. The input side then lost more to kickback than the threshold side, and the switching point ran ahead of the DAC's value. We first checked the bench's 100 fF a side for the CTLE's own output capacitance. An AC run of the resized CTLE (outputs driven, inputs held, middle boost code) gives 57 to 67 fF a side at 3 GHz once its poly is taken off, at all three corners and in both modes, so the bench now uses 65 fF. That alone changed little (ss on a reduced set of codes: tap 7.1 %, monitor 5.6 % at x1 and 12.1 % at x2).

Each DAC now keeps its arms, steering and bypass capacitors on an inner core and reaches its pins through a copy of the CTLE's output network: 840 Ω of the same poly from each core node to its pin, the 1.2 kΩ shunt across the pins in two halves with a 1 pF MIM capacitor between them to block DC, and 38 fF of MIM from each pin to ground. No DC flows in the copy, so the step, the common mode and the h1 copy are the core's. The output capacitor was set on the threshold bench at ss. On a reduced set of codes at ss, 53 fF (about the CTLE's 65 fF less the route's and the poly's) read 3.9 % for the monitor at x2, 61 fF read 4.4 % and 14 fF −5.0 %, so 38 fF was taken. A 4 pF block copied the shunt slightly better (monitor −1.32 % at ss) but the tap then took 106 ns to settle at ss, so the block stayed at 1 pF. With it the tap's core settles from code 0 to 31 in 59, 45 and 33 ns at ss, tt and ff, and the monitor's from code 0 to 127 at x1 in 79, 61 and 46 ns, well inside the 32 `clk_core` cycles (256 ns) the logic discards after a code change. The DAC rows read as before at every corner (steps, h1 copy and common mode).

| Worst error, % (`signoff sim signoff/lane.toml threshold --corner C`) | ss | tt | ff |
|---|---|---|---|
| tap, before (100 fF bench, bypass on the pins) | 7.13 | 5.21 | 4.70 |
| monitor x1, before | 4.35 | 2.51 | 1.87 |
| monitor x2, before | 11.60 | 5.91 | 3.27 |
| tap, after (65 fF bench, copy network with 1 pF block) | −7.53 | −0.92 | −1.01 |
| monitor x1, after | −1.28 | −1.00 | −0.34 |
| monitor x2, after | 1.68 | −1.33 | −0.80 |

The monitor's row now holds at every corner, and so does `threshold_searches` (0 at each). The tap's row holds at tt and ff but not at ss. There E+ reads 2.3 to 3.1 mV under the DAC's value up to code 29 and 0.65 mV under it at codes 30 and 31, which bends the fit and puts code 2 at −7.5 %. The two values repeat exactly over every change to the network tried, including four times the core's cross capacitor, and half the search's first step kept the same codes in each state, so they are two states of the slicers at the top codes rather than a kickback mismatch or a search artefact (`doc/failures/threshold-tap-two-states.md`). Their cause is not found, and the tap row stays open at ss.
