# Long-reach lane: the model read the margin over 20 % wide

Through the 2.0 m channel the model's noise-free margin was wider than the transistors' at every corner, on the same codes, bits and sampling phase (`signoff sim signoff/lane.toml lane_long --corner CORNER`):

| Corner | Transistors | Model | Difference |
|---|---|---|---|
| tt | 50.7 mV | 63.0 mV | 24.3 % |
| ss | 50.7 mV | 61.3 mV | 21.0 % |
| ff | 44.8 mV | 53.9 mV | 20.4 % |

It was not the sampling phase. Moving every sampling instant together from −100 to +140 ps left the transistors' margin at 53 to 54 mV at best, while the model's peaked at 63 mV within 20 ps of the clocks. A least-squares fit of the cursors to the ss lane's samples gave h0 = 77.2 mV, h1 = 38.0 mV and h−1 = 9.4 mV, against 80.5, 34.7 and 7.7 mV for the model at the same instants. The transistors' pulse was lower and wider.

## Cause

Two errors, one on each side of the comparison. Most of the gap was in the lane's transient. Gear integration at the bench's 20 ps maximum step damps and delays the high frequencies of the channel ladder, and the error grows with the channel's delay (13 ns at 2 m) and with the cube of the step. The rest was in the model's pulse. The front response was taken every 25 MHz, so the pulse had a 40 ns record, which the 2 m channel's delay and skin-effect tail did not fit into. The tail folded back onto the pulse and read every cursor about 0.8 mV low through the channel alone.

We found both by elimination on the saved ss run (boost 5, tap 6, termination code 30), with scratch decks built from its own lane deck and block runs. Each margin below is taken at the lane's own sampling instants against the tap DAC's h1 as the lane measured it (33.3 mV).

| Run | Margin |
|---|---|
| Whole lane, Gear, 20 ps maximum step | 50.7 mV |
| Front alone (the five slicers in reset, clocks low), Gear, 20 ps | 51.3 mV |
| The same at a tenth of the swing, times 10 | 51.5 mV |
| Front alone, trapezoidal, 20 ps | 57.6 mV |
| Front alone, Gear, 10 ps | 57.5 mV |
| Front alone, Gear, 5 ps | 58.7 mV |
| Model, front on the 25 MHz grid | 61.8 mV |
| Model, front on a 12.5 MHz grid | 60.1 mV |
| Model, front on a 6.25 MHz grid | 59.8 mV |
| Model, front on a 5 MHz grid | 59.7 mV |

The front alone follows the lane to 0.96 mV rms, so the clocked slicers' kickback and load were not the cause at that step. A tenth of the swing gives the same eye, so the CTLE's large-signal limit was not the cause either (the model's tanh limit moves its own margin by 0.03 mV here). A finer step or trapezoidal integration recovers 6 to 7 mV. Putting Gear's second-order difference in place of jω in the front's delay (s = (3 − 4z⁻¹ + z⁻²)/2h over 13.4 ns) takes the model from 61.3 to 52.0 mV at a 20 ps step, 59.7 mV at 10 ps and 60.9 mV at 5 ps, which matches what the transient lost. The front's AC at the lane's termination code (30) against the balance code (29) moves the model's margin by 0.04 mV, so the termination scale was not the cause. The grid runs above are ngspice AC runs of the same front at boost 5. Cutting their top from 10 to 5 GHz moves the margin by 0.001 mV at 2 m, and by 0.3 mV at 1 m on the 25 MHz grid.

The front-alone runs took 176 s of CPU at 20 ps, 250 s at 10 ps and 526 s at 5 ps.

## Fix

The front response is now taken every 6.25 MHz up to 5 GHz (800 points, a 160 ns record), for both channels. The noisy PRBS runs of the model start as many PRBS7 periods back as the pulse's tail reaches, since the tail now spans 289 bits, more than a period. The long-reach lane runs at a 10 ps maximum step. The 1 m lane keeps 20 ps, where Gear reads its margin a few percent low.

| Bench, corner | Codes (boost, tap) | Transistors | Model | Difference |
|---|---|---|---|---|
| lane_long, ss | 5, 6 | 55.1 mV | 59.7 mV | 8.5 % |
| lane_long, ff | 7, 6 | 49.9 mV | 53.5 mV | 7.2 % |

On the 1 m channel (`signoff sim signoff/lane.toml lane --corner tt`) the lane reads 164.9 mV against the model's 171.6 mV (4.0 %, 3.3 % before). The model's margin moved by 0.1 mV. The clocks follow the model's eye centre, which the finer grid put 4.5 ps later, and the lane's own eye peaks about 10 ps early, so its margin fell by 1.1 mV.

The model bench keeps its rows (`signoff sim signoff/lane.toml model --corner CORNER`):

| Figure | ss | ff, 25 MHz grid | ff |
|---|---|---|---|
| margin_mv | 166.1 mV | 150.8 mV | 146.5 mV |
| ber_margin_mv | 146.8 mV | 124.5 mV | 123.1 mV |
| long_ber_margin_mv | 29.6 mV | 22.8 mV | 22.6 mV |
| long_dfe_worth | 2.18 | 1.83 | 1.78 |
| model_cpu_s | 529 s | 561 s | 574 s |

The long lane's own figures move with the step. At ss the zero-threshold eye opens from 17.3 to 21.7 mV, so fewer samples fall between the thresholds, and the split decisions read 10 right and 0 wrong (20 and 0 before). The long lane's transient took 689 s of CPU at ss against 458 s, and 665 s at ff. The whole bench took 1257 s at ss against 795 s, and 1220 s at ff. The front's AC run at the finer grid takes about 86 s a channel at ss against 51 s.

Of the 4.7 mV left at ss, about 1.2 mV is the 10 ps step (front alone, 57.2 mV at 10 ps against 58.5 mV at 5 ps at the new run's instants), and about 2.1 mV comes from clocking the slicers. At 10 ps the clocked lane reads h0 1.0 mV lower and h1 0.9 mV higher than the front alone at the same instants, which looks like the slicers' kickback carried into the next bit.
