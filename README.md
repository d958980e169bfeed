# SKY130 2 Gb/s NRZ receiver lane

This is a receiver lane for the host-side electrical interface of an optical module, built in SKY130 for one 1.8 V supply. It takes a 2 Gb/s NRZ stream from two pads through a calibrated 100 Ω termination, a CTLE and a half-rate, loop-unrolled one-tap DFE on four StrongARM slicers, and deserialises it to 8 bits at 250 MHz. A fifth slicer with its own threshold DAC scans the eye. Its termination is trimmed against a 400 Ω pin resistor through a scaled replica leg, in the manner of LVDS receivers, with the comparator's offset cancelled by a second pass with swapped inputs. Every analog block is hand-written SPICE on the kit's devices. The control logic (`rtl/`, SystemVerilog) calibrates the termination and the slicer offsets, checks PRBS7 on a 16-bit word at 125 MHz and scans the eye, and a bit-by-bit link model in Python (`model/`) stands in for the analog side while the logic trains and picks the CTLE and DFE codes.

```
 RXP ─pad─┬─ leg (50 Ω, 5b trim) ─┐                 ┌ slicer E+ ┐ (ck0)      ┌ deser 1:4 ┐
          │                     VCM 0.9 V            ├ slicer E- ┤   dfe_sel  ├ deser 1:4 ├─ data[7:0], clk_word 250 MHz
 RXN ─pad─┴─ leg (50 Ω, 5b trim) ─┘   CTLE (3b boost)├ slicer O+ ┤ (ck180)    └ deser 1:4 ┘─ mon[3:0]
                                                     ├ slicer O- ┤  ± h1 from tap DAC (5b, 0..150 mV)
 RCAL ─pad─ replica (400 Ω) ── StrongARM ◄── VDD/2   └ monitor   ┘  threshold from monitor DAC (7b, ±160 mV, plus ±h1)
```

## Results

