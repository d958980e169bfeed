# flow: repair after the clock tree stops with ODB-0445

With the stock clock tree settings (`-sink_clustering_enable -repair_clock_nets`) the tree was built with a non-default rule on its nets, and `repair_timing` after it stopped with `[CRITICAL ODB-0445] No undo_updateField support for type dbTechNonDefaultRule` when it found 17 setup violations. `flow/config.mk` now passes `-apply_ndr none` in `CTS_ARGS`, so the clock nets take the default width and spacing.
