# Receiver lane datasheet

Every figure here is from a simulation in ngspice. The termination legs (`rx_term`) are drawn and simulated from their extracted netlist (Magic, capacitance only, each switch's fingers merged); every other block is a schematic with junction areas on every transistor and estimated wire loads. Unless a table says otherwise, the figures at tt (1.8 V, 27 °C), ss (1.71 V, 105 °C, resistors and capacitors high) and ff (1.89 V, −20 °C, low) come from the benches of `make test` (`signoff run signoff/lane.toml`) in a clean clone, where every bench runs at every corner its rows need. Block benches can be run alone with `signoff sim signoff/lane.toml BENCH --corner C`. Figures from the link model say so.

## Specification rows

Every row of the specification at each corner, from `signoff run signoff/lane.toml --only spec` on a clean clone of commit 772c6c0 (74 of its 76 items met, the two misses the out-of-reach rows), whose figures are the same as those of the clean-clone `make test` of commit b06ae70. The source says whether the figure comes from the model, from transistor schematics, or from the extracted layout of the termination.

| Row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| PRBS7 errors at 2 Gb/s through pads and channel | 0 | 0 | 0 | 0 | schematics with the extracted termination, lane bench |
| Bits compared after settling | ≥ 127 | 152 | 152 | 152 | same |
| Differential return loss, 50 MHz to 1 GHz, after calibration, worst over the eight boost codes | ≥ 18 dB | 20.60 dB | 22.48 dB | 19.74 dB | extracted termination, schematic pads and CTLE input, termination bench of f44a94c |
| Differential DC termination after calibration | 95 to 105 Ω | 99.35 Ω | 97.81 to 99.08 Ω | 100.33 Ω | extracted termination, termination bench |
| Residual slicer offset after trim, worst of 20 samples | ≤ 12 mV | 3.5 mV | 4.5 mV | 2.5 mV | schematic with the kit's mismatch, slicer_offset bench of f44a94c |
| Energy per bit in mission mode | ≤ 20 pJ at tt | 4.62 pJ | 4.05 pJ | 5.33 pJ | schematics with the extracted termination, lane bench |
| Scanned vertical margin, worse side, after offset trim | ≥ 40 mV at ss | | 171.5 mV | | model, model bench, slicer offsets drawn from the 200-sample spread |
| Model against transistors on the sampling margin | ≤ 20 % | 4.0 % | 4.1 % | 8.5 % | model and transistors, lane bench |
| Margin left at an estimated 1e-12 (stretch) | ≥ 0 at ss | | 146.8 mV | | model estimate, 2 mV rms and 10 ps rms, 254,000 bits |
| Logic bench: failed cases, cases run; unknown outputs after reset | 0, ≥ 5; 0 | 0 of 51 (4 listed misses); 0 | | | RTL in Verilator around the model, reset test in Icarus |
| Flow: violations, setup and hold slack at the slow and fast corners, derate | 0, ≥ 0 ns, 5 % | 0; +0.11 and +0.28 ns slow; +1.35 and +0.12 ns fast; 5 % | | | routed logic, `flow` bench (once, with its own slow and fast Liberty) |
| Drawn legs: Rdiff at the code nearest 100 Ω | 98 to 102 Ω | 99.36 Ω | 100.64 Ω | 100.27 Ω | extracted layout, `signoff/rx_term.toml` |
| Legs' added input capacitance at the balance code | ≤ 30 fF | 208.2 fF | 95.0 fF | 291.5 fF | extracted layout; out of reach after three attempts |

## Lane

| Item | Value | Run |
|---|---|---|
| Data rate | 2 Gb/s NRZ, half-rate clocks at 1 GHz | |
| Output | 8 bits at 250 MHz (`data0` oldest), plus 4 monitor bits | |
| Supply | one 1.8 V supply (1.71 to 1.89 V specified) | |
| Bias | 100 µA into `iref` from the bench | |
| Area | termination legs 6221 µm² drawn (158.8 × 39.2 µm); the other blocks are estimated below | `signoff run signoff/rx_term.toml` |

The lane's own figures at every corner (errors, bits compared, energy per bit, sampling margin, the model's agreement, the codes the logic loaded and CPU time) are in the README's table of results. The control logic is routed by the kit's stock OpenROAD flow; its area and cell count are under Area.

