# Receiver lane datasheet

Every figure here is from a schematic simulation in ngspice, with junction areas on every transistor and estimated wire loads. Nothing is drawn or extracted yet. Unless a table says otherwise, the figures at tt (1.8 V, 27 °C), ss (1.71 V, 105 °C, resistors and capacitors high) and ff (1.89 V, −20 °C, low) come from the benches of `make test` (`signoff run signoff/lane.toml`) in a clean clone, where every bench runs at every corner its rows need. Block benches can be run alone with `signoff sim signoff/lane.toml BENCH --corner C`. Figures from the link model say so.

## Lane

| Item | Value | Run |
|---|---|---|
| Data rate | 2 Gb/s NRZ, half-rate clocks at 1 GHz | |
| Output | 8 bits at 250 MHz (`data0` oldest), plus 4 monitor bits | |
| Supply | one 1.8 V supply (1.71 to 1.89 V specified) | |
| Bias | 100 µA into `iref` from the bench | |
| Area | not drawn yet | |

The lane's own figures at every corner (errors, bits compared, energy per bit, sampling margin, the model's agreement, the codes the logic loaded and CPU time) are in the README's table of results. The control logic synthesises in Yosys to 4896 sky130hd cells (923 flip-flops, no latches); it is not placed or routed yet.

## Margin scan through the registers

At ss the scan finds all four edges and reads them back through EDGE_ONE_UPPER to EDGE_ZERO_LOWER with NOT_FOUND clear. Turned into mV at the data slicers' input they are 108.2 and 104.7 mV for the previous-bit-1 class and 105.1 and 101.7 mV for the previous-bit-0 class, so the worse side reads 101.7 mV against the specification's 40 mV (model bench at ss in `make test`, trained codes 29, 2 and 0 for the termination, boost and tap, monitor zero at code 63). The model's estimate at 1e-12 at ss, with 2 mV rms input noise and 10 ps rms random jitter over 254,000 bits, leaves 86.6 mV.

## Termination and calibration

| Item | Value | Bench |
|---|---|---|
| Leg resistance at codes 0, 16, 31 | 65.2, 48.9, 39.6 Ω | rx_term |
| Trim step | 1.60% of the leg conductance per LSB, 31 steps | rx_term |
| Balance code (50 Ω) | 15 | rx_term, term_replica |
| Replica-to-leg ratio error | 0.24% at every code | rx_term |
| Input capacitance added by the legs at codes 0, 15, 31 | 418, 227, 30 fF | rx_term |
| Pad capacitance at 0.9 V | 200 fF | rx_pad |
| RCAL step at balance | 6.5 mV per LSB | term_replica |
| Replica current with `en` low | 5 nA | term_replica |
| Centre tap error, divider current | −0.24 mV, 37 µA | rx_vcm |
| Centre tap settling through 2 × 100 nF, from discharged | 11 ms | rx_vcm |
| Reference error, current on, current off | −0.14 mV, 25 µA, under 1 nA | cal_ref |
| Comparator decision at ±2 mV, both swap states | correct | cal_cmp |

The legs add far more capacitance than the 30 fF budgeted for them in the architecture (Receiver lane architecture, Blocks), because each switched-off branch leaves its switch's drain capacitance behind its resistor. Each leg's switch gates take their code through their own 49.5 kΩ poly resistor, which took 6 to 9% of it away (see `doc/failures/rx_term-off-branch-capacitance.md`).

At the three corners the termination and its calibration parts give:

| Item | tt | ss | ff | Bench |
|---|---|---|---|---|
| Balance code of the legs (50 Ω) | 15 | 27 | 4 | rx_term |
| Balance code of the replica with the corner's pin resistor | 15 | 29 | 4 | term_replica |
| Code the logic loaded on the model | 15 | 29 | 4 | model and lane (training) |
| Leg resistance at the balance code | 49.67 Ω | 49.98 Ω | 50.39 Ω | rx_term |
| Replica-to-leg ratio error, worst code | 0.24% | 0.66% | 0.10% | rx_term |
| Input capacitance added by the legs at balance | 227 fF | 91 fF | 340 fF | rx_term |
| Pad capacitance at 0.9 V | 199.9 fF | 215.2 fF | 184.3 fF | rx_pad |
| Replica current with `en` low | 5.1 nA | 43.4 nA | 3.5 nA | term_replica |
| Centre tap error, settling from discharged board capacitors | −0.24 mV, 11.0 ms | +0.07 mV, 12.8 ms | −0.53 mV, 9.3 ms | rx_vcm |
| Reference error, current on | −0.14 mV, 24.8 µA | +0.21 mV, 20.0 µA | −0.35 mV, 31.0 µA | cal_ref |

