# rx_pad: ESD diodes leaked in the operating point

The first rx_vcm start-up run settled the centre tap at 0.11 V instead of 0.9 V, with about 60 µA flowing from `vcm` through the legs into the pads. Alone, the pad drew 15 µA at 0.9 V in a DC operating point, in steps of powers of two. The plain kit diodes (`sky130_fd_pr__diode_pd2nw_05v5` and `_pw2nd_05v5`) carry a series resistance of a few hundred pico-ohms in this model set, so at 60 µm² the solver's rounding on that conductance shows up as real current. We now use the kit's `_esd` variants of the same junctions, which set that resistance to zero and put 1.1 Ω outside the junction. The pad leaks about 0.1 pA at 0.9 V and cw_pad was retuned so the pad stays at 200 fF.