### Eyes

The eye at the slicer input (CTLE output, differential) in the lane bench's transient at each corner, with every code the logic loaded, drawn by `doc/plot_eye.py` from the run folders of the clean-clone `make test` of commit 387909a. Each is 152 bits on transistors, so it shows the deterministic eye only.

| tt | ss | ff |
|---|---|---|
| ![eye tt](figures/eye_tt.png) | ![eye ss](figures/eye_ss.png) | ![eye ff](figures/eye_ff.png) |

### Long-reach mode

The same lane through 2.0 m of the same stripline (28.0 dB at 1 GHz), trained by the logic, which chose the boost and tap itself. Eyes at the slicer input from the `lane_long` runs of the clean-clone `make test` of commit b06ae70 at ss and ff, and at tt from `signoff sim signoff/lane.toml lane_long --corner tt` (the bench `make lane-long` runs at each corner) on a clean clone of commit 772c6c0 (152 bits on transistors each), drawn by `doc/plot_eye.py`:

| tt | ss | ff |
|---|---|---|
| ![long-reach eye tt](figures/eye_long_tt.png) | ![long-reach eye ss](figures/eye_long_ss.png) | ![long-reach eye ff](figures/eye_long_ff.png) |

![Channel loss](figures/channel_loss.png)

Both channels' insertion loss, ladder against the continuous line, drawn by `doc/plot_channel.py` from `model/channel.py`.

The long-reach rows beside the specification's channel. The 1 m column repeats the lane's figures at its worst corner for each row; the long-reach columns are from the `lane_long` bench (tt from `signoff sim signoff/lane.toml lane_long --corner tt`, ss and ff from the spec run above, all on clean clones of commit 772c6c0) and the model bench (ss and ff only).

| Item | 1 m (worst corner) | 2.0 m tt | 2.0 m ss | 2.0 m ff | Source |
|---|---|---|---|---|---|
| Loss at 1 GHz | 14.0 dB | 28.0 dB | | | `model/channel.py`, same stripline, connectors and pads |
| PRBS7 errors, bits compared | 0 of 152 | 0 of 152 | 0 of 152 | 0 of 152 | schematics with the extracted termination |
| DFE-conditioned sampling margin | 138.6 mV (ff) | 57.0 mV | 58.5 mV | 49.9 mV | same |
| The same samples against zero thresholds | 138.4 mV (ff) | 28.5 mV | 19.7 mV | 25.8 mV | same |
| Model against transistors on the sampling margin | 8.5 % (ff) | 7.7 % | 1.0 % | 7.2 % | model and transistors |
| Split decisions: right, wrong, samples between the thresholds | | 0, 0, 1 | 22, 0, 28 | 0, 0, 0 | schematics, the lane's own clocks |
| Termination code, boost and tap the logic chose | 5, 3, 0 (ff) | 16, 7, 6 | 30, 6, 7 | 5, 7, 6 | logic on the model |
| Scanned margin through the registers, model bench | 171.5 mV (ss) | | 51.9 mV | 44.5 mV | model |
| Margin at an estimated 1e-12, 2 mV rms, 10 ps rms | 146.8 mV (ss) | | 27.1 mV | 22.6 mV | model estimate |
| The DFE's worth: margin with the tap over margin at tap 0 | | | 2.25 (58.9 / 26.2 mV) | 1.78 (53.7 / 30.2 mV) | model |
| Energy per bit | 4.62 pJ (tt) | 4.62 pJ | 4.04 pJ | 5.35 pJ | schematics with the extracted termination |

![Long-reach bathtub at ff](figures/bathtub_long_ff.png)

