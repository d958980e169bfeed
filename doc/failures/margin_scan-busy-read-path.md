# margin_scan: the scan's busy flag missed the read port's timing at ss

With the ×2 range in, the routed logic missed setup at the slow corner by 0.28 ns, on one path only: `scan.state` through `state != IDLE` to `reg_rdata[4]`. That comparison fed STATUS.SCAN_BUSY, the sequencer and the mux of every pin the scan drives, and `mon_range` added one more load to it. Its OR gate took 1.03 ns, and bit 4 of the read mux had gained two inputs (SCAN_RANGE and MON_ZERO_X2[4]). The read port leaves only 2 ns after the clock tree for the host, so that gate was what tipped the path.

`busy` now comes from a flop of its own, set on the move out of IDLE and cleared on every move into it (finish, abort and the unused state), so it reads exactly as `state != IDLE` did. The flow then gave +0.18 ns of setup slack at ss (worst path inside offset calibration's sweep judge), +0.30 ns of hold at ss, and +1.33 and +0.11 ns at ff.