After the logic's calibration on the model, with the comparator's offset set to −15, 0 and +15 mV (`termination` bench in `make test`; pads, legs, centre tap and the CTLE input in mission, schematic):

| Item | tt | ss | ff |
|---|---|---|---|
| Code loaded at −15, 0 and +15 mV | 15, 15, 15 | 29, 29, 29 | 4, 4, 4 |
| Trips of the two passes at −15, 0 and +15 mV | 13 and 18, 15 and 15, 18 and 13 | 26 and 32, 29 and 29, 32 and 26 | 3 and 6, 4 and 4, 6 and 3 |
| Differential DC resistance, ±1 mA, at each offset | 99.32 Ω | 97.34 Ω | 100.77 Ω |
| Worst differential return loss, 50 MHz to 1 GHz, at each offset | 19.76 dB | 21.88 dB | 18.66 dB |
| Frequency of the worst return loss | 1 GHz | 1 GHz | 1 GHz |
| Replica supply current after calibration | 5.1 nA | 43.4 nA | 3.5 nA |

At ss with ±15 mV one pass finds no flip and takes 32, and the mean still loads 29 (review finding R1).

The logic's SETTLE register resets to 11 ms. The rx_vcm bench at ss gives 12.8 ms from fully discharged capacitors, so a cold start at ss needs the register written to at least 1560 (12.8 ms in units of 8.192 µs) before START.

## CTLE

Peaking (gain at its peak over DC gain, in dB) at each boost code, differential from the pads, from `signoff sim signoff/lane.toml ctle_ac --corner C` (the ctle_ac bench has no row, so `make test` does not run it):

| Boost code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt | 5.1 | 7.5 | 9.3 | 10.9 | 12.1 | 13.1 | 14.0 | 14.8 |
| ss | 5.4 | 7.4 | 9.0 | 10.2 | 11.2 | 12.1 | 12.8 | 13.4 |
| ff | 3.9 | 6.3 | 8.2 | 9.9 | 11.3 | 12.5 | 13.5 | 14.4 |

The poly shunt across the outputs sets the differential load to about a quarter of one load resistor, so the stage attenuates at DC and gains a little near its peak. At tt the DC gain falls from −4.1 dB at code 0 to −11.4 dB at code 7, the gain at 1 GHz rises from 1.0 to 3.4 dB, and the peak moves from 1.9 to 1.3 GHz (0.8 to 1.2 GHz at ss, 2.0 to 2.8 GHz at ff). This keeps the eye at the slicers at about 90 to 105 mV a side, inside the monitor's reach. The input capacitance per pad in mission is 211 to 231 fF at tt (203 to 209 fF at ss, 203 to 224 fF at ff), and 13 fF with `cal` set.

| Item | tt | ss | ff | Bench |
|---|---|---|---|---|
| Supply current | 2.88 mA | 2.34 mA | 3.58 mA | ctle_op |
| Output common mode | 1.221 V | 1.158 V | 1.284 V | ctle_op |
| Least Vds − Vdsat of the pair and tail devices | 152 mV | 84 mV | 239 mV | ctle_op |
| Settling of the output common mode after `en` | 323 ns | 321 ns | 311 ns | ctle_op |
| Current with `en` low | 1.3 nA | 46 nA | 0.14 nA | ctle_op |
| PRBS left at the output with `cal` set | 0.034 mV | 0.042 mV | 0.024 mV | ctle_cal |
| Boost code the model chose | 2 | 2 | 3 | lane (training) |

## Slicers and thresholds

