# Block runs: latches slow every DC point

The first CTLE transfer sweep ran through `rx_front` with the five slicers on its output and took 360 CPU seconds for 241 points, and 105 seconds with the slicers left out. The DAC sweep with the slicers as load took 0.7 s an operating point. The sweeps hold the slicers' and the comparator's SR latches static, and their bistable outputs, together with the calibration parts switched off, send every point into gmin stepping.

The DC runs now carry only what sets the figure: the CTLE sweep has the pads, legs, centre tap, bias and CTLE (3.4 s), and the DAC sweep has the bias and both DACs with their route capacitance (the slicers' threshold gates take no DC current). Where gmin stepping is still reached at every point (the DAC sweep, the front end's AC runs, and the CTLE's sweep at ss, where the CTLE alone with an ideal centre tap does the same), `.options noopiter` skips the plain Newton attempt before it, which halves the time and leaves the results unchanged. The front end's AC runs also use KLU, which gives the same response to 2e-9 and took the tt run from 91 to 52 CPU seconds.
