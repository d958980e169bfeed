# Model bench: every slicer trim stayed at 16

The link model gave its five slicers one shared offset, the slicer bench's nominal figure (−1.17 mV at tt against a trim step of 3.7 mV). Offset calibration therefore loaded code 16, the reset value, into every trim register at every corner, and a logic that never wrote a trim would have passed the model bench.

The model bench now draws one offset a slicer with a fixed seed from the untrimmed spread of the `slicer_offset` bench at the corner, and passes the five offsets into training. At ss with a sigma of 8.0 mV the draws are +3.4, −5.1, +5.7, −6.5 and +5.4 mV (E+, E−, O+, O−, monitor), the logic loads trims 15, 17, 14 and 17 on the data slicers, moves the monitor's zero from 64 to 62, and the scanned margin is 101.9 mV. The lane bench keeps nominal offsets, because its transistor slicers have no mismatch.
