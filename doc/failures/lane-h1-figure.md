# Lane bench: the h1 it printed was the tap DAC's

The lane bench printed `h1_mv` as v(thp) − v(thn) at the sampling instants. That is the tap DAC's output at the code the logic loaded (0.07 mV at tt at tap 0), not the channel's first post-cursor, yet it was read as the post-cursor. With the tap at 0 it also hid that the DFE decides nothing in the lane: at tt the margin against it is 96.76 mV and against zero thresholds 96.83 mV.

The bench now reads the channel's h1 from the same samples of the CTLE output. Within each class of the present bit it takes half the difference between the mean after a 1 and after a 0, and averages the two classes. A plain after-1 against after-0 difference carries a share of the main cursor, because PRBS7 pairs a bit with an equal one once less than with an opposite one over the period (see the note on the model's h1 estimate). On the tt lane run the plain difference reads −4.26 mV and the class-wise one −6.49 mV (−6.77 mV with a 0 present, −6.22 mV with a 1). The DAC's figure is kept as `tap_dac_h1_mv`, and the model's pulse h1 at the same boost and phase is printed beside the channel's.

The two disagree. At tt, boost 2, the transistors give −6.49 mV and the model's pulse −2.89 mV (−2.99 mV from the model's levels through the same class-wise estimate), so the lane is over-equalised about twice as much as the model says.
