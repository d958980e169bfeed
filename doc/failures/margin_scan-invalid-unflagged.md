# margin_scan: a scan on stuck data ended without a flag

On all-zero data the margin scan ended with edges 127, 0, 127 and 15, the first three flagged not found, and nothing in FLAGS or STATUS said that the result meant nothing. With no ones in the data, three of the four classes never compared a sample. An eye wider than the monitor's reach gives four edges not found as well, though PRBS7 locks there.

The scan now sets SCAN_INVALID (FLAGS bit 15) when it counts in any cycle with the PRBS7 checker out of lock, because it compares the monitor with data that can't be trusted then, and when it ends with all four edges not found. A scan start clears it, as it clears SCAN_TIMEOUT. The cases `scan_on_stuck_data`, `scan_beyond_reach` and `scan_invalid_cleared` hold the three paths.
