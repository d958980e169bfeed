# mon_dac: servo amplifier's input pair in triode at x2

With the amplifier's mirror made of 2/1 µm standard pfets, its diode sat at 0.55 V at ss in the x2 range, 50 mV above the tail node, so the sensing nfet was in triode. The amplifier's gain fell to about 15 and the outputs' common mode sat 6.7 mV above `cmref` (2.1 mV at x1). The mirror is now lvt pfets of 2/2 µm and the feed an lvt pfet, which lifts the diode to about 0.82 V and the feed's gate to about 1.1 V at ss. The common-mode error is 2.6 to 3.5 mV against `cmref` at every corner and in both ranges.
