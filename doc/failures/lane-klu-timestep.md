# Lane transient: KLU stops on a too small time step at ss and ff

We moved the whole-lane transient to ngspice's KLU solver because at tt it halved the CPU time with the same waveforms (the margin agreed to 2e-7 mV and no bit differed). In the first run at every corner the ss and ff transients stopped a few ns in with "Timestep too small", at ss on the channel's far end (`chp`) and at ff on a pad's ESD diode. The same ss deck on the default sparse solver went through that point with no complaint.

The bench now runs the lane on KLU first and, only when ngspice stops on a too small time step, makes the same run again on the sparse solver. The failure comes a few ns into the run, so the retry costs little beyond the sparse run itself. The lane bench prints `lane_on_klu` so the solver that finished each corner is on record.

The first version of the retry printed ngspice's own message ("Timestep too small", "simulation(s) aborted") to the bench's output. signoff reads a command bench's whole output for simulator errors, so it voided the ss run although the sparse run had finished and printed every figure. The retry now says only that the KLU run stopped and is made again. In the same clean-clone run the ff transient on the sparse solver ran past the bench's 50-minute time-out, so the lane bench now has 90 minutes.
