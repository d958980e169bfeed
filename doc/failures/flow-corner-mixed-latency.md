# flow: clk_core's latency mixes the corners in the flow's own session

The stock flow times the slow and fast Liberty in one OpenROAD session. There the path of clk_core up to its divider flop takes one corner's delays on one side of a check and the other corner's on the other side. In the routed design of the third run the register read path from `reg_addr[2]` to `reg_rdata[6]` launched with 2.23 ns of clk_core latency (slow) and was captured with 0.82 ns (the divider's clock to Q read 0.60 ns instead of 1.65 ns), so the slow corner showed −0.85 ns of setup slack. The same path showed −0.88 ns of hold slack at the fast corner for the opposite reason. The flow's own final metrics read −0.74 ns setup and −0.70 ns hold, and its repair spent buffers on both. With one corner loaded the same routed design meets both checks. `flow/final_slack.tcl` therefore times each corner in its own openroad session (`flow/corner_slack.tcl`, on the final database, the flow's SDC and its extracted SPEF), and `flow/run.py` reads the slack figures from that report. The repair inside the flow still sees the mixed latency.
