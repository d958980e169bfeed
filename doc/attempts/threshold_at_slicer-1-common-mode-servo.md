# threshold_at_slicer, attempt 1: the DACs' common mode servoed to the CTLE's reference

Rows `tap_threshold_at_slicer` and `monitor_threshold_at_slicer` (switching point within 1 ± 3 % of the DAC's v(thp) − v(thn), worst code at 8 mV or more).

The tap and monitor DACs had set their output common mode by poly for 1.2 V, so at ss they sat at 1.019 V against the CTLE's 1.158 V and every threshold reached the slicers at 0.86 to 0.88 of its value. Both DACs now servo their output common mode to the CTLE's `cmref`, within 1.9 to 7.6 mV of the CTLE's output common mode at every corner and code. With the bypass capacitors still on the pins, the `threshold` bench (`signoff sim signoff/lane.toml threshold --corner C`, slicer inputs behind the resized CTLE's 840 Ω loads and 1.2 kΩ shunt) read 7.13 / 5.21 / 4.70 % for the tap and 11.60 / 5.91 / 3.27 % for the monitor at x2 at ss / tt / ff (4.35 / 2.51 / 1.87 % at x1). The common mode was no longer the cause. The input pair was kicked through the CTLE's source impedance while the threshold pair sat on 1.6 pF, so the switching point ran ahead of the DAC's value (doc/failures/threshold-input-impedance.md). The servo stayed, and the rows stayed open.
