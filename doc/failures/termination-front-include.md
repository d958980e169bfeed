# Termination bench: the DC deck did not know rx_front

The first DC run of the termination bench (a scratch run of its leg decks at tt, code 15) stopped in ngspice with "unknown subckt: xfront ... rx_front". The bench builds its DC deck through `blocks.op_sweep()`, which writes the deck from the corner's header and netlist alone. The netlist holds the leaf cells that signoff lists, and `rx_front` lives in the lane top (`lane/rx_lane.spice`), which the AC deck had been given as an include but the DC deck had not.

## Fix

The front-end lines of the bench now start with an `.include` of `lane/rx_lane.spice`, so both decks take the lane's own wiring of pads, legs, centre tap and CTLE, and `op_sweep()` is used unchanged. The scratch run then read 99.3245 Ω in both polarities at tt, code 15. In the bench's ff run through signoff the DC deck reads 100.767 Ω at code 4, the same as the block runs' own leg sweep with 20 mV across the pads.