The model's bathtub through the long-reach channel at ff, its worst corner, on the codes the logic chose in the `lane_long` run at ff (2 mV rms input noise, 10 ps rms jitter), drawn by `doc/plot_bathtub.py --periods 300` from that run's folder: 0.44 UI open at 1e-12. It runs 300 PRBS7 periods where the bench's estimate runs 2000, so its tails rest on fewer samples.

![Long-reach training at ss](figures/training_long_ss.png)

Training through the long-reach channel at ss in the `lane_long` run of the clean-clone `make test` of commit 387909a: termination calibration, the settle wait (cut out), offset calibration, then the monitor sweeping through the adaptation's scans (coarse tap sweep, boost sweep and the tap's refinement) before the margin scan, drawn by `doc/plot_training.py` from that run's folder.

### Area

Only the termination legs are drawn. For every other block the table gives its device area, summed from its subcircuit by `doc/block_area.py` (gate and diffusion of each transistor, body and heads of each poly resistor, each MIM capacitor and ESD diode). Wiring, wells, taps and spacing are not counted, and the drawn legs came out 2.6 times their device area.

| Block | In the lane | Device area, each | Drawn |
|---|---|---|---|
| rx_pad | 3 | 80 µm² | |
| rx_term | 1 | 2410 µm² | 6221 µm² (158.8 × 39.2 µm) |
| rx_vcm | 1 | 2145 µm² | |
| term_replica | 1 | 4515 µm² | |
| cal_ref | 1 | 892 µm² | |
| cal_cmp | 1 | 156 µm² | |
| ctle | 1 | 2741 µm² | |
| slicer | 5 | 1123 µm² | |
| tap_dac | 1 | 3915 µm² | |
| mon_dac | 1 | 4923 µm² | |
| dfe_sel | 1 | 149 µm² | |
| clk_div | 1 | 47 µm² | |
| deser | 3 | 86 µm² | |
| clk_buf | 1 | 62 µm² | |
| bias | 1 | 974 µm² | |

The lane's blocks hold 29,000 µm² of devices in all. The control logic is routed by the kit's stock OpenROAD flow (`flow` bench): 169,282 µm² of core in a 176,917 µm² die at 45 % utilisation, with 11,090 standard-cell instances including tap cells and the equaliser adaptation, in the `flow` bench of the clean-clone `make test` of commit 387909a. The slack at each corner is read with that corner's Liberty alone on the routed design, its SDC and its extracted parasitics, because a generated clock's latency mixes the corners when both are loaded in one session (`doc/failures/flow-corner-mixed-latency.md`).

### Energy by block

Supply power of each block in the lane bench's mission run, as energy per bit at 2 Gb/s. The lane's energy counts the CTLE, slicers, DACs, DFE selection, deserialisers and clock buffer; the termination's supply (centre tap, replica, reference and comparator) is shown apart, and the pads draw under 5 nW.

| Block | tt | ss | ff |
|---|---|---|---|
| CTLE | 1.34 pJ | 1.03 pJ | 1.75 pJ |
| Five slicers | 1.19 pJ | 1.10 pJ | 1.30 pJ |
| Tap and monitor DACs, bias | 0.48 pJ | 0.45 pJ | 0.50 pJ |
| dfe_sel | 0.24 pJ | 0.22 pJ | 0.26 pJ |
| Deserialisers and clk_div | 0.59 pJ | 0.54 pJ | 0.65 pJ |
| Clock buffer | 0.78 pJ | 0.71 pJ | 0.87 pJ |
| Lane | 4.62 pJ | 4.05 pJ | 5.33 pJ |
| Termination supply: centre-tap divider, replica, reference, comparator (not counted) | 0.05 pJ | 0.04 pJ | 0.06 pJ |

The CTLE's resize took its share from 2.58 to 1.34 pJ at tt, and the lane meets the resized budget of 4.7 pJ (`energy_resized`). The monitor sits at its x1 zero in mission, where the logic leaves it after the scan. Held at x2, its servo's feed carries several hundred µA more, and the DACs' share at tt read 0.69 pJ (`doc/failures/lane-monitor-range-energy.md`).

## Margin scan through the registers