From `make test` on a clean clone (`.ci/run` on 8 cores, with the three configurations side by side, on the commit that proves the calibration paths). The test command took 38 minutes 31 seconds of wall time, over the 30 minutes aimed at: the flow bench starts about ten minutes in, behind the lane, termination and slicer mismatch runs, and takes about 20 minutes beside them, and the four planted faults rerun their rows for about 4 minutes at the end. It ran 379 unit tests. `signoff/rx_term.toml` and `signoff/crossed.toml` ended SIGNOFF PASS, and `signoff/lane.toml` SIGNOFF OPEN with every spec item passed but `term_added_capacitance`, out of reach after three recorded attempts (each attempt's record is in `doc/attempts/`), and all three of its faults caught. The lane bench first makes its block runs at the corner, trains the real logic on the link model (termination and offset calibration, the model's CTLE and DFE codes, PRBS7 lock and the margin scan), and then runs the whole lane on transistors with every code the logic loaded. The termination legs are drawn and simulated from their extracted netlist in every bench; every other block is a transistor schematic with junction areas and estimated wire loads.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| PRBS7 errors through pads and channel, every data-path block as transistors | 0 | 0 | 0 | 0 | schematic, extracted termination |
| Bits compared after settling | ≥ 127 | 152 | 152 | 152 | schematic, extracted termination |
| Energy per bit in mission mode | ≤ 20 pJ (tt) | 5.84 pJ | 4.97 pJ | 6.95 pJ | schematic, extracted termination |
| Differential return loss, 50 MHz to 1 GHz, after calibration, at comparator offsets of −15, 0 and +15 mV | ≥ 18 dB | 20.00 dB | 21.76 dB | 19.22 dB | extracted termination, schematic pads and CTLE, termination bench (worst at 1 GHz) |
| Differential DC termination after calibration, same three offsets | 95 to 105 Ω | 99.35 Ω | 97.81 to 99.08 Ω | 100.33 Ω | extracted termination, termination bench |
| Drawn legs: Rdiff at the code nearest 100 Ω (`leg_balance`) | 98 to 102 Ω | 99.36 Ω | 100.64 Ω | 100.27 Ω | extracted, `signoff/rx_term.toml` |
| Residual slicer offset after trim, worst of 20 mismatch samples | ≤ 12 mV | 2.75 mV | 4.33 mV | 2.0 mV | schematic, kit mismatch |
| Scanned vertical margin through the registers, worse side, after offset trim | ≥ 40 mV (ss) | | 102.2 mV | | model, slicer offsets drawn from the 200-sample spread, all four edges found |
| Sampling margin at the slicer input, DFE-conditioned, noise-free | | 96.8 mV | 99.0 mV | 82.8 mV | schematic, extracted termination |
| The same samples against zero thresholds | | 96.8 mV | 99.4 mV | 82.6 mV | schematic, extracted termination |
| The model's margin on the same codes, bits and phase | | 100.3 mV | 103.0 mV | 88.4 mV | model |
| Model against transistors on the sampling margin | ≤ 20% | 3.6% | 4.0% | 6.7% | model and transistors |
| Channel h1 at the slicer input, from the lane's waveform | | −6.49 mV | −0.22 mV | −10.92 mV | schematic, extracted termination |
| The model's pulse h1 at the same boost and phase | | −2.89 mV | +1.02 mV | −5.44 mV | model |
| The tap DAC's own output at the loaded code (not the channel's h1) | | 0.07 mV | 0.41 mV | −0.24 mV | schematic |
| Clock skew, ck0 against ck180, on the lane's own tree | ≤ 10 ps | 6.99 ps | 8.40 ps | 6.92 ps | schematic, extracted termination |
| Duty of ck0 and ck180 on the lane's own tree | 48 to 52 % | 49.74, 49.70 % | 50.26, 50.27 % | 49.10, 48.99 % | schematic, extracted termination |
| Margin left at 1e-12 (stretch), 2 mV rms input noise, 10 ps rms jitter | ≥ 0 (ss) | | 86.7 mV | | model estimate, 254,000 bits |
| Monitor bits against their data bits (previous bit 1) | 0 | 0 of 38 | 0 of 38 | 0 of 38 | schematic, extracted termination |
| Codes the logic loaded: termination, boost, tap | | 16, 2, 0 | 30, 2, 0 | 5, 3, 0 | logic on the model |
| Slicer trims the logic loaded in the lane bench (nominal slicers): E+, E−, O+, O−, monitor | | 16 each | 16 each | 16 each | logic on the model |
| Slicer trims the logic loaded in the model bench (offsets +4.6, −7.0, +7.8, −8.9, +7.3 mV drawn): E+, E−, O+, O−, monitor zero | | | 15, 17, 14, 17, 62 | | logic on the model |
| CPU time of the whole-lane transient, all on KLU | aim 360 s | 409 s | 354 s | 451 s | the benches side by side on 8 cores |

| Row | Limit | Result | Source |
|---|---|---|---|
| Logic bench on the model: failed cases, cases run | 0 failed, ≥ 5 cases | 0 of 38 failed; 2 listed misses (`distinct_offsets_tt` and `_ss`, a tie between two trim codes that no count can break) | RTL in Icarus, cocotb, model |
| Outputs unknown after reset | 0 | 0 | RTL in Icarus |
| Flow: routing and DRC violations; setup and hold slack slow; setup and hold slack fast; derate | 0; ≥ 0 ns; ≥ 0 ns; ≥ 5 % | 0; +0.25 and +0.28 ns; +1.33 and +0.07 ns; 5 % | routed logic, stock OpenROAD flow, `flow` bench |
| Block rows of the project at tt, ss and ff | | every one met but `term_added_capacitance` (out of reach, 208 / 95 / 292 fF against 30 fF) | schematic, extracted termination |
| Drawn termination: DRC (KLayout and Magic), LVS, layout fault | 0, match, caught | 0 and 0, match, caught | `signoff/rx_term.toml` |
| Crossed corners (ss cold, ff hot), `signoff/crossed.toml` | | 4 of 4 rows met (replica ratio 0.41 %, off current 568 nA, slicer trim −49.3 and +46.7 mV) | schematic, extracted termination |
| Channel loss at 1 GHz | 14 dB | 14.0 dB | model and its ngspice ladder, `tests/test_channel.py` |

