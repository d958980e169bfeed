# SKY130 2 Gb/s NRZ receiver lane

This is a receiver lane for the host-side electrical interface of an optical module, built in SKY130 for one 1.8 V supply. It takes a 2 Gb/s NRZ stream from two pads through a calibrated 100 Ω termination, a CTLE and a half-rate, loop-unrolled one-tap DFE on four StrongARM slicers, and deserialises it to 8 bits at 250 MHz. A fifth slicer with its own threshold DAC scans the eye. Its termination is trimmed against a 400 Ω pin resistor through a scaled replica leg, in the manner of LVDS receivers, with the comparator's offset cancelled by a second pass with swapped inputs. Every analog block is hand-written SPICE on the kit's devices. The control logic (`rtl/`, SystemVerilog) calibrates the termination and the slicer offsets, checks PRBS7 on a 16-bit word at 125 MHz and scans the eye, and a bit-by-bit link model in Python (`model/`) stands in for the analog side while the logic trains. The logic also chooses the CTLE's boost and the DFE tap itself from scans of the eye, with the model's own choice kept as the reference. A long-reach mode runs the same stripline at 2.0 m (28 dB at 1 GHz), where the tap carries more than half of the margin.

```
 RXP ─pad─┬─ leg (50 Ω, 5b trim) ─┐                 ┌ slicer E+ ┐ (ck0)      ┌ deser 1:4 ┐
          │                     VCM 0.9 V            ├ slicer E- ┤   dfe_sel  ├ deser 1:4 ├─ data[7:0], clk_word 250 MHz
 RXN ─pad─┴─ leg (50 Ω, 5b trim) ─┘   CTLE (3b boost)├ slicer O+ ┤ (ck180)    └ deser 1:4 ┘─ mon[3:0]
                                                     ├ slicer O- ┤  ± h1 from tap DAC (5b, 0..150 mV)
 RCAL ─pad─ replica (400 Ω) ── StrongARM ◄── VDD/2   └ monitor   ┘  threshold from monitor DAC (7b, ±160 mV, plus ±h1)
```

## Results

