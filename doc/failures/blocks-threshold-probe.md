# Block runs: a behavioural probe slowed every step of the threshold search

The threshold search drives each slicer's input network with a current of gain × (start + accumulator), and that current came from one behavioural source, `i = v(g)*(v(x0) + v(acc))`, whose gain and start were voltage sources set by `alter`. The search transient then needed many Newton iterations a time point and rejected many steps. In one search case at tt, the first 4 ns alone took 1387 time points, 39,754 iterations (29 a point) and 89 CPU seconds, and the whole `thresholds()` took 649 s at tt, 552 s at ss and 714 s at ff, more than ten times `dacs()`. With the source's gain and start written in as constants, the first 0.1 ns of the same case runs at 2 iterations a point (36 with the original source), so the product of two source-driven node voltages was the problem, not the slicers or the DACs.

The probe is now a current source for gain × start and a linear transconductance of the accumulator's node, both set by `alter`. Since the input networks are linear and the slicers' gates draw no current, the gain is measured once, at the first case, rather than in a second operating point for each case (it agreed to 5 ppm across the eight cases). The search itself is unchanged: every case's DAC value, switching point and dither match the behavioural version within 1 µV at tt, ss and ff, at 3.4 iterations a point and about 9 CPU s a case.

Two cheaper searches were tried and dropped, because they move the figures:

| Change | Effect |
|---|---|
| Step ceiling 40 ps in place of 10 ps | at tt the x2 anchors at codes 0 and 127 move by 0.94 and 0.85 mV; at ss the x2 anchor at code 0 leaves its bracket (−46.8 mV against ±44.6 mV) and code 127 moves by 6.3 mV |
| Cases after the third without the tap DAC and its four slicers | at a 40 ps ceiling the monitor's switching point at code 0, x1, moves by 0.97 mV at tt, and by 0.36 mV with the clock's series resistor scaled to one slicer (150 Ω), since E+ and E− share `ck0` with the monitor slicer |

So each of the eight cases still runs the whole circuit for 15.4 ns at a 10 ps ceiling. Note that at ss the x2 search at code 0 ends 44.3 mV from its start, 99 % of its reach, even at 10 ps.
