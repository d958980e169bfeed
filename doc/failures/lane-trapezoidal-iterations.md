# Lane transient: trapezoidal integration triples the Newton work

The first whole-lane transient ran at about 110 CPU seconds a simulated ns, with 14 Newton iterations a timepoint and a step near 1 ps, while every block alone ran at about 3 iterations a timepoint. With the far end held static the lane needed half the iterations, so the data edges through the CTLE into five clocked StrongARMs set it off. Trapezoidal integration rings on those edges. The lane decks now run with `.options method=gear` and a 20 ps maximum step (the default maximum step is the print step), which gives 3.5 iterations a timepoint and about 8 CPU seconds a ns with the channel, half of it in the channel's ladder.