The lane's figures below are from `make test` on a clean clone of commit 387909a (`.ci/run` on 8 cores, the three configurations side by side). The latest clean-clone CI, of commit f44a94c with the cost of verification cut down bench by bench, ran 90.1 minutes and failed on one row: the lane's own clock skew at ss read 10.82 ps against 10 ps, because a 1 ps `minbreak` in the lane decks moved the skew reading by 2 to 3 ps at every corner. That setting is out again, and the lane bench at ss on the final deck reads 8.21 ps, as before (`signoff sim signoff/lane.toml lane --corner ss`, `doc/failures/lane-klu-forced-step.md`). In that CI every other row was met but the two out-of-reach items on `signoff/pending`, `term_added_capacitance` and `ctle_peak`, each with its best figure and three recorded attempts; the four planted faults of the lane were caught (1353 s), the termination's layout fault too, `signoff/rx_term.toml` and `signoff/crossed.toml` signed off, and the unit tests passed (635). The commits after it take `minbreak` out, add the `dfe_front` bench on which the swapped-threshold fault is now caught, list the longest benches' rows first, and give the longer benches time-outs with room; no clean-clone CI of the final commit was run in this round. The lane bench first makes its block runs at the corner, trains the real logic on the link model (termination and offset calibration, the logic's own choice of CTLE boost and DFE tap, PRBS7 lock and the margin scan), and then runs the whole lane on transistors with every code the logic loaded. The termination legs are drawn and simulated from their extracted netlist in every bench; every other block is a transistor schematic with junction areas and estimated wire loads.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| PRBS7 errors through pads and channel, every data-path block as transistors | 0 | 0 | 0 | 0 | schematic, extracted termination |
| Bits compared after settling | ≥ 127 | 152 | 152 | 152 | schematic, extracted termination |
| Energy per bit in mission mode | ≤ 20 pJ (tt) | 4.62 pJ | 4.05 pJ | 5.33 pJ | schematic, extracted termination |
| The same against the resized CTLE's budget (`energy_resized`) | ≤ 4.7 pJ (tt) | 4.62 pJ | | | schematic, extracted termination |
| Differential return loss, 50 MHz to 1 GHz, after calibration, at comparator offsets of −15, 0 and +15 mV, worst over the eight boost codes | ≥ 18 dB | 20.60 dB | 22.48 dB | 19.74 dB | extracted termination, schematic pads and CTLE, termination bench of f44a94c (worst at 1 GHz, boost 7) |
| Differential DC termination after calibration, same three offsets | 95 to 105 Ω | 99.35 Ω | 97.81 to 99.08 Ω | 100.33 Ω | extracted termination, termination bench |
| Drawn legs: Rdiff at the code nearest 100 Ω (`leg_balance`) | 98 to 102 Ω | 99.36 Ω | 100.64 Ω | 100.27 Ω | extracted, `signoff/rx_term.toml` |
| Residual slicer offset after trim, worst of 20 mismatch samples | ≤ 12 mV | 3.5 mV | 4.5 mV | 2.5 mV | schematic, kit mismatch, slicer_offset bench of f44a94c |
| Scanned vertical margin through the registers, worse side, after offset trim | ≥ 40 mV (ss) | | 171.5 mV | | model, slicer offsets drawn from the 200-sample spread, all four edges found |
| Sampling margin at the slicer input, DFE-conditioned, noise-free (`sampling_margin_slow` at ss) | ≥ 150 mV (ss) | 164.9 mV | 166.7 mV | 138.6 mV | schematic, extracted termination |
| The same samples against zero thresholds | | 165.0 mV | 166.3 mV | 138.4 mV | schematic, extracted termination |
| The model's margin on the same codes, bits and phase | | 171.6 mV | 173.5 mV | 150.4 mV | model |
| Model against transistors on the sampling margin | ≤ 20% | 4.0% | 4.1% | 8.5% | model and transistors |
| Edges of the logic's scan that ran off the monitor's range (`scan_edges_found`) | 0 | 0 | 0 | 0 | logic on the model, lane bench |
| CTLE peak at the boost code the model chose, outputs loaded by the five slicers (`ctle_peak`) | 0.8 to 1.3 GHz | 1.70 GHz | 1.12 GHz | 2.40 GHz | schematic, ctle_ac bench; out of reach after three attempts |
| Switching point at the slicer against the tap DAC's value, worst code | 1 ± 3 % | −0.68 % | −2.49 % | −1.24 % | schematic, threshold bench |
| The same for the monitor DAC, worse of x1 and x2 | 1 ± 3 % | −1.23 % | +2.74 % | −0.74 % | schematic, threshold bench |
| Tap and monitor DAC output common mode against the CTLE's, over the codes | ±20 mV | 4.0, 4.5 to 4.8 mV | 6.8, 7.5 to 7.6 mV | 1.9, 2.3 to 2.4 mV | schematic, tap_dac and mon_dac benches |
| Channel h1 at the slicer input, from the lane's waveform | | −5.94 mV | +3.34 mV | −13.26 mV | schematic, extracted termination |
| The model's pulse h1 at the same boost and phase | | −0.53 mV | +4.23 mV | −4.83 mV | model |
| The tap DAC's own output at the loaded code (not the channel's h1) | | 0.07 mV | 0.41 mV | −0.24 mV | schematic |
| Clock skew, ck0 against ck180, on the lane's own tree | ≤ 10 ps | 6.87 ps | 8.21 ps | 6.05 ps | schematic, extracted termination |
| Duty of ck0 and ck180 on the lane's own tree | 48 to 52 % | 49.74, 49.70 % | 50.27, 50.25 % | 49.17, 49.05 % | schematic, extracted termination |
| Margin left at 1e-12 (stretch), 2 mV rms input noise, 10 ps rms jitter | ≥ 0 (ss) | | 146.8 mV | | model estimate, 254,000 bits |
| Monitor bits against their data bits (previous bit 1) | 0 | 0 of 38 | 0 of 38 | 0 of 38 | schematic, extracted termination |
| Codes the logic loaded: termination, and the boost and tap its adaptation chose from a start at BOOST 4 | | 16, 2, 0 | 30, 2, 0 | 5, 3, 0 | logic on the model |
| Slicer trims the logic loaded in the lane bench (nominal slicers): E+, E−, O+, O−, monitor | | 16 each | 16 each | 16 each | logic on the model |
| Slicer trims the logic loaded in the model bench (offsets +4.6, −7.0, +7.8, −8.9, +7.3 mV drawn): E+, E−, O+, O−, monitor zero | | | 15, 17, 14, 17, 62 | | logic on the model |
| CPU time of the whole-lane transient, all on KLU | aim 360 s | 184 s | 154 s | 279 s | the benches side by side on 8 cores (514, 433 and 580 s in the more heavily loaded CI of f44a94c) |

