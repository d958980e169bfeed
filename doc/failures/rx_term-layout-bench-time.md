# rx_term layout: the termination bench runs past its 20 minutes on the extracted legs

With rx_term's layout listed in `signoff/lane.toml`, `signoff sim signoff/lane.toml termination --corner ff` stopped at its 20-minute time-out twice, once in the block runs and once in the last of its three trainings, so it printed neither `rl_min_db` nor `rdiff_ohm`.

## Cause

Magic extracts every gate finger as its own transistor. The legs have 632 fingers each, so the extracted rx_term holds 1264 lvt nfets (with 92 poly resistors and 214 wiring capacitors), where the schematic has 12 multi-finger devices. Every deck that includes rx_term now spends most of its time on the switches. The DC sweep of the front end (`ctle_dc`, 61 points, each through gmin stepping) went from about 35 s to about 11 minutes, and the front's AC runs from about 1.5 to about 6 minutes.

| ff, one ngspice at a time | Wall time of the bench | rl_min_db | rdiff_ohm | Code |
|---|---|---|---|---|
| schematic as committed, with its wire loads | 6 min 46 s (393 s user CPU) | 19.85 dB | 100.33 Ω | 5 |
| schematic without wire loads | 6 min 56 s (401 s user CPU) | 20.05 dB | 100.33 Ω | 5 |
| extracted legs, the lane's configuration, first layout | stopped at 20 min, in the slicer searches | none | none | |
| extracted legs, the lane's configuration, layout as drawn | stopped at 20 min, in the third training (1157 s user CPU) | none | none | |
| extracted legs, copy of the lane's configuration with `patience = 3` | 20 min 33 s | 19.21 dB | 100.26 Ω | 5 |

The first two rows used `--schematic` (the first with the committed cell through a copy of the configuration), the last a copy in /tmp that adds `patience = 3`. Those copies are diagnostics only. The sign-off configuration is unchanged and its run fails. The first layout is the one before the last two changes of `rx_term-layout-drc.md`, which moved the wiring by under 0.3 fF a node. The patient run took the layout as drawn.

## Fix

The lane signs off on its own netlist of the drawn legs. `make layout` draws the GDS, runs Magic's extraction and netgen's match (`signoff extract signoff/rx_term.toml rx_term`), and `layout/merge_fingers.py` writes build/layout/rx_term.spice from Magic's netlist: parallel fingers with the same gate, body, length and nets become one transistor with their nf, w, areas and perimeters summed (each area kept on the net it sits on), and every resistor and wiring capacitor is kept as extracted. `signoff/lane.toml` and `signoff/crossed.toml` name it as rx_term's `extracted` netlist, so signoff still matches it against the schematic. `signoff/rx_term.toml` signs off the block on Magic's own netlist.

| ff, one ngspice at a time | CPU of the bench | rl_min_db | rdiff_ohm | added input capacitance (rx_term bench) |
|---|---|---|---|---|
| extracted legs, Magic's netlist (the table above) | 1206 s | 19.21 dB | 100.26 Ω | 292.1 fF |
| extracted legs, fingers merged | 481 s | 19.22 dB | 100.33 Ω | 291.5 fF |
