# Lane transient: an operating point with the centre tap at −0.8 V

After the gate resistors went into the termination legs, the lane bench failed at ff in a clean-clone run of `make test` with "the transistors' margin must be positive to compare against". The CTLE outputs sat at the supply for the whole run. An operating point of that ff deck, run alone, showed why: ngspice had needed dynamic and true gmin stepping, then source stepping, then its transient start, and it ended with the centre tap at −0.815 V. The CTLE's input pair then carried no current and its replica loop drove the tail gate to the rail. The 100 nF board capacitors on the centre tap and the pads make that state look stable to a start from the sources. The legs' change only moved the solver onto that path, since the run before it converged at ff on gmin stepping alone.

The lane deck now gives ngspice a `.nodeset` of VDD/2 on the centre tap. It is a starting guess for the operating point and fixes nothing in the circuit. With it the same ff deck converges on gmin stepping, with the centre tap at 0.944 V and the CTLE's outputs at 1.284 V, as in the block runs.