| Row | Limit | Result | Source |
|---|---|---|---|
| Logic bench on the model: failed cases, cases run | 0 failed, ≥ 5 cases | 0 of 51 failed; 4 listed misses (`distinct_offsets_ss`, a tie between two trim codes that no count can break; `scan_invalid_cleared`, `scan_normal_eye_x1` and `scan_normal_eye_x1_ss`, whose premise no longer holds on the larger eye) | RTL in Verilator, cocotb, model |
| The logic's adaptation from a start at BOOST 4 against the model's codes, worst shortfall over both channels at tt, ss and ff (`adapt_margin`) | ≤ 0 mV | −4.15 mV | RTL in Verilator, cocotb, model |
| Outputs unknown after reset | 0 | 0 | RTL in Icarus |
| Flow: routing and DRC violations; setup and hold slack slow; setup and hold slack fast; derate | 0; ≥ 0 ns; ≥ 0 ns; ≥ 5 % | 0; +0.07 and +0.34 ns; +1.35 and +0.11 ns; 5 % (11104 cells) | routed logic, stock OpenROAD flow, `flow` bench of f44a94c |
| Block rows of the project at tt, ss and ff | | every one met but the four open items above | schematic, extracted termination |
| Drawn termination: DRC (KLayout and Magic), LVS, layout fault | 0, match, caught | 0 and 0, match, caught | `signoff/rx_term.toml` |
| Crossed corners (ss cold, ff hot), `signoff/crossed.toml` | | 4 of 4 rows met | schematic, extracted termination |
| Channel loss at 1 GHz | 14 dB | 14.0 dB | model and its ngspice ladder, `tests/test_channel.py` |

The CTLE runs at about half its earlier current, with 840 Ω loads and a 1.2 kΩ shunt, so the eye at the slicers is 165 to 167 mV a side at tt and ss, and the lane's energy is 4.62 pJ/bit at tt. The tap and monitor DACs servo their output common mode to the CTLE's 0.68·VDD reference and reach their pins through a copy of the CTLE's output network, and the monitor has a ×2 range under MON_RANGE, which the scan uses at every corner on this eye. The thresholds reach the slicers within 3 % of the DACs' values at every corner once the switching-point searches start with the slicers already clocking, as they always are in the lane (`doc/attempts/threshold_at_slicer-3-clocked-start.md`). The CTLE's peak moves 2.1 times from ss to ff at a fixed code, so `ctle_peak` is met only at ss and is out of reach after three recorded attempts. The third, a constant-gm pair bias on the load poly, held its design review in mission and kept the lane's energy, but on the lane's own slicer load it peaks at 1.03, 1.32 and 1.59 GHz, so it is not in the lane (`doc/attempts/ctle_peak-3-lean-gm-loop.md`).

