# CTLE peak below 1 GHz at the strong codes

With the degeneration capacitor table at 1.6 pF plus 0.3 pF a code (3.7 pF at code 7) and 1.26 mA a side into 470 Ω loads, the response of code 7 peaked at 0.76 GHz. The output node carries about 160 fF of its own, about 100 fF of it from the working pair (measured with an AC current into `outp`), on top of the 100 fF of slicers, so the output pole sat near 1.3 GHz, and the large capacitor put the degeneration pole well below it. We cut the table to 1.2 pF plus 0.2 pF a code and raised the tails to 1.4 mA a side with 415 Ω loads, which keeps the output common mode at 1.21 V. Shrinking the input transmission gates to about 200 Ω pulled the peaks down again by up to 0.1 GHz through the gate capacitance, so they stay at about 150 Ω. The peaks then ran from 1.20 GHz (code 0) to 0.87 GHz (code 7), and after the tail change for headroom at ss they run from 1.15 to 0.85 GHz.
