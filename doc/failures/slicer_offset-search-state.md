# slicer_offset: search state lost between transients

The first cut of the mismatch bench read the supply from an operating point, kept its search state in vectors made inside the loop, and cleared the plots with `destroy all` after each transient so that the memory stayed flat. ngspice makes a vector in the current plot, so every vector made after the first analysis went with the plot it was made in. The supply and the decision threshold were gone before the first trim code was written, and the log showed errors on every line of the search.

Every vector of the search is now made before the first analysis, where it lives in the constant plot, and `let` on an existing name updates that copy. The operating point runs after the declarations and only fills them in.

A second trap sits in the same place. A `meas` that finds no event keeps the old value of a vector with its name, so the bench takes no `meas` at all. It reads each decision from the linearised `q` at a fixed time in the cycle, and a staircase that does not change state in both directions counts as a missed search.