The legs add 208, 95 and 292 fF to each input at tt, ss and ff against the plan's 30 fF (`term_added_capacitance`), because every switched-off branch leaves its switch's drain behind its resistor. After three recorded attempts the row stays open as out of reach, and the return loss it protects keeps 1.8 dB of room at ff (`doc/failures/rx_term-off-branch-capacitance.md`). The model bench runs at ss only, where the margin row lies, with each slicer's offset drawn from the slicer_offset bench's 200-sample spread. In mission the monitor sits where the logic leaves it after the scan, on MON_CODE and MON_RANGE (its x1 zero), where the lane bench had first held it in the range the scan ended in, at 0.22 pJ/bit more (`doc/failures/lane-monitor-range-energy.md`).

CI is over its budget of 30 minutes of wall time and 180 CPU minutes: the clean-clone CI of f44a94c ran 90.1 minutes and, as sampled beside it, about 470 CPU minutes on a machine whose CPU time grows with its load (the cost table below). The cost of every bench was cut this round, and the cost table and what each change saved are in `doc/failures/ci-wall-time.md`, with what did not work: the threshold searches by ramp, and the lane transients within 300 and 420 CPU s.

## Long-reach mode

The long-reach channel is the same stripline, connectors and pads at 2.0 m, 28.0 dB at 1 GHz against the specification's 14.0 dB at 1 m, written by the same code with its length as the parameter (`model/channel.py`). Its length is the longest on a 0.1 m grid that leaves at least 15 mV at an estimated 1e-12 (2 mV rms input noise, 10 ps rms jitter) at the worst corner, which is ff at every length tried (`make reach`, table in `doc/sweeps.md`). There the CTLE alone no longer opens the eye far, and the DFE tap carries more than half of the margin. The logic trains itself on it as on the 1 m channel, boost and tap included, and the whole lane then runs on transistors through the long channel on the codes it chose (`lane_long` bench). CI runs that bench at ss, where the split decisions are counted, and at ff, the worst corner, and `make lane-long` runs all three. The tt column of the lane's rows is from that target's bench on a clean clone of commit 772c6c0 (`doc/sweeps.md`); the model bench runs at ss and ff only, so its rows have no tt figure.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| PRBS7 errors through pads and the 2.0 m channel, bits compared | 0, ≥ 127 | 0 of 152 | 0 of 152 | 0 of 152 | schematic, extracted termination, `lane_long` |
| DFE-conditioned sampling margin at the slicer input | | 57.0 mV | 58.5 mV | 49.9 mV | schematic, extracted termination |
| The same samples against zero thresholds | | 28.5 mV | 19.7 mV | 25.8 mV | schematic, extracted termination |
| The model's margin on the same codes, bits and phase, and the agreement | ≤ 20 % (ff) | 61.3 mV, 7.7 % | 59.1 mV, 1.0 % | 53.5 mV, 7.2 % | model and transistors |
| Split decisions: the right way, the other way, samples between the thresholds | ≥ 10 and 0 (ss) | 0, 0, 1 | 22, 0, 28 | 0, 0, 0 | schematic, extracted termination |
| Channel h1 at the slicer input from the waveform, and the tap DAC's h1 | | 32.2 mV, 28.5 mV | 37.8 mV, 38.8 mV | 24.8 mV, 24.2 mV | schematic |
| Codes the logic chose from a start at BOOST 4: termination, boost, tap | | 16, 7, 6 | 30, 6, 7 | 5, 7, 6 | logic on the model |
| Margin left at an estimated 1e-12, 2 mV rms, 10 ps rms (`long_reach_ber_margin`) | ≥ 15 mV (ff) | | 27.1 mV | 22.6 mV | model estimate |
| Scanned margin through the registers | | | 51.9 mV | 44.5 mV | model |
| The DFE's worth: noise-free margin with the tap over the same with tap 0 (`dfe_worth`) | ≥ 1.5 (ss) | | 2.25 (58.9 against 26.2 mV) | 1.78 (53.7 against 30.2 mV) | model |

