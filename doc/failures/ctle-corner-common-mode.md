# CTLE output common mode off at ss and ff

The first cell mirrored its tails 1:78 from `ib` into 415 Ω res_high_po loads, all sized at tt. Its output common mode is the supply less the tail current times the poly, and the two terms moved apart over the corners: ctle_op read 1.040 V at ss (1.71 V, loads near 500 Ω at 105 °C) and 1.382 V at ff (1.89 V, loads near 356 Ω at −20 °C), against 1.1 to 1.35 V. The supply alone moves the output by ±90 mV and the poly moves a 0.59 V drop by about ±17%, so no fixed tail current fits every corner.

The tail gate now comes from a replica loop. A 1/16 copy of one half (one finger of the pair, three fingers of a tail and sixteen load units in series) is held at 0.68 of the supply by a small amplifier, which drives the gate of every tail. The load drop is then 0.32 of the supply whatever the poly does, and `ib` only biases the amplifier. The tail current follows the poly instead (1.11 mA at ss, 1.37 mA at tt, 1.70 mA at ff), so the worst supply current is 3.58 mA at ff, under the 4 mA budget.

| Corner | Output common mode before | After |
|---|---|---|
| tt | 1.209 V | 1.221 V |
| ss | 1.040 V | 1.158 V |
| ff | 1.382 V | 1.284 V |

The 2.7 pF of tail gates is the loop's only compensation. Broken at the follower gate in an AC run, the loop shows 54 to 61 dB of gain and crosses over at 9 to 20 MHz with at least 80° of phase margin, at tt, ss and ff and at six crossed corners (ss at −20 °C, ff at 1.71 V and 105 °C, and the poly and capacitors taken high or low against tt, ss and ff transistors). From `en` low, ctle_op shows the output settling to within 5 mV in about 320 ns without undershoot.

The first divider (l = 160 and 340 µm) made ctle_cal take 29 s at tt instead of 6 s, with eight Newton iterations a time point and 862 rejected points. Halving both lengths brought it back to two iterations a point at tt, ss and ff. The stall is numerical and chaotic: small changes anywhere in the cell move it from corner to corner, the cell before this change shows it in a mission-mode run of the same deck at tt (772k iterations, where the new cell takes 39k), and `abstol=1e-11` removes it. It still appears in ctle_cal with tt transistors and high poly and capacitors (67 s), a corner outside sign-off.
