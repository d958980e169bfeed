# Margin scan: the eye is wider than the monitor can reach

The logic bench's three bring-up cases (tt, ss, ff) fail on one check: the margin scan finds none of the four eye edges. The scan works as planned. It steps the monitor from its zero code until it sees a disagreement or reaches code 0 or 127, and at the range end it flags the edge as not found and reads the bound.

The cause is the eye. The plan budgeted about 80 mV a side at the slicer input at ss, and the monitor DAC (±160 mV plus ±h1, as the specification sets it) was sized for that. With the CTLE's DC gain of about 7 dB and 8 to 10 dB of peaking, the model's noise-free eye at the slicer input is about 358 mV a side at tt, 314 mV at ss and 333 mV at ff, against a monitor reach of about 140 to 160 mV beyond the data threshold. So the scan can only report that the margin is at least its reach.

The scanned margin is still a valid lower bound: no sample disagreed anywhere in the reach, so the row reads the bound and says so (`edges_not_found` in the model bench). To measure the eye itself, the signal at the slicers would have to shrink to within the monitor's reach (less CTLE gain), or the monitor would need a wider range than the specification gives it. Neither has been tried yet.