The PRBS, return-loss and DC-termination rows are met on the drawn and extracted termination. The legs add 208, 95 and 292 fF to each input at tt, ss and ff against the plan's 30 fF (`term_added_capacitance`), because every switched-off branch leaves its switch's drain behind its resistor; the resistor bodies alone give 59 to 77 fF. After three recorded attempts (a regulated switch gate that the design review turned down, gate resistors on the switches, and switches in a deep n-well with their body at the centre tap) the row stays open as out of reach, and the return loss it protects keeps 1.2 dB of room at ff (`doc/failures/rx_term-off-branch-capacitance.md`, `doc/design_review.rst`). Magic gives every switch finger as its own transistor, so `make layout` merges each switch's fingers into one device before the lane simulates the extraction (`doc/failures/rx_term-layout-bench-time.md`). The three comparator offsets loaded the same termination code at tt and ff; at ss the zero-offset run loaded code 30 and the two offset runs code 29. 

The model bench runs at ss only, where the margin row lies. It gives each of the five slicers an offset drawn with a fixed seed from the slicer_offset bench's 200-sample spread at the corner (10.9 mV rms at ss, `make slicer-mismatch`), so the logic's offset calibration loads real trims and the scanned margin is a margin after trim. Its scan finds all four edges (105.1 and 107.6 mV on the previous-bit-1 class, 102.2 and 104.7 mV on the previous-bit-0 class), because a poly shunt across the CTLE's outputs keeps the eye at the slicers at about 90 to 105 mV a side, inside the monitor's reach (see `doc/failures/margin-scan-reach.md`). The transistor lane's slicers are nominal, so the lane bench trains on nominal offsets and loads trim 16 everywhere. The lane bench reads the channel's first post-cursor from its own waveform at the slicer input, as half the difference of the mean levels after a 1 and after a 0 within each class of the present bit. With this CTLE the channel is over-equalised at tt and ff (−6.5 and −10.9 mV) and flat at ss, against −2.9, +1.0 and −5.4 mV from the model's pulse, and the model keeps the tap at 0, so the DFE decides nothing on this channel and the margin at zero thresholds is within 0.5 mV of the DFE-conditioned one. The tap DAC's own output is printed apart as `tap_dac_h1_mv`. The lane's whole-transient CPU depends on what else runs beside it; it missed the 360 s aim at tt in this run (409 s). At the crossed corners every row is now met: the replica's ratio cold (0.41 %) and its off current hot (568 nA) with the deep n-well switches and high-Vt enable gates, and the slicer's trim range at ss and −20 °C (−49.3 and +46.7 mV) with an nfet-referenced cascode bias and short trim sinks, at 1.7 % more slicer supply at tt and 8.6 % at ss (`doc/failures/slicer-crossed-trim-range.md`, `doc/crossed_corners.md`). Every open item stands in `signoff/pending` with its reason.

Block figures at every corner are in [the datasheet](doc/datasheet.md), the logic's registers in [registers.md](doc/registers.md), and the design in [design.md](doc/design.md).

![rx_term layout](doc/figures/layout_rx_term.png)

The drawn termination legs (158.8 × 39.2 µm), from the GDS of `make layout` in the same run, drawn by `doc/plot_layout.py`.

![Channel loss](doc/figures/channel_loss.png)

Channel insertion loss, ladder against the continuous line, drawn by `doc/plot_channel.py` from `model/channel.py`.

![Eye at the slicer input](doc/figures/eye_tt.png)

Eye at the slicer input at tt, from the lane bench's tt run in the `make test` above, drawn by `doc/plot_eye.py` from that run's folder (`build/signoff/lane/spec/lane/tt`).

![Training trace](doc/figures/training_ss.png)

Training at ss in the model bench of the same run, with the slicers' offsets drawn from their mismatch spread: the termination calibration's two passes, the offset calibration of E+ with O+ and of E− with O− (trims 15, 17, 14 and 17), the monitor's zero search and the margin scan, drawn by `doc/plot_training.py` from `build/signoff/lane/spec/model/ss`. The 12.9 ms of centre-tap settling between the first two are cut out.