The logic's adaptation against the model's choice, in the logic bench's cases on the block figures of each corner through both channels (scanned margins through the registers, the model's codes loaded by the host's override in the same run). Each case starts from BOOST 4, which the host writes before START. From BOOST's reset value 0 the adaptation's single pass ends on a lower boost with a larger tap and a narrower eye, as the register map's section on the adaptation describes. The row `adapt_margin` holds the worst shortfall against one monitor step plus one tap LSB, −4.15 mV (met).

| Case | Logic's boost, tap | Model's boost, tap | Scanned margin, logic's codes | Model's codes | Refinement steps |
|---|---|---|---|---|---|
| 1 m, tt | 2, 0 | 2, 0 | 171.3 mV | 166.4 mV | 0 |
| 1 m, ss | 2, 0 | 2, 1 | 174.9 mV | 173.0 mV | 0 |
| 1 m, ff | 3, 0 | 3, 0 | 146.1 mV | 150.2 mV | 0 |
| 2.0 m, tt | 7, 6 | 6, 6 | 51.9 mV | 52.1 mV | 1 |
| 2.0 m, ss | 7, 7 | 5, 6 | 52.6 mV | 52.7 mV | 1 |
| 2.0 m, ff | 7, 6 | 7, 6 | 49.1 mV | 49.1 mV | 1 |

Block figures at every corner are in [the datasheet](doc/datasheet.md), the logic's registers in [registers.md](doc/registers.md), and the design in [design.md](doc/design.md).

![rx_term layout](doc/figures/layout_rx_term.png)

The drawn termination legs (158.8 × 39.2 µm), from the GDS of `make layout` in the same run, drawn by `doc/plot_layout.py`.

![Channel loss](doc/figures/channel_loss.png)

Channel insertion loss, ladder against the continuous line, drawn by `doc/plot_channel.py` from `model/channel.py`.

![Eye at the slicer input](doc/figures/eye_tt.png)

Eye at the slicer input at tt, from the lane bench's tt run in the `make test` above, drawn by `doc/plot_eye.py` from that run's folder (`build/signoff/lane/spec/lane/tt`).

![Training trace](doc/figures/training_ss.png)

Training at ss in the model bench of the same run, with the slicers' offsets drawn from their mismatch spread: the termination calibration's two passes, the offset calibration of E+ with O+ and of E− with O− (trims 15, 17, 14 and 17), then the monitor's zero search in both ranges, the adaptation's scans (coarse tap sweep, boost sweep and the tap's refinement) and the margin scan, with the stretches in the x2 range shaded, drawn by `doc/plot_training.py` from `build/signoff/lane/spec/model/ss`. The 12.9 ms of centre-tap settling between the first two are cut out.

![Margin scan at ss](doc/figures/scan_ss.png)

The margin scan at ss on the trained codes, in the x2 range where it ended: monitor disagreements with the data against the monitor code for both previous-bit classes, counted on the model's analog side as the logic counts them, with the edges the logic read back, drawn by `doc/plot_scan.py` from the same folder.

## Running it

Two commands, from a clone:

```
make setup lane     # makes the Python environment in build/venv, then trains the logic on the model and runs the whole lane at tt
make test           # the unit tests beside signoff run on every configuration in signoff/
```

`.ci/run` runs `make setup` and `make test` in a clean tree. `make layout` draws the termination (`layout/rx_term.py`), extracts it and merges its switch fingers; `make test` calls it first. `make flow` takes the control logic through the kit's stock OpenROAD flow alone (`flow/run.py`, on four threads, about 17 to 19 minutes beside other work). The longer sweeps are make targets outside CI, with their results in [sweeps.md](doc/sweeps.md): `make drift` (the drawn legs balanced at −20 °C and read at 105 °C), `make crossed-lane` (the whole lane at the crossed corners), `make slicer-mismatch` (200 mismatch samples a corner), `make bathtub` (the model's bathtub at ss), `make lane-long` (the whole lane through the long-reach channel at tt, ss and ff) and `make reach` (the long-reach length search on the model). `make channels` writes both channels' ladders and 4-port Touchstone files (`build/channels/spec.s4p` and `long.s4p`, ports 1 and 2 the near end's p and n legs, 3 and 4 the far end's) for other link tools. Block benches run one at a time with `signoff sim signoff/lane.toml BENCH --corner tt`, where BENCH is a `[[bench]]` name in `signoff/lane.toml`. `make cases` regenerates the logic bench's block figures (`tests/cases/blocks_*.json`) from the model bench at tt, ss and ff.

