# ctle_cal residual read as not measured at ff

After the differential shunt went in across the CTLE outputs, `signoff sim signoff/lane.toml ctle_cal --corner ff` printed `cal_residual_mv = 0.02408` and signoff did not take it, saying the figure seems not to be printed in mV. The residual is real and in mV. It shrank with the gain, from 0.0405 mV before the shunt to 0.0241 mV at ff (0.0614 to 0.0335 mV at tt, 0.042 mV at ss now), which put it under what signoff expects of a figure against a 1 mV limit. tt and ss are still read as met.

The fix is `as_printed = ["cal_residual_mv"]` on the `ctle_cal` bench in `signoff/lane.toml`, as the `slicer_offset` bench has. That file belongs to the configuration's owner, so it is not changed here, and until then the row counts as failing at ff.
