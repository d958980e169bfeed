# Long-reach lane: the model reads the margin over 20 % wide

Through the 2.0 m channel the model's noise-free margin is wider than the transistors' at every corner, on the same codes, bits and sampling phase (`signoff sim signoff/lane.toml lane_long --corner CORNER`):

| Corner | Transistors | Model | Difference |
|---|---|---|---|
| tt | 50.7 mV | 63.0 mV | 24.3 % |
| ss | 50.7 mV | 61.3 mV | 21.0 % |
| ff | 44.8 mV | 53.9 mV | 20.4 % |

It is not the sampling phase. Moving every sampling instant together from −100 to +140 ps in 20 ps steps on the saved tt and ss waveforms, with the tap DAC's h1, the transistors' margin never exceeds 53.2 mV at tt and 54.4 mV at ss, while the model's (`link.sampling_margin` at the same offsets) peaks at 63.3 and 62.6 mV within 20 ps of the clocks. The transistors' eye is lower and wider in time: it still holds 49 to 50 mV at +80 to +100 ps, where the model has fallen to 44 to 52 mV. The model's pulse through the long channel is more peaked than the lane's, and we have not found where in the front's figures that comes from. On the 1 m channel the same bench reads 166.0 mV against the model's 171.5 mV at tt (3.3 %).

The lane bench is not changed for this. The long-reach row `long_model_agreement` stays open at ff until the model follows the transistors through the long channel.
