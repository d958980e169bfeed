# Long-reach lane: no split decisions at tt and ff

The long-reach lane bench counts the bits whose sample at the slicer input lies between −h1 and +h1 of the tap DAC, and on those bits E+ and E− (O+ and O− on odd bits) should disagree as their thresholds say. The sample is read where the lane's own `ck0` or `ck180` crosses mid-rail, the instant the sampling margin uses. On the 2.0 m channel (`signoff sim signoff/lane.toml lane_long --corner CORNER`) the count came out as follows:

| Corner | Tap DAC h1 | Margin at zero thresholds | Bits between the thresholds | Split as the thresholds say | Split the other way |
|---|---|---|---|---|---|
| tt | 28.3 mV | 22.4 mV | 15 | 1 | 0 |
| ss | 33.3 mV | 17.3 mV | 26 | 20 | 0 |
| ff | 24.0 mV | 20.8 mV | 3 | 0 | 0 |

At tt and ff the eye at zero thresholds is nearly as wide as the tap, so the only samples between the thresholds are transitions that lie within 6 mV of one of them (22.4 to 28.1 mV against 28.3 mV at tt, 20.8 to 22.8 mV against 24.0 mV at ff). On every one of them but one, both slicers of the pair decided the bit the sample carried. The slicers see those bits farther out than the mid-rail sample does. We think this is because a StrongARM settles on its input a little after the clock's mid-rail crossing, while the CTLE output is still moving toward the new bit. On the saved ss waveform the margin at zero thresholds grows from 18.3 to 30.4 mV as every sampling instant moves 100 ps later, while the DFE-conditioned margin stays between 46.7 and 54.4 mV, so a transition is indeed still moving at the clock.

We keep the mid-rail sample, since a later read would be an aperture fitted to these slicers. The split rows are held at ss instead, where the tap sits 16 mV inside the eye at zero thresholds and 20 of the 26 bits between the thresholds split as they should. The six that do not are transitions within 6 mV of a threshold, on which both slicers again took the bit the sample carried. No bit split the wrong way at any corner.

On commit 772c6c0, with the boost and tap the logic's adaptation chose, the same counts were 0 right, 0 wrong and 1 bit between the thresholds at tt, 22 right, 0 wrong and 28 between at ss, and none between at ff (`doc/sweeps.md`).
