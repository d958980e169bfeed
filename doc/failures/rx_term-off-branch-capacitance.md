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

| 3 | switches in a deep n-well with the p-well at the centre tap (no body effect), half as wide, 2 um fingers; the replica's switches likewise, 12 % wider than an eighth of the legs' because they carry DC | 172.7 / 73.2 / 241.1 fF on the schematic, 208.5 / 95.5 / 291.5 fF on the drawn legs | 19.85 dB on the schematic, 19.22 dB on the drawn legs |

Attempt 3 is in the cell. The figures are from `signoff sim signoff/lane.toml rx_term --corner C` on the schematic, with the wire loads of attempt 2. The balance codes moved from 15 / 27 / 4 to 16 / 28 / 5, the replica ratio error (with its switches 12 % wider than an eighth) is −0.21 / −0.12 / −0.21 % at tt / ss / ff and +0.41 % at ss, 1.71 V and −20 °C (3.07 % before). The replica's current with its enable low is in its own note.

A tied body raises the drain's junction capacitance per micron (from about 0.47 to 0.6 fF/µm, as its reverse bias falls from 0.9 V to zero), but it takes away the body effect, so the switch's on-resistance per micron falls further, most of all at ss. Halving the width left the switch share near where the bulk switches had it at ss and raised it at ff, where the capacitance was worst. Going further moves the ss balance code past 28 of 31 and raises the replica's ratio error, whose DC-carrying switches see more of the supply as the share grows.

The row stays open. By the τ·G_off/s bound above, 30 fF at ff needs about eight times the present switch share (so more than the whole trim range at ss) or a trim range an eighth as wide as the poly spread asks for, and neither leaves a calibrated 50 Ω leg. The resistors must not be shared between the legs, since the two gates would then sit at the differential midpoint and stay at AC ground.