## Cost of verification

Every bench's CPU time at each corner in the clean-clone CI of f44a94c (8 cores, the three configurations and the unit tests side by side), sampled every half second by `doc/cpu_table.py`, which `.ci/run` starts beside the tests and prints at the end. A process that lives less than half a second is not counted, so the figures are a floor. "other" holds signoff itself, the layout checks and, in that run, the planted faults' reruns, which the script now counts as faults. The same deck took up to 1.5 times as much CPU on a loaded machine as on an idle one, so these figures are the loaded machine's. The `dfe_front` bench was added after this run; its line below is from `/usr/bin/time signoff sim signoff/lane.toml dfe_front --corner C` at each corner, three runs side by side on a quiet machine, and its planted-fault rerun costs as much again.

| Group | Bench | - | ff | ff_hot | ss | ss_cold | tt | Total |
|---|---|---|---|---|---|---|---|---|
| lane | threshold |  | 1907 |  | 1736 |  | 1820 | 5463 |
| other | - | 4078 |  |  |  |  |  | 4078 |
| lane | lane |  | 1419 |  | 1094 |  | 1196 | 3710 |
| lane | flow |  |  |  |  |  | 3433 | 3433 |
| lane | lane_long |  | 1723 |  | 1508 |  |  | 3231 |
| lane | model |  | 1058 |  | 764 |  |  | 1823 |
| lane | dfe_loop |  | 446 |  | 417 |  | 491 | 1354 |
| lane | half_cycle |  | 501 |  | 397 |  | 425 | 1323 |
| lane | slicer_offset |  | 256 |  | 174 |  | 204 | 633 |
| lane | logic |  |  |  |  |  | 530 | 530 |
| rx_term | term_legs |  | 151 |  | 151 |  | 154 | 455 |
| lane | termination |  | 199 |  | 151 |  | 83 | 433 |
| lane | tap_dac |  | 130 |  | 126 |  | 132 | 388 |
| lane | mon_dac |  | 120 |  | 111 |  | 111 | 343 |
| lane | dfe_sel |  | 104 |  | 96 |  | 104 | 304 |
| lane | deser |  | 66 |  | 66 |  | 62 | 195 |
| unit | tests | 178 |  |  |  |  |  | 178 |
| lane | slicer |  | 58 |  | 60 |  | 58 | 176 |
| lane | clk_buf |  | 45 |  | 38 |  | 36 | 119 |
| lane | ctle_ac |  | 36 |  | 29 |  | 29 | 94 |
| crossed | slicer |  |  |  |  | 75 |  | 75 |
| lane | ctle_cal |  | 5 |  | 5 |  | 6 | 16 |
| lane | rx_term |  | 3 |  | 2 |  | 2 | 7 |
| lane | ctle_op |  | 2 |  | 2 |  | 2 | 6 |
| lane | term_replica |  | 2 |  | 1 |  | 2 | 5 |
| lane | rx_vcm |  | 1 |  | 1 |  | 1 | 3 |
| crossed | rx_term |  |  |  |  | 2 |  | 2 |
| lane | bias |  | 1 |  | 0 |  | 0 | 1 |
| lane | cal_ref |  | 0 |  | 0 |  | 0 | 1 |
| crossed | term_replica |  |  | 1 |  |  |  | 1 |
| lane | rx_pad |  | 0 |  | 0 |  |  | 0 |
| lane | dfe_front (after this run) |  | 23 |  | 19 |  | 20 | 62 |