| Item | tt | ss | ff | Bench |
|---|---|---|---|---|
| Trim range, switching point at codes 0 and 31 | −53.8 to +51.6 mV | −48.5 to +45.3 mV | −52.3 to +49.0 mV | slicer |
| Mean trim step | 3.40 mV | 3.03 mV | 3.27 mV | slicer |
| Offset at code 16 (nominal devices) | −0.95 mV | −0.15 mV | −2.93 mV | slicer |
| Hysteresis | 0.00 mV | 0.07 mV | 0.07 mV | slicer |
| Clock to q at 10 mV and 1 mV | 197, 238 ps | 255, 313 ps | 156, 183 ps | slicer |
| Threshold gain at 1.1, 1.2, 1.35 V common mode | 1.030, 1.002, 1.002 | 1.052, 1.000, 0.995 | 1.008, 0.999, 1.008 | slicer |
| Supply current toggling at 1 GHz | 303 µA | 278 µA | 342 µA | slicer |
| Input capacitance | 11.8 fF | 11.5 fF | 12.0 fF | slicer |
| Untrimmed offset over 20 mismatch samples | −26.0 to +14.0 mV | −24.5 to +14.5 mV | −26.5 to +15.5 mV | slicer_offset |
| Trim codes found | 13 to 22 | 11 to 24 | 10 to 26 | slicer_offset |
| Residual offset after trim, worst of 20 samples | 2.67 mV | 1.30 mV | 2.35 mV | slicer_offset |
| Tap DAC step, code 31 | 4.84 mV, 150.0 mV | 5.61 mV, 174.4 mV | 4.16 mV, 128.6 mV | tap_dac |
| Tap DAC INL, DNL | 0.015, 0.029 LSB | 0.072, 0.119 LSB | 0.055, 0.080 LSB | tap_dac |
| Monitor DAC step, range at tap 0 | 2.52 mV, −161 to +159 mV | 2.94 mV, −188 to +186 mV | 2.16 mV, −138 to +136 mV | mon_dac |
| Monitor h1 copy against the tap DAC at tap 31, + and − | −0.30%, −0.35% | −0.08%, −0.44% | −0.56%, −0.24% | mon_dac |
| Bias outputs into a diode load | 19.75 µA | 19.73 µA | 19.85 µA | bias |

The trim steps are not uniform (from about 1 to 6 mV a code, and not monotonic by about 1 mV near code 16 at ff in some samples), so the logic measures the count at every code rather than assuming one step. The slicer_offset bench holds one sample's devices through its search, changes only the trim sources, and fails the run unless code 16 measured again at the end gives the same switching point within 0.5 mV. It read the same value in all 60 samples.

## DFE loop and half-cycle stages

| Item | tt | ss | ff | Bench |
|---|---|---|---|---|
| Wrong selections, bits 1 and 2 mV past each slicer's switching point | 0 | 0 | 0 | dfe_loop |
| Loop slack at about 1 mV of overdrive | 275 ps | 87.5 ps | 350 ps | dfe_loop |
| Slicer clock to q in place at about 1 mV | 252 ps | 400 ps | 192 ps | dfe_loop |
| Latest slicer output dfe_sel takes after ck0 | 453 ps | 390 ps | 468 ps | dfe_sel |
| ck180 flip-flop into ck0 flip-flop | 218 ps | 283 ps | 167 ps | half_cycle |
| Deserialiser shift to load | 264 ps | 362 ps | 193 ps | half_cycle |
| Falling ck0 through clk_div to the load | 182 ps | 216 ps | 141 ps | half_cycle |
| Falling ck0 to rising clk_word at the deserialisers | 281 ps | 352 ps | 222 ps | half_cycle |

Each half-cycle stage must fit in 400 ps at ss.

## Clocking and deserialiser

| Item | tt | ss | ff | Bench |
|---|---|---|---|---|
| Clock buffer skew | 5.6 ps | 6.4 ps | 5.2 ps | clk_buf |
| Duty of ck0 and ck180 | 50.1%, 50.0% | 50.3%, 50.3% | 49.5%, 49.3% | clk_buf |
| Clock buffer insertion delay, current | 234 ps, 779 µA | 292 ps, 746 µA | 194 ps, 819 µA | clk_buf |
| Deserialiser output setup and hold around the rising clk_word | 1.58, 2.31 ns | 1.46, 2.41 ns | 1.66, 2.25 ns | deser |
