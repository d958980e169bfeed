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

First lane, from `make test` (`signoff run signoff/lane.toml`, bench `lane`) on a clean clone. Every block is a transistor schematic with junction areas and estimated wire loads; nothing is drawn or extracted yet. The blocks were sized at tt, and ss and ff are run as they stand.

| Figure | tt | ss | ff | Source |
|---|---|---|---|---|
| PRBS7 errors through pads and channel | 0 | 0 | 0 | schematic, transistors |
| Bits compared after settling | 152 | 152 | 152 | schematic, transistors |
| Energy per bit (CTLE, slicers, DFE selection, deserialisers, DACs and bias, clocks) | 5.46 pJ | 4.90 pJ | 6.08 pJ | schematic, transistors |
| Sampling margin at the slicer input, worse side, DFE-conditioned, noise-free | 339 mV | 358 mV | 285 mV | schematic, transistors |
| Monitor bits against their data bits (previous bit 1) | 0 of 37 wrong | 0 of 37 wrong | 0 of 37 wrong | schematic, transistors |
| Codes: termination, CTLE boost, DFE tap | 15, 3, 0 | 28, 2, 9 | 4, 4, 0 | script procedure |
| CPU time of the whole-lane transient | 926 s | 883 s | 919 s | three corners side by side on 8 cores |
| Channel loss at 1 GHz | 14.0 dB | | | model and its ngspice ladder, `tests/test_channel.py` |

Note that the specification's PRBS rows ask for the extracted termination, which is not drawn yet, so they are met here on the schematic only. The lane costs about 15 CPU minutes a corner against the 6 budgeted for it (Receiver lane architecture, Budgets), and `make test` takes about 17 minutes on 8 cores.

The codes in that run come from a script procedure in `benches/lane.py`, not yet from the logic: the termination code from a replica sweep at the corner, and the CTLE boost and DFE tap from an AC run of the channel and front end and the pulse response it gives (`model/pulse.py`). Block figures are in [the datasheet](doc/datasheet.md).

![Channel loss](doc/figures/channel_loss.png)

Channel insertion loss, ladder against the continuous line, drawn by `doc/plot_channel.py` from `model/channel.py`.

![Eye at the slicer input](doc/figures/eye_tt.png)

Eye at the slicer input at tt, from the lane bench's tt run in `make test` above, drawn by `doc/plot_eye.py` from that run's folder (`build/signoff/lane/spec/lane/tt`).

## Running it

Two commands, from a clone:

```
make setup lane     # installs the Python packages, then trains the logic on the model and runs the whole lane at tt
make test           # unit tests, then signoff run on every configuration in signoff/
```

`.ci/run` runs `make setup` and `make test` in a clean tree. Block benches run one at a time with `signoff sim signoff/lane.toml BENCH --corner tt`, where BENCH is a `[[bench]]` name in `signoff/lane.toml`. `make cases` regenerates the logic bench's block figures (`tests/cases/blocks_*.json`) from the model bench at tt, ss and ff.

## Sign-off

The project needs `signoff`, the sign-off tool installed on this machine (`signoff help`). `make test` runs `signoff run` on `signoff/lane.toml`, which includes the locked limits in `signoff/lane.limits.toml`. Its last line is the verdict, and only SIGNOFF PASS is signed off. Today it ends SIGNOFF OPEN: every row not met and every part of the specification not built yet stands in `signoff/pending` with its reason, and CI prints that list.

## Tools and packages

ngspice 45, Icarus Verilog 13, Verilator, Yosys (with `read_slang` built in), signoff and Python 3.11 come with the machine, and `.ci/run` stops if one is missing. `requirements.txt` holds what the Python code imports (numpy, matplotlib, pytest and cocotb 2.1).

## Repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per leaf block, with the reason for each size beside the device |
| `lane/` | the lane top (`rx_front`, `rx_lane`) and the channel netlist generator |
| `benches/` | block benches (plain ngspice decks), the block runs for the model, the model and lane bench and its measurement code |
| `model/` | the channel model, the pulse response and the bit-by-bit link model with its analog side for the logic bench |
| `rtl/` | the control logic `rx_ctrl` in SystemVerilog |
| `tb/` | the logic's cocotb bench on the model, the training runner and the Icarus reset test |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | unit tests, and in `cases/` the block figures of tt, ss and ff for the logic bench |
| `doc/` | interfaces, registers, datasheet, design notes, design review, crossed corners, failure notes and figures |
