# Receiver lane datasheet

Every figure here is from a schematic simulation in ngspice at the typical corner (tt, 1.8 V, 27 °C), with junction areas on every transistor and estimated wire loads. Nothing is drawn or extracted yet, and no other corner or mismatch run has been made, so these are first-cut figures. Each block figure comes from `signoff sim signoff/lane.toml BENCH --corner tt`, with the bench named in the table.

## Lane

| Item | Value | Run |
|---|---|---|
| Data rate | 2 Gb/s NRZ, half-rate clocks at 1 GHz | |
| Output | 8 bits at 250 MHz (`data0` oldest), plus 4 monitor bits | |
| Supply | one 1.8 V supply (1.71 to 1.89 V specified) | |
| Bias | 100 µA into `iref` from the bench | |
| Area | not drawn yet | |

The lane's own figures at tt (errors, bits compared, energy per bit, sampling margin and CPU time) are in the README's table of results.

## Termination and calibration

| Item | Value | Bench |
|---|---|---|
| Leg resistance at codes 0, 16, 31 | 65.2, 48.9, 39.6 Ω | rx_term |
| Trim step | 1.60% of the leg conductance per LSB, 31 steps | rx_term |
| Balance code (50 Ω) | 15 | rx_term, term_replica |
| Replica-to-leg ratio error | 0.24% at every code | rx_term |
| Input capacitance added by the legs at codes 0, 15, 31 | 448, 241, 30 fF | rx_term |
| Pad capacitance at 0.9 V | 200 fF | rx_pad |
| RCAL step at balance | 6.5 mV per LSB | term_replica |
| Replica current with `en` low | 5 nA | term_replica |
| Centre tap error, divider current | −0.24 mV, 37 µA | rx_vcm |
| Centre tap settling through 2 × 100 nF, from discharged | 11 ms | rx_vcm |
| Reference error, current on, current off | −0.14 mV, 25 µA, under 1 nA | cal_ref |
| Comparator decision at ±2 mV, both swap states | correct | cal_cmp |

The legs add far more capacitance than the 30 fF budgeted for them in the architecture (Receiver lane architecture, Blocks), because each switched-off branch leaves its switch's drain capacitance behind its resistor (see `doc/failures/rx_term-off-branch-capacitance.md`).

## CTLE

| Boost code | DC gain (dB) | Gain at 1 GHz (dB) | Peaking (dB) | Peak (GHz) |
|---|---|---|---|---|
| 0 | 7.4 | 10.8 | 3.3 | 1.20 |
| 1 | 5.8 | 11.3 | 5.5 | 1.15 |
| 2 | 4.4 | 11.7 | 7.3 | 1.10 |
| 3 | 3.3 | 12.1 | 8.7 | 1.03 |
| 4 | 2.4 | 12.3 | 9.9 | 0.98 |
| 5 | 1.6 | 12.5 | 10.9 | 0.94 |
| 6 | 0.9 | 12.7 | 11.7 | 0.89 |
| 7 | 0.3 | 12.8 | 12.5 | 0.87 |

Gain is from the pads, differential, from `ctle_ac`. The CTLE draws 2.82 mA at every code with its output common mode at 1.21 V. The least Vds − Vdsat of its pair and tail devices is 118 mV (`ctle_op`), and with `cal` set the PRBS at the pads leaves 0.06 mV at its output (`ctle_cal`).

## Slicers and thresholds

| Item | Value | Bench |
|---|---|---|
| Clock to q at 10 mV and 1 mV | 223, 265 ps | slicer |
| Threshold gain at 1.1, 1.2, 1.35 V common mode | 1.03, 1.00, 1.01 | slicer |
| Trim range (codes 0 and 31), LSB | −44.1 to +41.3 mV, 2.75 mV | slicer |
| Supply current toggling at 1 GHz | 268 µA | slicer |
| Input capacitance | 11.8 fF | slicer |
| Tap DAC step, range | 4.84 mV, 0 to 150 mV | tap_dac |
| Tap DAC INL, DNL | 0.015, 0.029 LSB | tap_dac |
| Monitor DAC step, range at tap 0 | 2.52 mV, −161 to +159 mV | mon_dac |
| Monitor h1 copy against the tap DAC at tap 31 | −0.30% and −0.35% | mon_dac |
| Bias outputs into a diode load | 19.75 µA each | bias |

## Clocking and deserialiser

| Item | Value | Bench |
|---|---|---|
| Clock buffer skew, duty of ck0 and ck180 | 3.9 ps, 50.0% and 49.8% | clk_buf |
| Clock buffer insertion delay, current | 238 ps, 826 µA | clk_buf |
| DFE selection, latest slicer output arrival after ck0 | 328 ps | dfe_sel |
| Word clock, rising edge after the rising ck0 | 250 MHz, 765 ps | clk_div |
| Deserialiser output setup and hold around the rising clk_word | 1.58, 2.31 ns | deser |
