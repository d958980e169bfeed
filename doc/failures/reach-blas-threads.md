# Length search: numpy's BLAS threads fought over the cores

The first run of the length search (`python3 benches/reach.py`) sat at 221 % CPU in one process, since numpy's OpenBLAS starts a thread a core for the model's matrix products, and the machine was already running other benches. It had used 108 CPU seconds after 50 s of wall time without finishing the first lengths, and we stopped it.

## Fix

The search and its confirmation run with `OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1` (the `reach` target sets both). The same search then finished in 26.6 s of wall time and 18.1 s of user time, from 1.0 to 2.1 m at all three corners. The model's products are small (127 positions by a few dozen lags), so a second thread buys nothing and only takes a core from a simulation.
