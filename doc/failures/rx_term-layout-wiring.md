# rx_term layout: extracted wiring well above the schematic's wire loads

The schematic carried estimated wire loads of 5 fF on each input and 2 to 5 fF on the switched branch nodes. Magic's extraction of the first drawn legs gave 23.9 fF on each input and 6 to 30 fF on the branch nodes, and the rx_term bench read 292.7 fF of added input capacitance at ff (balance code 5), against 241.1 fF on the schematic with its wire loads.

## Cause

The input's share is the poly heads of the 40 pad-side resistor units. Each head is 1.41 × 2.08 µm of poly (the 2 µm contact is the smallest that Magic's rules allow on a precision resistor), and Magic gives it about 0.55 fF. The metal 4 spine and its via stacks add about 1.5 fF, so the input is fixed by the unit count and not by the wiring.

On a branch node most of the wiring is the local interconnect over the switch fingers. Every drain strip carries a li strip over its five contacts, and it runs 1.69 µm beside the li of the two source strips at 0.27 µm, which Magic counts as sidewall capacitance to vcm. Because the switches' p-well is the centre tap, every wire over the tub is also counted to vcm. A measurement-only layout with the source li pulled out of the diffusion (sources left open, so not a buildable layout) took bit 4's node from 27.4 to 18.0 fF and bit 3's from 14.9 to 10.5 fF. The rest is the metal 1 drain rails, the metal 2 verticals to the resistors and the branch-side heads.

## Attempts

Figures are from `signoff extract signoff/rx_term.toml rx_term` (wiring capacitance of one leg's nodes) and `signoff sim signoff/lane.toml rx_term --corner ff` (added input capacitance at the balance code).

| Layout | Input | b0 | b1 | b3 | b4 | Gate 4 | Added input capacitance at ff |
|---|---|---|---|---|---|---|---|
| Schematic with wire loads | 5 | 2 | 2 | 3 | 5 | 6 | 241.1 fF |
| Rows paired on the vcm rail, three drain rails, metal 1 gate strap along every gate bar | 23.9 | 6.2 | 6.8 | 16.7 | 30.3 | 32.4 | |
| Rows paired on the drain rail (two drain rails), one gate contact a bar | 23.9 | 5.7 | 6.1 | 15.1 | 27.6 | 21.8 | 292.7 fF |
| As above, drain rails 0.26 µm wide in place of 0.4 µm | 23.9 | 5.7 | 6.0 | 15.0 | 27.4 | 21.7 | |
| As above, diffusion 0.25 µm from the drain rail in place of 0.45 µm (drawn) | 23.9 | 5.6 | 5.9 | 14.9 | 27.3 | 21.5 | 292.1 fF |

All capacitances are in fF. The narrower rail saved 0.2 fF and was not kept, because the rails carry the branch current. Fewer contacts a strip would cut the li coupling, but the diffusion is not silicided (120 Ω/sq, 185 Ω a contact in Magic's tables), so the switch resistance would rise where the capacitance-only extraction cannot show it. We kept five contacts a strip.

At tt and ss the drawn legs read 208.5 and 95.5 fF against 172.7 and 73.2 fF on the schematic. The return loss at ff came to 19.21 dB on the extracted legs against 19.85 dB on the schematic with its wire loads, so 1.2 dB of the 18 dB row is left. That figure came from a diagnostic run with a longer time-out. With the fingers merged, the termination bench finishes in its time and reads 19.22 dB (`rx_term-layout-bench-time.md`).
