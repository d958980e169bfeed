# term_added_capacitance, attempt 3: leg switches in a deep n-well, half as wide

Row `term_added_capacitance` (at most 30 fF added to each input by the legs at the balance code).

Every switch of both legs moved into one deep n-well whose p-well is the centre tap, so its body sits at its source and the body effect is gone, and each switch was made half as wide (2 µm fingers). The replica's switches moved into their own deep n-well, 12 % wider than an eighth of the legs' because they carry DC (design review D1). The `rx_term` bench read 172.7, 73.2 and 241.1 fF at tt, ss and ff on the schematic, and 208.5, 95.5 and 291.5 fF on the drawn and extracted legs. The resistor bodies alone give 59 to 77 fF (design review D2), so 30 fF cannot be met in this leg even with ideal switches. The return loss at ff is 19.22 dB on the drawn legs, so the row the budget protects holds. This is the cell as built.
