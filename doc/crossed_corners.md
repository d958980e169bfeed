# Crossed corners

The locked corners pair slow devices with the hot end and the low supply, and fast devices with the cold end and the high supply. The specification allows any supply from 1.71 to 1.89 V and any temperature from −20 to 105 °C at each of the kit's process corners, so a block can be at its worst where those pairings cross. We ran every block bench once at four crossings, outside CI, to find such cases before the corners are called closed.

| Corner | Transistors | Resistors and capacitors | Supply | Temperature | `rpin` |
|---|---|---|---|---|---|
| ss_cold | ss | high | 1.71 V | −20 °C | 396 Ω |
| ff_hot | ff | low | 1.71 V | 105 °C | 404 Ω |
| ff_rchigh | ff | high | 1.8 V | 27 °C | 396 Ω |
| ss_rclow | ss | low | 1.8 V | 27 °C | 404 Ω |

The pin resistor follows the resistor corner, as in the locked corners (396 Ω with resistors high, 404 Ω with them low).

## How it was run

The crossings sit in a scratch configuration of kind `models`, kept outside the project. It holds the four corners above, the `[library]` and `[[bench]]` entries of the lane configuration and a copy of the lane's block rows with the same figures and limits, so that `signoff sim` prints each row as met or missed. It includes no limits file. Each bench was run once at each corner, one bench and one corner a run, from the project root:

    signoff sim /tmp/crossed/crossed.toml BENCH --corner CORNER

The tt, ss and ff columns below come from the same benches and rows, run the same way from a second scratch configuration that holds the three locked corners (`signoff sim /tmp/crossed/locked.toml BENCH --corner tt`). They are given for comparison only.

The CTLE benches are left out here. Every figure is from the schematic with estimated wire loads.

## Results

Each cell is the figure as printed by its row, in the row's unit, with its verdict where it missed. The tt, ss and ff columns are for comparison. "Not run" marks runs that did not fit before these results were written down.

| Bench | Row | Limit | ss_cold | ff_hot | ff_rchigh | ss_rclow | tt | ss | ff |
|---|---|---|---|---|---|---|---|---|---|
| rx_pad | pad_capacitance | ≥ 180 and ≤ 220 fF | 210 | 190 | 187 | 211 | 200 | 215 | 184 |
| rx_term | replica_ratio | ≥ -1 and ≤ 1 % | **3.07 missed** | 0.197 | 0.0795 | 0.887 | 0.235 | 0.662 | 0.0959 |
| rx_term | term_added_capacitance | ≤ 30 fF | **144 missed** | **328 missed** | **132 missed** | **388 missed** | **241 missed** | **94.8 missed** | **371 missed** |
| term_replica | replica_off_current | ≤ 1000 nA | 0.0611 | **1070 missed** | 48.6 | 0.695 | 5.13 | 43.4 | 3.45 |
| rx_vcm | vcm_error | ≥ -10 and ≤ 10 mV | -0.629 | 0.19 | -0.29 | -0.26 | -0.243 | 0.0682 | -0.531 |
| cal_ref | reference_current | ≤ 50 uA | 21.3 | 26.3 | 21.7 | 29.3 | 24.8 | 20 | 31 |
| tap_dac | tap_step | ≥ 3.87 and ≤ 5.81 mV | 5.27 | 4.34 | 5.56 | 4.09 | 4.84 | 5.61 | 4.16 |
| mon_dac | monitor_h1_minus | ≥ -3 and ≤ 3 % | -0.554 | -0.197 | -0.115 | -0.543 | -0.352 | -0.435 | -0.238 |
| mon_dac | monitor_h1_plus | ≥ -3 and ≤ 3 % | -0.1 | -0.458 | -0.426 | -0.132 | -0.296 | -0.0768 | -0.557 |
| mon_dac | monitor_step | ≥ 2.02 and ≤ 3.02 mV | 2.76 | 2.26 | 2.89 | 2.14 | 2.52 | 2.94 | 2.16 |
| bias | bias_output | ≥ 18 and ≤ 22 uA | 19.3 | 19.9 | 19.8 | 19.7 | 19.7 | 19.7 | 19.9 |
| clk_buf | clock_duty_ck0 | ≥ 48 and ≤ 52 % | 49.5 | 50.3 | 49.8 | 49.9 | 50 | 50.3 | 49.4 |
| clk_buf | clock_duty_ck180 | ≥ 48 and ≤ 52 % | 49.1 | 50.5 | 49.3 | 49.7 | 49.8 | 50.2 | 49.1 |
| clk_buf | clock_skew | ≤ 10 ps | 5.19 | 1.75 | 5.88 | 4.04 | 3.87 | 3.42 | 3.92 |
| slicer | slicer_searches | ≤ 0 searches | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| slicer | slicer_threshold_gain | ≥ 0.9 and ≤ 1.1 V/V | 0.999 | 1 | 1 | 1 | 1 | 1 | 0.999 |
| slicer | slicer_trim_high | ≥ 40 mV | **16 missed** | 72.5 | 59.2 | **36.9 missed** | 51.6 | 45.3 | 49 |
| slicer | slicer_trim_low | ≤ -40 mV | **-18 missed** | -75.9 | -62 | **-39.1 missed** | -53.8 | -48.5 | -52.3 |
| dfe_sel | dfe_selection | ≤ 0 bits | 0 | 0 | not run | not run | not run | not run | not run |
| deser | deser_hold | ≥ 1000 ps | 2375 | 2305 | 2270 | 2360 | not run | not run | not run |
| deser | deser_setup | ≥ 1000 ps | 1455 | 1595 | 1630 | 1505 | not run | not run | not run |
| deser | deser_words | ≤ 0 bits | 0 | 0 | 0 | 0 | not run | not run | not run |

