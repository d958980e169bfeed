# CTLE headroom lost to narrow fingers at half current

The first half-current sizing halved every finger instead of the finger count: 48 tail fingers of 12.5 µm, 16 pair fingers of 3 µm, and a 1/16 replica of 3 µm and 37.5 µm with sixteen load units. The current density was that of the full-current cell, yet ctle_op read 75 mV of headroom at ss against 84 mV before, and 45 mV at ss and −20 °C (outside sign-off) against 63 mV. The narrow lvt fingers need more Vgs at the same density, so the sources sat 15 mV lower (0.101 against 0.116 V when cold).

We went back to the old fingers at half the count: 24 tail fingers of 25 µm and 8 pair fingers of 6 µm. A 1/16 replica would then need half a pair finger, so the replica is 1/8 (one pair finger, three tail fingers and eight load units). That restores 84 mV at ss and 63 mV at ss and −20 °C, for 0.03 mA more supply current at ss.
