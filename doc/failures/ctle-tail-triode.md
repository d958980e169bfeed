# CTLE tail sinks in triode at tt

The first sizing, tried with ideal degeneration, had a 48 µm lvt pair over 160 µm lvt tails (L = 0.5 µm) at about 1.5 mA a side. Its operating point put the sources at 0.16 V, so the tails had a Vds of 163 mV against a Vdsat of 176 mV and sat in triode at the typical corner already. The lvt pair needs about 0.73 V of Vgs at that density, because its threshold at L = 0.15 µm reads 0.53 V once the source has lifted. We widened the pair to 96 µm, which brings the sources up to about 0.21 V, and the tails to 700 µm, so that their Vdsat is near 90 mV. The cell then showed `headroom_mv = 118.4` in ctle_op at tt, but only 25 mV at ss (see the note on CTLE tail headroom at ss).