The logic's scan finds all four edges at every corner and reads them back through EDGE_ONE_UPPER to EDGE_ZERO_LOWER with NOT_FOUND clear, in the monitor range it ended in (MON_RANGE). The scan starts at x1 and, when an edge runs off the end of x1, starts again from MON_ZERO_X2 at x2. Turned into mV at the data slicers' input through the model's thresholds at the slicer (lane bench, training on the model at the corner, nominal slicers):

| Side | tt | ss | ff |
|---|---|---|---|
| Range the scan ended in | x2 | x1 | x2 |
| Edge codes read, previous bit 1 (upper, lower) and 0 | 100, 29; 99, 28 | 125, 2; 125, 5 | 100, 26; 103, 29 |
| Previous bit 1, upper and lower | 174.9, 171.3 mV | 176.0, 178.6 mV | 150.4, 158.8 mV |
| Previous bit 0, upper and lower | 170.0, 176.1 mV | 176.0, 170.2 mV | 163.0, 146.1 mV |
| Worse side | 170.0 mV | 170.2 mV | 146.1 mV |
| Codes trained: termination, boost, tap | 16, 2, 0 | 30, 2, 1 | 5, 3, 0 |

The specification's row is read in the model bench at ss, with the five slicers' offsets drawn from their mismatch spread: the scan ran off x1 there and read 176.3, 188.3, 188.2 and 170.8 mV at x2, so the row reads 170.8 mV against 40 mV.

![Bathtub at ss](figures/bathtub_ss.png)

The model's bathtub at ss on the trained codes (30, 2 and 0), drawn by `doc/plot_bathtub.py` from the model bench's run in the clean-clone `make test` of commit 387909a (`make bathtub` runs it again). It assumes 2 mV rms of input noise at the pads and 10 ps rms of random sampling jitter, over 254,000 bits, and extrapolates each PRBS7 position's spread as a Gaussian. The eye is 0.66 UI (330 ps) wide at 1e-12, and at its centre the vertical margin left at 1e-12 is 146.8 mV (the bench's `ber_margin_mv`). Neither counts slicer offset, hysteresis or metastability, and ngspice's devices are silent in transient, so these are model estimates, not measured rates.

## Termination and calibration

Each leg is a fixed branch of 24 res_high_po units and five binary branches, every branch with an lvt switch at the centre tap in a deep n-well whose p-well is the centre tap. The figures below are from the clean-clone runs of `make test` on the commit that renewed the logic bench's cases for the drawn legs (16 min 39 s of wall time) and on the commit that added the flow, the faults and the slicer's new trim bias; the termination's figures were the same in both. The legs are the extracted layout in every bench of `signoff/lane.toml` and `signoff/rx_term.toml`; the replica, reference, comparator, pads and CTLE are schematics.

![rx_term layout](figures/layout_rx_term.png)

The drawn legs, from the GDS that `make layout` builds, drawn by `doc/plot_layout.py`. The resistor columns sit on top with the pad spine on metal 4, the switch tub in the middle and the gate resistors with the code buses at the bottom. `signoff run signoff/rx_term.toml` finds no DRC error in the kit's KLayout deck or Magic's full rules, and netgen matches the layout to `cells/rx_term.spice`.

Trim of the drawn legs (`term_legs` bench of `signoff/rx_term.toml`, differential resistance of both legs in series at every code):

| Item | tt | ss | ff |
|---|---|---|---|
| Rdiff at code 0 and code 31 | 132.48 and 80.49 Ω | 159.34 and 96.82 Ω | 110.71 and 67.27 Ω |
| Code nearest 100 Ω, and its Rdiff (`leg_balance`, 98 to 102 Ω) | 16, 99.36 Ω | 28, 100.64 Ω | 5, 100.27 Ω |
| Step, code to code | 2.08 % at code 0 to 1.28 % at code 31 | same | same |
| Mismatch between the legs at that code | 0.010 % | 0.028 % | 0.004 % |

The step is a constant conductance (1/48 of the fixed branch), so it is a share of the leg that falls from 2.08 % to 1.28 % over the codes, against 1.6 % in the plan (design review D3). The spread of 1.65 to 1 covers the poly from ss to ff with three codes spare at ss and five at ff.

