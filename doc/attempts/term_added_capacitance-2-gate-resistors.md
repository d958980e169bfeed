# term_added_capacitance, attempt 2: a poly resistor on every leg switch gate

Row `term_added_capacitance` (at most 30 fF added to each input by the legs at the balance code).

Each leg's switch gates took their code through their own 49.5 kΩ poly resistor, so an off switch's gate follows its drain at signal frequencies and its gate capacitance no longer loads the branch. The `rx_term` bench (`signoff sim signoff/lane.toml rx_term --corner C`, schematic, with the gate straps' wire loads of 2 to 6 fF) read 227, 91 and 340 fF at tt, ss and ff, against 241, 95 and 371 fF before. The return loss at ff in the termination bench went from 18.02 to 18.66 dB. The resistors stayed in the cell, and the row stayed open.
