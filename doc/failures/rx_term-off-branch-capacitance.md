# rx_term: switched-off branches load the pad

The rx_term bench reads 241 fF added to each input at the tt balance code (448 fF at code 0, 30 fF at code 31), against the block budget of 30 fF (Receiver lane architecture, Blocks). Each branch switch sits at the centre-tap end and is sized to 6% of its branch at ss, so it is wide. When a branch is off, the switch's drain junction still hangs behind the branch resistor, and every branch has about the same RC (near 50 ps), so each LSB left off adds about 17 fF at 1 GHz. The budget can't be met by sizing inside the 6% switch share. The return-loss row will show what this costs (a shunt 440 fF per side on 50 Ω still gives about 23 dB at 1 GHz by hand); the fix is open, for example segmenting the wide switches so that off segments sit at the pad side of a smaller resistor, or a thicker-oxide switch with a lower drain capacitance per ohm.

## Why sizing cannot reach 30 fF

Summed over the off branches, the capacitance behind the resistors is about τ·G_off/s, where τ is the switch's on-resistance times its off capacitance per unit width, G_off the conductance switched off at the balance code and s the switch's share of its branch. For the lvt switch with its source at the centre tap, τ is about 1.4 ps at tt and 0.8 ps at ff, and s is held near 3.2% at tt (5.4% at ss, 2% at ff) by the trim range, which has to cover the poly and the switch together. At ff the balance code is 4, so 27 LSB (8.6 mS) are off, which gives about 350 fF. Even at s = 5% and τ = 0.8 ps the bound is about 140 fF at ff.

## Attempts

| Attempt | What changed | Added capacitance at balance, tt / ss / ff | Return loss at ff |
|---|---|---|---|
| As first drawn | switch at the centre-tap end of each branch, sized to 3.2% at tt | 241 / 95 / 371 fF | 18.02 dB |
| 1, plan only | switch share raised to 15% and held there by a regulated gate level | not built: the review found that the switch has about 0.1 V of overdrive at 1.71 V, so the share cannot be held without a gate above the supply, and the replica's switches, which carry DC, would be 4 to 86% off (findings L1 to L10 in `doc/design_review.rst`) | |
| 2 | each leg's switch gates fed through their own 50 kΩ poly resistor, so an off gate follows its drain at signal frequencies | 227 / 91 / 340 fF (gate straps of 2 to 6 fF included) | 18.67 dB |

Attempt 2 is in the cell. The figures are from `signoff sim signoff/lane.toml rx_term --corner C` and `signoff sim signoff/lane.toml termination --corner ff`. The resistors must not be shared between the legs, since the two gates would then sit at the differential midpoint and stay at AC ground.

A switch in a deep n-well with its p-well tied to the centre tap loses its body effect. In single-device runs at 1.71 V its on-resistance falls from 6.7 to 4.3 kΩ·µm at ss and 105 °C and from 6.5 to 3.2 kΩ·µm at ss and −20 °C, but its off capacitance rises from about 0.47 to 0.60 to 0.67 fF/µm, because the drain junction loses its 0.9 V of reverse bias. Sized for the same share it would cut the added capacitance by about a sixth, and it would give the replica's switches more overdrive at ss and −20 °C, where the crossed-corner replica ratio misses. It has not been tried in the cell.