Per leg and replica (`rx_term` and `term_replica` benches):

| Item | tt | ss | ff |
|---|---|---|---|
| Leg resistance at codes 0 and 31 | 66.24 and 40.25 Ω | 79.48 and 48.29 Ω | 55.40 and 33.66 Ω |
| Balance code of one leg (50 Ω) and its resistance | 16, 49.68 Ω | 28, 50.20 Ω | 5, 50.17 Ω |
| Replica-to-leg ratio error, worst code | 0.21 % | 0.12 % | 0.21 % |
| Input capacitance added by the legs at the balance code (budget 30 fF) | 208.2 fF | 95.0 fF | 291.5 fF |
| The same at codes 0 and 31 | 369.9 and 49.8 fF | 395.9 and 58.1 fF | 341.9 and 43.9 fF |
| Pad capacitance at 0.9 V | 199.9 fF | 215.2 fF | 184.3 fF |
| Replica current with `en` low, all code bits high | 1.8 nA | 13.9 nA | 2.0 nA |
| Centre tap error, settling from discharged board capacitors | −0.24 mV, 11.0 ms | +0.18 mV, 12.8 ms | −0.53 mV, 9.3 ms |
| Reference error, current on | −0.14 mV, 24.8 µA | +0.21 mV, 20.0 µA | −0.35 mV, 31.0 µA |

The legs' added capacitance stays far above the 30 fF the plan budgeted. Each switched-off branch leaves its switch's drain behind its resistor, and the resistor bodies alone give 59 to 77 fF. Three recorded attempts (a regulated switch gate, gate resistors, and the deep n-well switches) are in `doc/failures/rx_term-off-branch-capacitance.md`, and the row stays open as out of reach. The return loss that the budget protects is met at every corner.

