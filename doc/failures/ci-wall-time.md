# CI over 30 minutes

`make test` on a clean clone took 38 min 31 s on 8 cores. Signoff queues the benches in the order the specification's rows first name them, so the flow, whose rows come after the lane's, the termination's and the slicer mismatch's, started about 9 minutes in behind 60 mismatch samples and then took about 25 minutes beside the other benches. The planted faults rerun their rows for about 4 minutes after that. The flow and the faults are the critical path, and the total CPU time (195 minutes) would fill 8 cores for 24 minutes even with perfect packing.

Three changes were tried.

1. Signoff with 14 slots and the flow on 4 threads. The flow started after 6 minutes in place of 10, but CI took 40 min 42 s, and the termination bench at ff ran past its time-out with 14 benches on 8 cores. Both were reverted.
2. Antenna repair before detailed routing with a 30 % ratio margin (a `PRE_DETAIL_ROUTE_TCL` hook), to spare the two detailed routes that follow the post-route antenna repair. It put 4 jumpers on 3 nets, but the detailed routes still crossed the limit on other nets, so both extra routes ran and nothing was saved. Not kept.
3. The termination bench's calibration runs end at the settle wait that follows termination calibration (178 CPU seconds at tt against 324, the same codes and figures), and the flow runs on 4 threads with the default slots. Beside the other benches the flow took 19 minutes on 4 threads against 28 on 2, for 5 % more CPU time and the same routed result.

The clean-clone run of the third change, with the CTLE's resize, the threshold bench and the DACs' block runs merged, took 41 min 53 s (264 CPU minutes against 196). The flow started 9.5 minutes in and took 20.4 minutes on 4 threads, the spec check ended after 35 minutes, and the faults took 6 more. The termination benches now pay for the DACs' block runs (317 to 425 CPU seconds each), the threshold bench adds about 10 minutes at each corner, and the lane at ff fell back to the sparse solver (1066 CPU seconds), so the new benches took more than the three changes saved. CI stays over 30 minutes. What would bring it under is less CPU ahead of the flow in the specification's row order: the block runs shared by the lane, model and termination benches, and the slicer mismatch samples (about 25 CPU seconds each, 60 of them).

The last clean-clone run, on the commit whose lane bench holds the monitor where the logic leaves it, took 43 min 38 s (270 CPU minutes): 37 minutes to the end of the spec check and 6 more for the faults.

With the long-reach mode the CI of commit 772c6c0 took 5417 s (90 minutes), of which the faults took 1152 s, most of it the swapped-threshold fault's rerun of the long-reach lane at ss. The spec check alone on a clean clone of the same commit, with nothing beside it, took 3148 s and 315 CPU minutes (52.5 minutes on 8 cores). Its longest benches were the flow (25.4 minutes), the lane at ff (20.4), the threshold bench at each corner (18 to 19), the long-reach lane at ss and ff (17.5 and 19.2) and the model bench at ss (14.1). That CI's spec check failed on an item its printed output does not name; the flow's 30-minute time-out is the likeliest (ci-flow-time-out.md).
