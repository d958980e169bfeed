# CTLE cal isolation through a pfet's n-well

A pfet was put beside each deep n-well input switch so that the switch stays under 200 Ω when the pad rises above vcm. With its n-well tied to the pad side, `ctle_cal` read a residual of 118 mV at ss. In cal the gate node is held at vcm by the tie switch, but the pfet's drain junction on the gate side sat against an n-well that swung with the pad, and carried 70 mV peak to peak of the PRBS onto the gate node. The n-well now sits on the centre tap, which is quiet, and the residual fell to 0.35 mV peak to peak at tt. The pfet's threshold also drops as the pad rises with the well there, so the switch reads lower on the high side than with the well on the pad.
