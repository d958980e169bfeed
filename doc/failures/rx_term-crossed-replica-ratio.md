# rx_term: replica ratio misses at slow and cold

The replica ratio row is met at tt, ss and ff (0.24, 0.66 and 0.10 %) but reads 3.07 % at ss transistors with resistors and capacitors high, 1.71 V and −20 °C, against 1 %. The error is nearly the same at every code (3.02 to 3.07 %), so it comes from the switches and not from a branch.

The replica's switches carry DC, about 2.1 mA in all, while the legs' switches see only the small test signal. At −20 °C the lvt switches have little overdrive at the 0.855 V centre tap, so the replica's switches sit well into the nonlinear part of triode. We read this from the operating point of each fixed-branch switch at code 24:

| Temperature | Replica switch overdrive | Replica switch Vds | Replica switch R (DC) | Leg switch R × 8 | Ratio error |
|---|---|---|---|---|---|
| −20 °C | 71 mV | 78 mV | 55.6 Ω | 37.7 Ω | 3.04 % |
| 27 °C | 115 mV | 59 mV | 41.4 Ω | 33.7 Ω | 1.29 % |
| 105 °C | 190 mV | 50 mV | 36.3 Ω | 32.2 Ω | 0.66 % |

All three rows are ss transistors, resistors high and 1.71 V. The switch share of R11 (at most 6 % at ss) was taken at the hot slow corner, but the lvt threshold rises at cold, so the slow and cold crossing is the worst case for the switches and not the locked ss corner.

The miss reaches the DC termination. At −20 °C the replica balances the 396 Ω pin near code 27, where each leg is 47.8 Ω, so Rdiff is 95.5 Ω before the LSB, reference and comparator terms are added, against the 95 Ω floor.

The fix belongs to the leg and replica redesign. Any fix must keep the replica switch's DC drop small against its overdrive at −20 °C, for example by wider replica switches with a matching share in the legs, by driving the switch gates above VDD, or by a replica switch arrangement that carries less DC.

## Fix

The switches of both the legs and the replica now sit in a deep n-well with the p-well at the centre tap (the replica's at its mid node), so they lose the body effect and gain overdrive at −20 °C. The replica's switches are 12 % wider than an eighth of the legs', which takes out the part of their DC drop that remains. With 8 % the error was 0.76 % at ss, 1.71 V and −20 °C, and a review that simulated each branch on its own found 1.24 % there. With 12 % it is +0.41 % at ss, 1.71 V and −20 °C, −0.27 % at ff, 1.71 V and 105 °C (`signoff sim signoff/crossed.toml rx_term --corner ss_cold` and `ff_hot`) and −0.21 / −0.12 / −0.21 % at tt / ss / ff.
