# The flow near its time-out in CI

The clean-clone CI of commit 772c6c0 failed its spec check after 5417 s, with the faults caught (4 of 4) and the termination signed off. The part of its output on record does not name the item that failed.

A second clean clone of the same commit ran `signoff run signoff/lane.toml --only spec -v` alone on 8 cores. Its spec check came out open, 74 of 76 items met, with only the two out-of-reach rows missed, in 3148 s. So no row of the design moved; the item that failed in CI was a bench that did not finish.

From the files of that run, the wall time of each bench against its time-out:

| Bench | Wall time | Time-out |
|---|---|---|
| flow | 25.4 min (detailed routing 13.3 of it) | 30 min |
| lane at ff | 20.4 min | 90 min |
| threshold at tt | 19.3 min | 45 min |
| lane_long at ff | 19.2 min | 90 min |
| model at ss | 14.1 min | 20 min |

In CI the spec check took about 66 minutes (the 5417 s less the faults' 1152 s and about 5 minutes of set-up, layout and unit tests) against 52.5 here, with the termination sign-off beside it: about a quarter slower. At that pace the flow needs about 32 minutes and the model bench at ss about 18. So the flow is the likeliest item, past its time-out, and the model bench comes within 10 % of its own; this is inferred from the times, since the printed part of the CI's output does not name the item.

Cause: the adaptation grew `rx_ctrl` to 11090 cells, and detailed routing on 4 threads beside seven simulations takes 13 minutes, so the flow's 30 minutes left no room for a slower machine.

Fix: the flow's time-out is 45 minutes and the model bench's 30, each with its measured wall time beside it in `signoff/lane.toml`. No row, limit or corner changed. The flow's CPU time is still the longest single bench ahead of the faults (see ci-wall-time.md).

The clean-clone CI of commit 387909a, with these time-outs, passed in 76 min 42 s. Its flow took 26.4 minutes and its model bench at ss 16.6, and every figure matched the spec run above.
