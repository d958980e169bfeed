# Block benches: a coarser time step moves the slicer's small-signal figures

We tried to cut the CPU time of the slicer, dfe_sel and dfe_loop benches by letting ngspice take longer steps. By default a transient never steps past its print step (2 ps in the slicer bench, 4 ps in dfe_loop, 5 ps in dfe_sel), and most of the run time goes into those forced points. A longer ceiling is fast, but the slicer's switching point and its clock to q at small overdrive follow the step. These come from a shortened copy of the slicer bench at tt (code 0, then code 16 and 1 mV past its switching point, eleven bisection steps of 0.146 mV):

| Method, step ceiling | Code 0, after a 0 / after a 1 (mV) | Clock to q at 1 mV, rising / falling (ps) | Input capacitance (fF) | CPU (s) |
|---|---|---|---|---|
| trapezoidal, 2 ps (bench as it was) | −53.25 / −54.42 | 237.9 / 211.8 | 11.79 | 26.6 |
| trapezoidal, 4 ps | | 237.8 / 211.7 | 11.81 | |
| trapezoidal, 5 ps | −53.25 / −54.27 | | 11.75 | 16.1 |
| trapezoidal, 10 ps | | 237.1 / 208.7 | | |
| trapezoidal, 20 ps | −49.00 / −50.02 | | | 6.8 |
| gear, 2 ps | −53.39 / −54.42 | | | 30.7 |
| gear, 5 ps | −53.39 / −54.57 | | 11.66 | 14.6 |
| gear, 10 ps | −53.83 / −55.00 | 233.1 / 206.5 | | 9.3 |
| gear, 20 ps | −50.46 / −51.34 | | | 6.5 |

Empty cells were not run. Up to 5 ps the switching points stay within one bisection step and clock to q within 0.1 ps. From 7 ps on they drift by several steps, and at 20 ps the trim end points move by 3 to 4 mV, which the trim rows would not catch. Gear saves nothing at the same ceiling, and it moves the input capacitance by 1 %, so the slicer bench now runs trapezoidal with a 4 ps ceiling.

The dfe_loop bench hangs its loop slack on the clock to q of slicers fed 1 to 2 mV past their switching points, and dfe_sel's latest-arrival search resolves 2 ps. Both already run at their print step, so the same lever would have to be measured against their searches before it is used there. Gear alone gave dfe_loop the same number of time points as trapezoidal and no gain.

A shorter conditioning run is also a trap. With one −100 mV cycle after the operating point in place of two, the switching point after a 0 at code 0 moved from −53.4 to −49.1 mV, because the first decision after the DC solution is not a real history. The bench keeps both cycles.