![Margin scan at ss](doc/figures/scan_ss.png)

The margin scan at ss on the trained codes: monitor disagreements with the data against the monitor code for both previous-bit classes, counted on the model's analog side as the logic counts them, with the edges the logic read back, drawn by `doc/plot_scan.py` from the same folder.

## Running it

Two commands, from a clone:

```
make setup lane     # installs the Python packages, then trains the logic on the model and runs the whole lane at tt
make test           # unit tests, then signoff run on every configuration in signoff/
```

`.ci/run` runs `make setup` and `make test` in a clean tree. `make layout` draws the termination (`layout/rx_term.py`), extracts it and merges its switch fingers; `make test` calls it first. `make flow` takes the control logic through the kit's stock OpenROAD flow alone (`flow/run.py`, about 18 minutes). The longer sweeps are make targets outside CI, with their results in [sweeps.md](doc/sweeps.md): `make drift` (the drawn legs balanced at −20 °C and read at 105 °C), `make crossed-lane` (the whole lane at the crossed corners), `make slicer-mismatch` (200 mismatch samples a corner) and `make bathtub` (the model's bathtub at ss). Block benches run one at a time with `signoff sim signoff/lane.toml BENCH --corner tt`, where BENCH is a `[[bench]]` name in `signoff/lane.toml`. `make cases` regenerates the logic bench's block figures (`tests/cases/blocks_*.json`) from the model bench at tt, ss and ff.

## Sign-off

The project needs `signoff`, the sign-off tool installed on this machine (`signoff help`). `make test` runs `signoff run` on every configuration in `signoff/`: `lane.toml` (which includes the locked limits in `signoff/lane.limits.toml`), `rx_term.toml` (the drawn termination, including `signoff/rx_term.limits.toml`) and `crossed.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. Every row not met stands in `signoff/pending` with its reason, and CI prints that list.

Four planted faults, each a patch under `tests/faults/` that signoff applies to a copy of the project, must each turn a met row or check into a failing one:

| Fault | Slip | Caught by |
|---|---|---|
| `mon_dac_code_reversed` | the monitor DAC's code steering wired with its polarity reversed | `margin_scan` (model bench at ss) |
| `bias_ctle_gate_miswired` | the CTLE's bias output gated from the nfet reference diode | `bias_output` (bias bench) |
| `term_cal_mean_rounded_up` | the termination calibration's mean of its two trips rounded up | `logic_bench` (the trips cases) |
| `rx_term_unit_open` | one fixed-branch unit of each leg left off the pad spine in the layout | LVS in `signoff/rx_term.toml` |

## Tools and packages

ngspice 45, Icarus Verilog 13, Verilator, Yosys (with `read_slang` built in), signoff and Python 3.11 come with the machine, and `.ci/run` stops if one is missing. `requirements.txt` holds what the Python code imports (numpy, matplotlib, pytest and cocotb 2.1).

## Repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per leaf block, with the reason for each size beside the device |
| `layout/` | the klayout.db script that draws the termination, and the finger merge of its extraction |
| `lane/` | the lane top (`rx_front`, `rx_lane`) and the channel netlist generator |
| `benches/` | block benches (plain ngspice decks), the block runs for the model, the model and lane bench and its measurement code |
| `model/` | the channel model, the pulse response and the bit-by-bit link model with its analog side for the logic bench |
| `rtl/` | the control logic `rx_ctrl` in SystemVerilog |
| `flow/` | the ORFS configuration, SDC and script that take `rx_ctrl` through the stock flow |
| `sweeps/` | configurations of the longer sweeps outside CI |
| `tb/` | the logic's cocotb bench on the model, the training runner and the Icarus reset test |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | unit tests, in `cases/` the block figures of tt, ss and ff for the logic bench, and in `faults/` the planted faults |
| `doc/` | interfaces, registers, datasheet, design notes, design review, crossed corners, failure notes and figures |
