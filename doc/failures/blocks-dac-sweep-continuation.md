# Block runs: the DAC servos defeat every DC continuation

`dacs()` solved 292 separate operating points (tap codes, monitor codes in both ranges, the h1 copies), and since the common-mode servos went in each one falls back to gmin stepping, about 400 Newton iterations a point. The sweep took 30 to 60 CPU s a corner.

A DC sweep that carries each point's solution to the next does not help. In ngspice 45 with the kit (`ngbehavior=hsa`), Newton from a converged point fails even when nothing has changed: a `dc` sweep of a dummy source through the same circuit falls back to gmin stepping at every point. So does tap_dac alone. With its servo's pfet mirror replaced by resistors, or with the feed's gate held by a source, tap_dac continues in a few iterations, so the servo's high-gain loop is the cause. Raising `itl2` to 1000, `reltol` to 1e-2, KLU, other pivot tolerances, code bits ramped across half a code in steps down to 1/64 of a code, and nodesets from a first run (which help only within one or two codes of where they were taken) all left most points in gmin stepping. `.options noopiter` also skips the continuation attempt of a `dc` sweep in this version. The one setting that helps is `gminfactor=1.5`, which leaves the results unchanged and saves a third of the iterations.

The sweep now runs as one transient that holds each row for 1 µs behind 1 ns edges and reads the outputs at the end of every hold. The time steps carry the solution from code to code, so only the first row needs an operating point. A hold of 300 ns already agreed with the operating points within 0.13 µV on the tap codes at tt. With 1 µs every value matches the old sweep within the 0.5 µV of its printed digits at tt, ss and ff, and the run refuses a row whose outputs still move by more than 2 µV over the last quarter of its hold. It takes 11 to 16 CPU s a corner.
