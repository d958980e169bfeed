# cal_cmp: the SR latch gave the comparator a memory

After the preamp was added, `q` stayed high for every input and swap setting, even with 18 mV between the preamp outputs. A NAND SR latch tied straight to `outp` and `outn` loads them unequally depending on its state, because the lower device of the NAND that holds 0 has its source grounded and shows more gate capacitance. The side that last won was always the faster one. Two equal inverters now buffer `outp` and `outn` and drive a NOR SR latch, so both StrongARM outputs see the same load in reset. The swap now inverts the decision at ±2 mV.
