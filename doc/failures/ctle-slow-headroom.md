# CTLE tail headroom at ss

With the gates at the centre tap (0.855 V at ss), the tt sizing left ctle_op at 25 mV of headroom at ss and 30 mV at ss with −20 °C, against 50 mV. The 700 µm lvt tails at L = 0.5 µm had a Vdsat of 118 mV at 1.34 mA and 105 °C, with the sources at 0.143 V. When cold the Vdsat is lower, but the pair's threshold rises and the sources fell to 0.110 V.

Two changes fixed it without moving the input common mode. The replica loop (see the note on the CTLE output common mode) lowers the tail current at ss to 1.11 mA, because the slow poly is high. The tails are now 1200 µm at L = 0.25 µm, whose Vdsat is 76 mV at ss. A sweep of one half circuit at ss and 1.1 mA showed that the shorter tail did more than the wider one:

| Tail (W / L, µm) | Headroom at ss | At ss, −20 °C |
|---|---|---|
| 700 / 0.5 | 63 mV | 56 mV |
| 1200 / 0.5 | 80 mV | 68 mV |
| 1200 / 0.35 | 90 mV | 77 mV |
| 1200 / 0.25 | 100 mV | 85 mV |

The short tail also has less drain capacitance on the sources (110 fF against 190 fF at tt). Its higher output conductance lifts the DC gain of code 7 by 0.5 dB and trims its peaking by 0.5 dB at tt. We kept the pair at 96 µm, because a 112 µm pair gave only 10 mV more and pulled the code-7 peak from 0.85 to 0.81 GHz. The AC-coupled fallback was not needed.

ctle_op now reads 152 mV at tt, 84 mV at ss and 239 mV at ff. Outside sign-off it reads 63 mV at ss with −20 °C and 58 mV at ss with low poly, where the loop raises the tail current to 1.47 mA.