The slicer figures are from the present cell, run again at all seven corners after the attempts in the failure note on the trim range at slow and cold (ff_rchigh and ss_rclow gave the same figures as before). The dfe_sel and deser runs are of those cells as they stood at 04:45 UTC, while they were still being changed. The clk_buf runs were made earlier, with the dfe_sel, deser and clk_div cells of that time as its loads. The dfe_loop bench has no row. Its run at ss_cold was stopped unfinished when these results were written down, and it was not run at the other crossings.

## Misses

| Bench | Row | Crossing | Figure | Cause | State |
|---|---|---|---|---|---|
| rx_term | replica_ratio | ss_cold | 3.07 % against 1 % | The replica's lvt switches carried DC and had about 70 mV of overdrive at −20 °C and 1.71 V, so their resistance ran 48 % above the legs' (see the failure note on the replica ratio at slow and cold). | fixed: switches in a deep n-well with the body at the source, the replica's 12 % wider than an eighth; 0.41 % in CI |
| term_replica | replica_off_current | ff_hot | 1070 nA against 1000 nA | Leakage at 105 °C with fast devices, 689 nA in the output pfets of the six enable AND gates and 380 nA in the off lvt switches (see the failure note on off current when fast and hot). | fixed: high-Vt, long output pull-ups in the enable gates; 568 nA in CI |
| slicer | slicer_trim_low, slicer_trim_high | ss_cold, ss_rclow | −18.0 and +16.0 mV at ss_cold, −39.1 and +36.9 mV at ss_rclow, against ±40 mV | The trim LSB falls to 1.10 mV at ss_cold and 2.45 mV at ss_rclow. The trim cascodes take their gate from a pfet diode hung from `vdd`, which sits at 0.96 V at ss_cold, so the trim sinks fall into triode. An nfet-referenced bias reached −52.8 and +50.6 mV there, but broke the residual-offset search at ss (see the failure note on the trim range at slow and cold). | fixed by a fourth attempt (nfet-referenced cascode bias on a triode foot, short trim sinks): −49.3 and +46.7 mV at ss_cold |
| rx_term | term_added_capacitance | every corner | 132 to 388 fF against 30 fF (the bulk-switch legs) | Already pending at every locked corner (switched-off branches leave their switch drains behind the branch resistor). The crossings add nothing new. | stands, out of reach after three attempts |

The crossings above were run on the cells as they were before the termination's switches moved into a deep n-well. Since that change only the four rows of `signoff/crossed.toml` have been run at the crossings (the replica ratio at ss_cold, the replica's off current at ff_hot and the two ends of the slicer's trim range at ss_cold, in CI).