After the logic's calibration on the model, with the comparator's offset set to −15, 0 and +15 mV (`termination` bench; pads, extracted legs, centre tap and the resized CTLE's input in mission). Each calibration run ends at the settle wait that follows termination calibration:

| Item | tt | ss | ff |
|---|---|---|---|
| Code loaded at −15, 0 and +15 mV | 16, 16, 16 | 29, 30, 29 | 5, 5, 5 |
| Trips of the two passes at −15, 0 and +15 mV | 14 and 18, 16 and 16, 18 and 14 | 26 and 32, 30 and 30, 32 and 27 | 3 and 7, 5 and 5, 7 and 3 |
| Differential DC resistance, ±1 mA, at −15, 0 and +15 mV | 99.35, 99.35, 99.35 Ω | 99.08, 97.81, 99.08 Ω | 100.33, 100.33, 100.33 Ω |
| Worst differential return loss, 50 MHz to 1 GHz and over the eight boost codes, at −15, 0 and +15 mV (f44a94c) | 20.60, 20.60, 20.60 dB | 22.48, 22.54, 22.48 dB | 19.74, 19.74, 19.74 dB |
| Frequency of the worst return loss | 1 GHz | 1 GHz | 1 GHz |
| Replica supply current after calibration | 1.8 nA | 13.9 nA | 2.0 nA |

At ss with ±15 mV one pass finds no flip and takes 32, and the mean still loads 29 (review finding R1).

One calibration does not hold over temperature. At tt with the legs balanced at −20 °C (code 14, 100.36 Ω), the same code reads 107.28 Ω at 105 °C, where the balance code is 19 (`make drift`, the `term_legs` bench on the drawn legs). The logic's periodic recalibration moves the code by at most one step a run toward the mean of its two passes' trips, so at least five runs (0.5 s at the default interval) bring it back, with the comparator's offset cancelled as in the full calibration (review findings R8 and E1).

The logic's SETTLE register resets to 1900 units of 8.192 µs (15.56 ms), 22 % over the rx_vcm bench's 12.75 ms at ss from fully discharged capacitors, so a cold start at any corner needs no host write before START (logic bench case `cold_start_ss`).

## CTLE

The CTLE runs at about half its earlier current, with 840 Ω poly loads, a 1.2 kΩ poly shunt across its outputs and its degeneration rescaled. Its gain and peak at each boost code, differential from the pads, with its outputs loaded by the five slicers (clocks low) and the lane's route, from the `ctle_ac` bench of the clean-clone `make test` of commit 387909a:

| Peak frequency (GHz) at boost code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt | 1.95 | 1.82 | **1.70** | 1.62 | 1.55 | 1.48 | 1.41 | 1.38 |
| ss | 1.29 | 1.20 | **1.12** | 1.07 | 1.02 | 0.98 | 0.93 | 0.89 |
| ff | 2.89 | 2.70 | 2.52 | **2.40** | 2.30 | 2.19 | 2.09 | 2.00 |

| Gain at the peak, and DC gain (dB) at boost code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt | 6.6, 0.5 | 6.9, −1.2 | 7.1, −2.6 | 7.3, −3.7 | 7.5, −4.6 | 7.6, −5.4 | 7.7, −6.0 | 7.8, −6.6 |
| ss | 5.7, 0.2 | 6.0, −1.4 | 6.2, −2.6 | 6.4, −3.6 | 6.5, −4.5 | 6.7, −5.2 | 6.8, −5.8 | 6.9, −6.4 |
| ff | 6.6, 0.6 | 6.9, −1.2 | 7.2, −2.6 | 7.3, −3.8 | 7.5, −4.7 | 7.6, −5.5 | 7.7, −6.2 | 7.8, −6.8 |

The code the link model chose at each corner is in bold. Its peak lies inside the 0.8 to 1.3 GHz of the `ctle_peak` row only at ss. At a fixed code the peak moves 2.1 times from ss to ff, because the pair's gm rises 1.8 times and places the degeneration pole. The row is out of reach after three recorded attempts (`doc/attempts/ctle_peak-*.md`). The third, a constant-gm pair bias on the load poly at 1.50 mA, held its design review in mission but peaks at 1.03, 1.32 and 1.59 GHz on this load, so it is not in the lane. On that cell, the slicers' clocks held high (in evaluation) lowered the peaks by 13 to 15 %, since the slicers then load the outputs more, so the lane, whose slicers spend half of each cycle in evaluation, sees a peak between the two states. The input capacitance per pad in mission is 159 to 176 fF over the codes and corners.

| Item | tt | ss | ff | Bench |
|---|---|---|---|---|
| Supply current | 1.51 mA | 1.23 mA | 1.87 mA | ctle_op |
| Output common mode (target 0.68·VDD) | 1.221 V (1.223) | 1.158 V (1.162) | 1.284 V (1.284) | ctle_op |
| Least Vds − Vdsat of the pair and tail devices | 152 mV | 84 mV | 239 mV | ctle_op |
| Settling of the output common mode after `en` | 164 ns | 166 ns | 157 ns | ctle_op |
| Current with `en` low | 0.72 nA | 24 nA | 0.10 nA | ctle_op |
| PRBS left at the output with `cal` set | 0.046 mV | 0.060 mV | 0.030 mV | ctle_cal |
| Boost code the model chose | 2 | 2 | 3 | model and lane (training) |

## Slicers and thresholds

| Item | tt | ss | ff | Bench |
|---|---|---|---|---|
| Trim range, switching point at codes 0 and 31 | −58.4 to +55.2 mV | −77.9 to +73.6 mV | −45.8 to +42.8 mV | slicer |
| Mean trim step | 3.66 mV | 4.89 mV | 2.86 mV | slicer |
| Offset at code 16 (nominal devices) | −1.61 mV | −2.34 mV | −0.73 mV | slicer |
| Hysteresis | 0.07 mV | 0.22 mV | 0.07 mV | slicer |
| Clock to q at 10 mV and 1 mV | 197, 240 ps | 255, 313 ps | 156, 182 ps | slicer |
| Threshold gain at 1.1, 1.2, 1.35 V common mode | 1.028, 1.000, 0.999 | 1.049, 0.999, 0.990 | 1.008, 1.000, 1.008 | slicer |
| Supply current toggling at 1 GHz | 308 µA | 302 µA | 323 µA | slicer |
| Input capacitance | 11.8 fF | 11.5 fF | 12.0 fF | slicer |
| Untrimmed offset over 20 mismatch samples, inputs behind the CTLE's 350 Ω differential output resistance | −25.5 to +13.5 mV | −25.0 to +11.5 mV | −22.5 to +14.5 mV | slicer_offset |
| Trim codes found | 14 to 21 | 14 to 20 | 13 to 22 | slicer_offset |
| Residual offset after trim, worst of 20 samples | 3.5 mV | 4.5 mV | 2.5 mV | slicer_offset (f44a94c) |
| Untrimmed sigma and worst residual over 200 samples (`make slicer-mismatch`) | 10.9 mV, 4.5 mV | 10.9 mV, 4.5 mV | 10.7 mV, 4.33 mV | slicer_offset |
| Tap DAC step, code 31 | 4.80 mV, 149.0 mV | 5.58 mV, 173.5 mV | 4.12 mV, 127.6 mV | tap_dac |
| Tap DAC INL, DNL | 0.015, 0.030 LSB | 0.067, 0.120 LSB | 0.056, 0.083 LSB | tap_dac |
| Monitor DAC step, range at tap 0, x1 | 2.51 mV, −160 to +158 mV | 2.93 mV, −187 to +185 mV | 2.14 mV, −137 to +134 mV | mon_dac |
| Monitor DAC step, range at tap 0, x2 | 4.96 mV, −317 to +312 mV | 5.80 mV, −370 to +366 mV | 4.22 mV, −270 to +265 mV | mon_dac |
| Monitor h1 copy against the tap DAC at tap 31, + and −, x1 | −0.28%, −0.34% | +0.09%, −0.27% | −0.72%, −0.40% | mon_dac |
| The same at x2, against 2·h1 | −1.37%, −1.42% | −0.92%, −1.21% | −1.95%, −1.70% | mon_dac |
| Output common mode against the CTLE's, tap and monitor (both ranges), over the codes | 4.0; 4.5 to 4.8 mV | 6.8; 7.5 to 7.6 mV | 1.9; 2.3 to 2.4 mV | tap_dac, mon_dac |
| Core settling, tap code 0 to 31 and monitor code 0 to 127 at x1 | 45, 61 ns | 59, 79 ns | 33, 46 ns | tap_dac, mon_dac |
| Switching point at the slicer against the DAC's value, worst code: tap, monitor x1, monitor x2 | −0.68, −0.73, −1.23 % | −2.49, +0.85, +2.74 % | −1.24, −0.34, −0.74 % | threshold |
| Bias outputs into a diode load | 19.75 µA | 19.73 µA | 19.85 µA | bias |

The `threshold` bench drives E+ on the tap DAC (with the other three data slicers as load) and the monitor slicer on its DAC, each group's inputs behind the CTLE's own load and shunt poly at the CTLE's output common mode, and searches the switching point at every tap code and every eighth monitor code in both ranges. Each search starts after the slicers have clocked for 20 ns at the DAC's value, as they always run in the lane. Started from rest, the slicers' first evaluations pulled the tap DAC's pin common mode down by 12 mV at ss, and the first, near-tied decision put some codes into a second state 2.5 mV off (`doc/failures/threshold-tap-two-states.md`). At ss E+ now reads 2.3 to 3.2 mV under the tap DAC's value at every code, with no step. The model takes every threshold as the switching point at the slicer, measured the same way in its block runs.

The trim steps are not uniform (from about 1 to 6 mV a code, and not monotonic by 1.5 to 2.5 mV near code 16 in some samples at ss and ff), so the logic measures the count at every code rather than assuming one step, and picks again between the two codes around a step back (logic bench cases `trim_step_back_ff` and `trim_step_back_ss`). The 200-sample run's untrimmed sigma is above the plan's 10 mV block budget at every corner, while the ±40 mV trim range still covers every sample; the model bench draws its five slicers' offsets from these sigmas (`doc/sweeps.md`). The slicer_offset bench holds one sample's devices through its search, changes only the trim sources, and fails the run unless code 16 measured again at the end gives the same switching point within 0.5 mV. It read the same value in all 60 samples.

## DFE loop and half-cycle stages

| Item | tt | ss | ff | Bench |
|---|---|---|---|---|
| Wrong selections, bits 1 and 2 mV past each slicer's switching point | 0 | 0 | 0 | dfe_loop |
| Loop slack at about 1 mV of overdrive | 275 ps | 137.5 ps | 337.5 ps | dfe_loop |
| Slicer clock to q in place at about 1 mV | 240 ps | 324 ps | 188 ps | dfe_loop |
| Latest slicer output dfe_sel takes after ck0 | 453 ps | 390 ps | 468 ps | dfe_sel |
| ck180 flip-flop into ck0 flip-flop | 218 ps | 283 ps | 167 ps | half_cycle |
| Deserialiser shift to load | 264 ps | 362 ps | 193 ps | half_cycle |
| Falling ck0 through clk_div to the load | 182 ps | 216 ps | 141 ps | half_cycle |
| Falling ck0 to rising clk_word at the deserialisers | 281 ps | 352 ps | 222 ps | half_cycle |

Each half-cycle stage must fit in 400 ps at ss. Every clock bench loads each slicer with 24.6 fF, the slicer bench's clock-pin charge over VDD at ff (24.1, 23.9 and 24.6 fF at tt, ss and ff), and the lane reads skew and duty on its own tree.

## Clocking and deserialiser

| Item | tt | ss | ff | Bench |
|---|---|---|---|---|
| Clock buffer skew, bench and lane | 6.3, 7.0 ps | 7.1, 8.4 ps | 5.7, 6.9 ps | clk_buf, lane |
| Duty of ck0 and ck180, bench | 50.1%, 50.0% | 50.4%, 50.4% | 49.4%, 49.2% | clk_buf |
| Duty of ck0 and ck180 on the lane's own tree | 49.7%, 49.7% | 50.3%, 50.3% | 49.1%, 49.0% | lane |
| Clock buffer insertion delay, current | 243 ps, 867 µA | 301 ps, 830 µA | 201 ps, 912 µA | clk_buf |
| Deserialiser output setup and hold around the rising clk_word | 1.58, 2.31 ns | 1.46, 2.41 ns | 1.66, 2.25 ns | deser |

## Registers

The host port runs on `clk_core` (125 MHz). The fields, resets and access of each register are in [registers.md](registers.md). FLAGS bit 14 (RECAL_STUCK) reports a mission recalibration whose comparator never changed its decision, and bit 15 (SCAN_INVALID) a scan that ran out of PRBS7 lock or found none of its edges. SETTLE resets to 1900 units (15.56 ms), the ss settling of `rx_vcm` with 22 % to spare. BOOST resets to 0, but with ADAPT.ENABLE set the host writes 4 before START, and every boost and tap code the logic chose in this datasheet comes from that start.

| Address | Register | Address | Register |
|---|---|---|---|
| 0x00 | CTRL | 0x0C | MON_CODE |
| 0x01 | STATUS | 0x0D | H1SIGN |
| 0x02 | FLAGS | 0x0E | MON_ZERO |
| 0x03 | TRIPS | 0x0F | SETTLE |
| 0x04 | TERM | 0x10 | RECAL |
| 0x05 | BOOST | 0x11 | OFFSET_SAMPLES |
| 0x06 | TAP | 0x12 | SCAN_SAMPLES |
| 0x07 | TRIM_EP | 0x13 | EDGE_ONE_UPPER |
| 0x08 | TRIM_EN | 0x14 | EDGE_ONE_LOWER |
| 0x09 | TRIM_OP | 0x15 | EDGE_ZERO_UPPER |
| 0x0A | TRIM_ON | 0x16 | EDGE_ZERO_LOWER |
| 0x0B | TRIM_MON | 0x17 | PRBS_ERRORS |
