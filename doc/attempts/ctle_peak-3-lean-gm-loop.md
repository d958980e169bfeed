# ctle_peak, attempt 3: the constant-gm CTLE after its review, inside the lane's energy budget

Row `ctle_peak` (the CTLE's peak between 0.8 and 1.3 GHz at the boost code the link model chooses). The codes the model chooses with the cell below are 1 at tt, 1 at ss and 2 at ff.

This attempt starts from the constant-gm cell of attempt 2 (`doc/attempts/ctle_peak-2-constant-gm.md`). Its design review (design review, "Review of the constant-gm CTLE") found that the cell did not hold over the input swing, the slow corner with low poly, or mismatch, and that its loops were argued rather than simulated. A second round answered C2 to C8 on the cell itself, but it drew 1.62 mA at tt against 1.51 mA for the resized CTLE in the lane, about 0.1 pJ/bit more, which would break `energy_resized` (4.7 pJ/bit at tt, 4.62 with the resized CTLE). The second round is recorded first, then the third, which brings the current back and sets the chosen codes from the `model` bench.

## Second round, after the design review

The small decks for this round are the `ctle_ac`, `ctle_op` and `ctle_cal` decks with kit headers for each corner, mismatch on (`MC_MM_SWITCH=1`, seeds 1 to 30), and the measures named below. "sslow" means ss devices at 105 °C and 1.71 V with low poly, a pairing that signoff's corners do not hold.

The cell changed in five places.

- A 40 µm pfet sits beside each deep n-well input nfet, with its n-well on the centre tap (C8).
- The loads went from 1.29 to 1.0 kΩ and the shunt from 2.0 to 2.6 kΩ. The resistance each output sees is unchanged (0.57 kΩ), so the gain and the output pole stay, but the load current rises by 29 % against the same pair current (C3).
- The gm loop's branches are four and 32 pair fingers (one and four before), each at half a side, with two 1.1 kΩ pieces of load poly in parallel as the gm resistor. Its amplifier is 32/2 µm pfets over an 8/4 µm mirror (C2).
- A start-up path on the tail gate compares one tail finger with 1.25 µA, and a follower pulls the tail gate up while the finger loses (C4).
- The common-mode compensation is twice as large, 20/2 µm (C5).

### C8, input switch resistance

The switch's resistance was read as 1/gds of each device at Vds = 0 with the pad at vcm + dv, at each corner.

| Pad - vcm (V) | -0.3 | -0.25 | -0.1 | 0 | +0.1 | +0.25 | +0.3 |
|---|---|---|---|---|---|---|---|
| nfet alone at ss (Ω) | 72 | 80 | 120 | 184 | 370 | 2681 | 6794 |
| with the pfet at ss (Ω) | 72 | 79 | 108 | 134 | 164 | 167 | 153 |
| with the pfet at tt (Ω) | 46 | 50 | 69 | 89 | 115 | 144 | 136 |
| with the pfet at ff (Ω) | 31 | 34 | 46 | 57 | 73 | 104 | 107 |

With the pfet the switch stays under 170 Ω at ss over vcm ± 0.3 V. The pfet's n-well was first tied to the pad side, which read at most 190 Ω, but it carried the PRBS onto the gate node through the drain junction in cal and `ctle_cal` read 118 mV at ss. On the centre tap the n-well is quiet and the pfet's threshold falls as the pad rises. The switch adds capacitance at the pads (`cin_1ghz_ff_boost0` 245, 234 and 223 fF at ss, tt and ff, against 128 to 145 fF before), and the `termination` bench at ff (`signoff sim signoff/lane.toml termination --corner ff`) read a return loss of 19.04 dB against 20.24 dB with the first round's cell.

### C3, sink current at ss

Operating point of the `ctle_ac` deck at the chosen code, sink current per side and the pair's share of the load current, 30 mismatch seeds each.

| Case | Pair share (%) | Sink per side (µA), nominal or least | Mean - 3 sigma (µA) |
|---|---|---|---|
| ss, nominal | 71 | 136 | |
| sslow, nominal | 74 | 159 | |
| ss, mismatch | 65 to 79 | 95 | 88 |
| ss, mismatch, supply 50 mV low | 66 to 81 | 82 | 75 |
| sslow, mismatch, supply 50 mV low | 69 to 84 | 93 | 82 |

Before the change the pair filled 96 % at ss and 99.9 % at sslow, where the sink carried 0.3 µA.

### C2, mismatch in the gm loop

The same deck at the codes chosen then (2, 2 and 3), 30 seeds a corner.

| Corner | gm*R_load | Peak (GHz), least to most | Peak, mean ± 3 sigma |
|---|---|---|---|
| ss (code 2) | 5.46 to 6.15 | 0.814 to 0.853 | 0.800 to 0.858 |
| tt (code 2) | 5.30 to 6.17 | 1.002 to 1.073 | 0.973 to 1.092 |
| ff (code 3) | 5.06 to 6.04 | 1.177 to 1.261 | 1.140 to 1.280 |

With the branches at two and eight fingers, 20 seeds at ss gave gm*R_load 5.13 to 6.32 and peaks down to 0.796 GHz. Most of the spread came from the branches' own thresholds, which the loop reads against a Vgs difference of only about 60 mV at a ratio of 4. A ratio of 8 widened that difference and brought the sigma of gm*R from 4.3 to 3.1 % at ss and from 6.2 to 4.5 % at ff.

### C4, start-up of the gm loop

The `ctle_op` start-up transient (en and ib rising at 100 ns, 2 µs), tail gate and output common mode at 2 µs, 30 seeds a case.

| Case | Tail gate at 2 µs (V) | Common mode settled (ns) |
|---|---|---|
| ss devices, -20 °C | 0.578 to 0.587 | 73 to 118 |
| tt devices, -20 °C | 0.553 to 0.563 | 62 to 108 |
| ff (-20 °C) | 0.530 to 0.540 | 58 to 103 |
| without the start-up path, tt (10 seeds) | 0.21 to 0.25 | 59 to 64 |
| without the start-up path, tt at -20 °C (10 seeds) | 0.10 to 0.11 | 63 to 68 |

Without the start-up path the loop rests at nearly zero pair current in every seed (`doc/failures/ctle-gm-loop-start-up.md`).

### C5, loop stability

Loop gain with the loop opened at the amplifier inputs by a 1 GH inductor, an AC source behind 1 F, and the amplifier's gate capacitance (0.29 pF for the gm loop, 0.04 pF for the common-mode loop) left on the opened node.

| Corner | gm loop crossover | Phase margin | Common-mode loop crossover | Phase margin | Gain margin |
|---|---|---|---|---|---|
| ss | 4.2 MHz | 82° | 25 MHz | 76° | 19.6 dB |
| tt | 5.0 MHz | 82° | 47 MHz | 67° | 15.1 dB |
| ff | 5.5 MHz | 82° | 66 MHz | 62° | 13.2 dB |

With the common-mode capacitor at its former 10/2 µm, the common-mode loop had 53° at ff.

### C6, tail headroom with large signals

The `ctle_cal` stimulus (PRBS7, 40 ps edges, 800 mVppd into the matched pads) with cal low and boost code 2 at ss, at full and at a tenth of the amplitude, straight to the pads and through the lane's channel. The figure is the output's peak-to-peak over the pads'.

| Drive at ss | Output / pads, full | Output / pads, a tenth | Least source (V) | Least tail Vds - Vdsat (mV) | Least pair Vds - Vdsat (mV) |
|---|---|---|---|---|---|
| through the channel (578 mVppd at the pads) | 1.095 | 1.170 | 0.118 | 49 | 590 |
| straight to the pads (801 mVppd) | 2.023 | 2.913 | 0.105 | 36 | -21 |

Through the channel the stage compresses by 6 %. Driven straight at 800 mVppd it compresses by 31 % and the pair enters triode on transitions, so there is no headroom for an unequalised 800 mVppd input.

### Rows after the second round

| Row (`signoff sim signoff/lane.toml ctle_op --corner C`, `ctle_cal`, `ctle_ac` likewise) | ss | tt | ff |
|---|---|---|---|
| ctle_current (mA) | 1.409 | 1.620 | 1.910 |
| ctle_output_cm (V) | 1.159 | 1.226 | 1.295 |
| ctle_headroom (mV) | 123.8 | 203.4 | 297.9 |
| ctle_startup (ns) | 150.3 | 102.9 | 84.1 |
| ctle_off_current (nA) | 37.4 | 1.06 | 0.14 |
| ctle_cal_residual (mV) | 0.471 | 0.349 | 0.222 |
| ctle_peak (GHz), codes 2, 2, 3 | 0.833 | 1.025 | 1.204 |

The logic that the `termination` bench trains on the model at ff settled on boost code 2, where this cell peaks at 1.290 GHz.

## Third round, energy and the chosen codes

### Where the current went

Operating point of the `ctle_ac` deck at tt, currents in µA (device currents of the tails, sinks and replica, the rest by difference from the supply).

| Branch | Second round | Third round |
|---|---|---|
| loads (two sides, pair and sink) | 1148 | 1148 |
| gm loop, four-finger branch | 158 | 158 |
| gm loop, 32-finger branch | 158 | 40 |
| replica | 72 | 72 |
| bias, common-mode target, loop amplifiers, ib | 84 | 84 |
| supply (mA) | 1.620 | 1.502 |

The load current is fixed by the loads and the common-mode target (0.32 of vdd over 1.0 kΩ), and it is what C3 needs at ss, so it stays. The gm loop's 32-finger branch only has to set a density ratio against the four-finger one, and it need not carry the same current to do that. It now runs from three tail fingers (an eighth of a side) instead of twelve, so its current density is 32 times lower than the four-finger branch's, and the gm resistor is two 1.74 kΩ pieces of load poly in series, sized on the `ctle_ac` deck for the same gm*R_load at tt (5.72). The Vgs difference the loop reads grew from 86 to 138 mV at tt (108 to 173 mV at ss, 73 to 117 mV at ff), which keeps the branches' threshold mismatch as small a share as before although the 32-finger branch now carries a quarter of the current.

We first tried the same cut with 16 pair fingers in that branch (a density ratio of 16). It drew 1.50 mA too, but 30 seeds at ss put the sigma of gm*R at 3.55 % against 3.17 % for the second round's cell on the same deck, and 32 fingers brought it to 3.08 %.

### Chosen codes

The `model` bench (`signoff sim signoff/lane.toml model --corner C`, 3 to 5 minutes each) printed these boost codes.

| Cell | ss | tt | ff |
|---|---|---|---|
| second round | not run | not run | 2 |
| third round, 2.6 kΩ shunt | 1 | 2 | 2 |
| third round, 3.1 kΩ shunt (as built) | 1 | 1 | 2 |

With the 2.6 kΩ shunt the peaks per code were the second round's on the bench's grid and the peak gains agreed within 0.01 dB, since the gm loop sets the same gm. Code 2 then peaked at 1.290 GHz at ff, and over 30 mismatch seeds 5 read 1.321 GHz, outside the window (`doc/failures/ctle-chosen-code-edge.md`). Code 1 at ss peaked at 0.870 GHz and code 2 at ff at 1.286 GHz (on a fine grid), so the chosen codes sat 3.6 % above the window's geometric centre. A lighter shunt (2.6 to 3.1 kΩ, 0.57 to 0.61 kΩ at each output) lowers the output pole and moves every peak down by about 4 %, and it adds 0.4 dB of gain, where 4 % more degeneration capacitance moved them only 1.1 to 1.4 %. After the change the model chose code 1 at tt where it had chosen 2, and the same codes at ss and ff. `chosen_tt`, `chosen_ss` and `chosen_ff` in `benches/ctle_ac.sp` are now 1, 1 and 2.

Peaks in GHz per boost code, `signoff sim signoff/lane.toml ctle_ac --corner C`, chosen code in bold:

| Corner | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| ss | 0.872 | **0.833** | 0.796 | 0.760 | 0.726 | 0.709 | 0.677 | 0.647 |
| tt | 1.098 | **1.049** | 1.002 | 0.935 | 0.893 | 0.872 | 0.833 | 0.796 |
| ff | 1.383 | 1.290 | **1.232** | 1.177 | 1.124 | 1.073 | 1.025 | 0.979 |

Peak gains run from 6.6 to 7.9 dB at ss, 6.2 to 7.5 dB at tt and 5.5 to 6.8 dB at ff, 0.4 to 0.5 dB above the second round, and the DC gain at code 0 reads 2.0, 1.8 and 1.4 dB, 0.6 dB above it.

### C2 at the chosen codes

The `ctle_ac` deck's operating point and AC at the chosen code, 30 seeds a corner. The bench's grid has 100 points a decade (2.3 % steps), so the peak was also read on a grid of 2000 a decade from 0.4 to 3 GHz.

| Corner (code) | gm*R_load | sigma of gm*R | Peak on the bench's grid (GHz) | Peak, fine grid, least to most | Fine grid, mean ± 3 sigma | Least margin to the window |
|---|---|---|---|---|---|---|
| ss (1) | 5.40 to 6.04 | 3.08 % | 0.814 to 0.853 | 0.818 to 0.850 | 0.808 to 0.862 | 18 MHz (2.2 %) |
| tt (1) | 5.27 to 6.05 | 3.82 % | 1.025 to 1.073 | 1.013 to 1.069 | 0.997 to 1.087 | 213 MHz |
| ff (2) | 5.05 to 5.90 | 4.37 % | 1.204 to 1.261 | 1.193 to 1.268 | 1.171 to 1.295 | 32 MHz (2.5 %) |

On the same deck the second round's cell read a gm*R sigma of 3.17 % at ss and 3.97 % at tt. The peak stays inside the window in every seed at each corner, and mean ± 3 sigma stays inside too, by 8 MHz at ss and 5 MHz at ff. The ff figure is the one that failed before the shunt change (1.239 to 1.318 GHz on the fine grid). One code off the chosen one still leaves the window at the extremes (code 2 at ss peaks at 0.796 GHz, and code 1 at ff at 1.290 GHz before mismatch), so the row rests on the codes the model chooses, and the `model` bench must be rerun after any change to the response.

### C3, sink current at ss

As in the second round, at ss code 1.

| Case | Pair share (%) | Sink per side (µA), nominal or least | Mean - 3 sigma (µA) |
|---|---|---|---|
| ss, nominal | 71 | 137 | |
| sslow, nominal | 73 | 168 | |
| ss, mismatch | 65 to 77 | 104 | 92 |
| ss, mismatch, supply 50 mV low | 66 to 79 | 91 | 79 |
| sslow, mismatch, supply 50 mV low | 68 to 81 | 110 | 92 |

The loads and the pair current are unchanged, so the sinks keep at least 91 µA a side in every seed. At ss with the supply 50 mV low the output common mode reads 1.099 to 1.145 V over the seeds, since its target is 0.68 of the supply (1.129 V there).

### C4, start-up at -20 °C

The `ctle_op` start-up transient, tail gate at 2 µs and the time for the common mode to settle within 5 mV, 30 seeds a case.

| Case | Tail gate at 2 µs (V) | Common mode settled (ns) |
|---|---|---|
| ss devices, -20 °C | 0.577 to 0.586 | 121 to 136 |
| tt devices, -20 °C | 0.553 to 0.561 | 109 to 124 |
| ff (-20 °C) | 0.530 to 0.538 | 102 to 118 |

Every seed starts with the tail gate at its running value. Settling takes up to about 20 ns longer than in the second round, and `ctle_startup` rose likewise (below).

### C5, loop stability

Opened as in the second round, at the chosen codes' operating point.

| Corner | gm loop crossover | Phase margin | Gain margin | Common-mode loop crossover | Phase margin | Gain margin |
|---|---|---|---|---|---|---|
| ss | 7.7 MHz | 71° | 21.2 dB | 25 MHz | 76° | 19.5 dB |
| tt | 9.3 MHz | 70° | 20.5 dB | 46 MHz | 67° | 15.2 dB |
| ff | 10.3 MHz | 71° | 20.7 dB | 65 MHz | 62° | 13.4 dB |

The larger gm resistor raises the gm loop's gain by about 4 dB (50.6 to 54.6 dB at DC at tt), and nine fewer tail fingers load the tail gate, so the crossover nearly doubled and the phase margin fell from 82 to 70°. On this method the second round's cell read 4.3 and 5.7 MHz with 82° at ss and ff. The common-mode loop is unchanged.

### C6, tail headroom with large signals

The `ctle_cal` stimulus with cal low at ss, through the lane's channel model and behind the 100 nF coupling capacitors, or straight to the pads. On this deck the channel leaves 532 mVppd at the pads, against 578 mVppd in the second round's deck, so both cells were run on it.

| Drive at ss | Cell, code | Output / pads, full | Output / pads, a tenth | Least source (V) | Least tail Vds - Vdsat (mV) | Least pair Vds - Vdsat (mV) |
|---|---|---|---|---|---|---|
| through the channel | second round, 2 | 1.190 | 1.270 | 0.129 | 61 | 590 |
| through the channel | third round, 2 | 1.267 | 1.353 | 0.130 | 62 | 580 |
| through the channel | third round, 1 (chosen) | 1.208 | 1.277 | 0.135 | 67 | 573 |
| straight to the pads | second round, 2 | 1.958 | 2.908 | 0.125 | 57 | 35 |
| straight to the pads | third round, 2 | 1.992 | 3.037 | 0.130 | 62 | 39 |
| straight to the pads | third round, 1 (chosen) | 1.865 | 2.856 | 0.143 | 75 | 88 |

Through the channel the stage compresses by 5.5 to 6.4 %, as before, and the tails keep at least 61 mV.

### C8, the input switch

The switch is the second round's, so its resistance table stands. `cin_1ghz_ff_boost0` reads 245, 234 and 224 fF at ss, tt and ff. The `termination` bench at ff (`signoff sim signoff/lane.toml termination --corner ff`, 6 minutes) read a return loss of 19.02 dB (at least 18) and 100.33 Ω, against 19.04 dB in the second round, and its training settled on boost code 2 at all three comparator offsets, as the `model` bench did.

### Rows

| Row (`signoff sim signoff/lane.toml ctle_op --corner C`, `ctle_cal`, `ctle_ac` likewise) | ss | tt | ff |
|---|---|---|---|
| ctle_current (mA) | 1.282 | 1.502 | 1.790 |
| ctle_output_cm (V) | 1.159 | 1.226 | 1.295 |
| ctle_headroom (mV) | 123.9 | 203.4 | 297.9 |
| ctle_startup (ns) | 148.2 | 125.6 | 109.7 |
| ctle_off_current (nA) | 33.2 | 0.94 | 0.13 |
| ctle_cal_residual (mV) | 0.474 | 0.353 | 0.227 |
| ctle_peak (GHz), codes 1, 1, 2 | 0.833 | 1.049 | 1.232 |

The `lane` bench at tt (`signoff sim signoff/lane.toml lane --corner tt`, 11 CPU minutes) read 0 errors in 152 bits and 4.614 pJ/bit (`energy_resized`, at most 4.7), with the CTLE's supply at 2.671 mW. The logic chose boost code 1 there, as the model bench had. The sampling margin read 190.9 mV and the model agreed with the transistors to 6.05 %.

With the MOS and poly corners paired the other way (C12), the chosen codes peak at 1.073 GHz (ss devices with low poly, code 1) and 0.957 GHz (ff devices with high poly, code 2), so the poly now sets most of what is left of the spread.

## On the lane's slicer load, and the design review

The `ctle_ac` bench loaded each output with 100 fF standing in for the five slicers and their route. A design review of this cell by a reviewer new to it (design review, "Review of the lean constant-gm CTLE") showed that about ±30 fF a side moves an expected code out of the window (R2). The bench now loads the outputs as the lane does: the five slicers, clocks low and trims at mid code, with their thresholds at the CTLE's common-mode target, and the lane's 15 fF of route a side. That load is lighter than 100 fF, so every peak rises.

| Peak at the chosen code (GHz), `signoff sim signoff/lane.toml ctle_ac --corner C` | ss | tt | ff |
|---|---|---|---|
| this cell, 100 fF a side, codes 1, 1, 2 | 0.833 | 1.049 | 1.232 |
| this cell, the slicers clocks low, codes 1, 1, 2 | 1.025 | 1.321 | 1.588 |
| this cell, the slicers clocks high, codes 1, 1, 2 | | 1.150 | 1.351 |
| the lane's CTLE, the slicers clocks low, codes 2, 2, 3 | 1.124 | 1.701 | 2.403 |

In the lane the slicers spend half of each cycle in evaluation, where they load the outputs more, so the peak the lane sees lies between the two rows of this cell. On either row the cell misses the window at ff, and at tt with the clocks low. Moving the peak down by another 20 % at ff would need a larger degeneration capacitance at every code, which lowers the peak at ss below 0.8 GHz unless the spread from ss to ff also narrows, and the spread left is set by the poly (C12). This cell does not meet the row on the lane's load, so it did not enter the lane, and `ctle_peak` stays open as out of reach after three attempts with the lane's CTLE at 1.12, 1.70 and 2.40 GHz (ss, tt, ff) on the lane's load.