At the time of the first runs no cell was changed, because none of the blocks that could be mended here (rx_pad, rx_vcm, cal_ref, cal_cmp, tap_dac, mon_dac and clk_buf) missed a row.

The replica ratio miss also reached the DC termination before its fix. At ss_cold the replica balanced the 396 Ω pin near code 27, where each leg measured 47.8 Ω, so Rdiff would have been 95.5 Ω before the LSB, reference and comparator terms are added (the specification's floor is 95 Ω).

## Blocks without a row

The cal_cmp bench decided correctly at ±2 mV in both swap states at every crossing. Its clock-to-q at 2 mV grows to 1.49 ns (falling) and 2.63 ns (rising) at ss_cold, against 0.75 and 0.93 ns at ss, which is still well inside the 8 ns period of the logic's core clock. The clk_div bench divided correctly at ss_cold and ff_hot (250 MHz clk_word, 856 and 746 ps after the rising ck0). The half_cycle bench at ss_cold found its search bracketed and a worst half-cycle stage of 371 ps (the deserialiser's load), inside the 400 ps that the interfaces allow at ss.

## Closest approaches

Apart from the misses, the crossings move a few rows past the locked corners while staying inside their limits:

| Row | Worst locked corner | Worst crossing | Limit |
|---|---|---|---|
| tap_step (low side) | 4.16 mV at ff | 4.09 mV at ss_rclow | 3.87 mV |
| monitor_step (low side) | 2.16 mV at ff | 2.14 mV at ss_rclow | 2.02 mV |
| clock_skew | 3.92 ps at ff | 5.88 ps at ff_rchigh | 10 ps |
| replica_ratio | 0.66 % at ss | 0.89 % at ss_rclow | 1 % |

The replica ratio at ss_rclow (0.89 %) has the same cause as the ss_cold miss, with a smaller share of switch resistance.

## CTLE

The CTLE's benches were run at the same crossings from their own scratch configuration (`ctle_op`, `ctle_ac`, `ctle_cal` and `bias`), after its tail was put on a replica loop and before the poly shunt went across its outputs. Every row holds there. The shunt carries no common-mode current, so the headroom, output common mode and supply stand, while the residual with `cal` set is now smaller by the lower gain. The crossings were not run again with the shunt. The thinnest case is the headroom at ss with low resistors (58 mV against 50 mV).

| Corner | Headroom (mV) | Output CM (V) | Supply (mA) | Cal residual (mV) | ib_ctle (µA) |
|---|---|---|---|---|---|
| ss, 1.71 V, −20 °C, R and C high | 63.1 | 1.158 | 2.474 | 0.098 | 19.33 |
| ff, 1.71 V, 105 °C, R and C low | 171.7 | 1.161 | 3.066 | 0.040 | 19.88 |
| tt, R and C high | 161.2 | 1.221 | 2.545 | 0.061 | 19.75 |
| tt, R and C low | 140.0 | 1.222 | 3.362 | 0.062 | 19.75 |
| ss, R and C low | 58.0 | 1.159 | 3.088 | 0.080 | 19.73 |
| ff, R and C high | 257.5 | 1.284 | 2.706 | 0.039 | 19.85 |

Before the replica loop the headroom was 30.1 mV at ss and −20 °C and 31.8 mV at ss with low resistors, so the crossings would have failed the old cell.

## Rows worth holding

Three cases need a crossed corner in CI: the replica ratio and the slicer's trim range at ss_cold, and the replica off current at ff_hot. The replica benches take about 5 CPU seconds a corner and the slicer bench about 80, so they can be held in a configuration of their own beside the lane's at little cost to CI. The other crossings stay inside limits that the locked corners already hold closely, so we do not propose to run them on every landing.

These three cases are kept as rows of `signoff/crossed.toml`, which CI runs beside the lane's configuration at the two crossings ss_cold and ff_hot, and each stands on `signoff/pending` with its figure until the cells are mended.

Not run, for lack of time: dfe_sel and clk_div at ff_rchigh and ss_rclow, half_cycle at every crossing but ss_cold, dfe_loop at every crossing, and clk_buf with the loads of the final cells.
