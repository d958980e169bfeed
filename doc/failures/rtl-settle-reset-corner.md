# rtl: SETTLE's reset value was the typical corner's settling

SETTLE reset to 1343 units (11.0 ms), which is the rx_vcm bench's settling at tt (10.95 ms), but `rx_vcm` at ss takes longer to bring the centre tap from discharged board capacitors to within 10 mV of its target. A cold start at ss with reset values began offset calibration 11.08 ms after `en` with the centre tap 18.2 mV low, so the slicers saw a CTLE that had not settled. The trims came out 11, 18, 5 and 11 and MON_ZERO 14, with every fail flag set.

`signoff sim signoff/lane.toml rx_vcm --corner ss` gives `vcm_settle_discharged_ms = 12.753`. The model's figures at ss (tau 2.877 ms to a 0.855 V target) give 12.80 ms for the same 10 mV, which agrees within 0.4 %. SETTLE now resets to 1900 units (15.56 ms), 22 % over the bench. The logic bench's `cold_start_ss` case starts at ss from reset values with the model's own time constant and the host writing START only. Offset calibration then begins with the centre tap 3.7 mV from its target, the trims match a settled start and no flag is set. With 1343 the same case fails on all of these.
