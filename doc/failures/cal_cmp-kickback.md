# cal_cmp: kickback from the large input pair moved the reference

With the 16 µm x 1 µm pair as the StrongARM's own input pair, `inn` (driven by cal_ref) swung by 20 to 40 mV every clock and a 2 mV input was read as roughly -11 mV. The pair draws about 60 fC of channel charge from its gates when the tail switches on. RCAL (200 Ω) recovers within tens of picoseconds, but cal_ref's 18 kΩ node with its MIM bypass takes about 14 ns, so the two inputs differ at the next decision. Swapping the inputs cannot cancel this because it is an error of the reference node itself. We moved the large pair into a static resistively loaded preamp (12 µA, gain about 9) ahead of a small StrongARM, and the bench now reads the inputs at 1.97 and -2.05 mV.