CPU 473.0 min in all, wall 90.1 min, in CPU seconds.

## Sign-off

The project needs `signoff`, the sign-off tool installed on this machine (`signoff help`). `make test` runs `signoff run` on every configuration in `signoff/`: `lane.toml` (which includes the locked limits in `signoff/lane.limits.toml`), `rx_term.toml` (the drawn termination, including `signoff/rx_term.limits.toml`) and `crossed.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. Every row not met stands in `signoff/pending` with its reason, and CI prints that list.

Five planted faults, each a patch under `tests/faults/` that signoff applies to a copy of the project, must each turn a met row or check into a failing one:

| Fault | Slip | Caught by |
|---|---|---|
| `mon_dac_code_reversed` | the monitor DAC's code steering wired with its polarity reversed | `margin_scan` (model bench at ss) |
| `bias_ctle_gate_miswired` | the CTLE's bias output gated from the nfet reference diode | `bias_output` (bias bench) |
| `term_cal_mean_rounded_up` | the termination calibration's mean of its two trips rounded up | `logic_bench` (the trips cases) |
| `rx_term_unit_open` | one fixed-branch unit of each leg left off the pad spine in the layout | LVS in `signoff/rx_term.toml` |
| `dfe_threshold_swap` | E− and O− given the tap straight in `dfe_front`, a swapped threshold pair | `dfe_front_split_right` (dfe_front bench, every corner) |

## Tools and packages

ngspice 45, Icarus Verilog 13, Verilator 5 with the C++ compiler it builds with, Yosys (with `read_slang` built in), signoff and Python 3 come with the machine, and `.ci/run` stops if one is missing. `make setup` makes a virtual environment in `build/venv` with the system's `python3` (so a Python that refuses pip installs still serves) and installs `requirements.txt` into it: what the Python code imports (numpy, matplotlib, pytest, cocotb 2.1, scikit-rf, which writes the channels as Touchstone files, and klayout, which draws the termination). Every make target and command bench runs from that environment, and `make clean` leaves it in place. The cocotb training and the logic bench's cases run in Verilator, and the reset test, which must see unknown outputs, in Icarus.

## Repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per leaf block, with the reason for each size beside the device |
| `layout/` | the klayout.db script that draws the termination, and the finger merge of its extraction |
| `lane/` | the lane top (`rx_front`, `rx_lane`), the DFE's four data slicers and their threshold wiring (`dfe_front`), and the generators of the channel netlists and Touchstone files |
| `benches/` | block benches (plain ngspice decks), the block runs for the model in `benches/blocks/` (one module a block: termination, DACs and thresholds, front, slicer, comparator, DFE loop, clocks), the model and lane bench on either channel and its measurement code, the termination bench, and the long-reach length search |
| `model/` | the channel model, the pulse response and the bit-by-bit link model with its analog side for the logic bench |
| `rtl/` | the control logic `rx_ctrl` in SystemVerilog |
| `flow/` | the ORFS configuration, SDC and script that take `rx_ctrl` through the stock flow |
| `sweeps/` | configurations of the longer sweeps outside CI |
| `tb/` | the logic's cocotb bench on the model (Verilator), the training runner and the Icarus reset test |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | unit tests, in `cases/` the block figures of tt, ss and ff for the logic bench, and in `faults/` the planted faults |
| `doc/` | interfaces, registers, datasheet, design notes, design review, crossed corners, failure notes, figures and their scripts, and `cpu_table.py`, which samples every bench's CPU time beside CI |
