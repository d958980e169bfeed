# Lane design notes

## Data path

The pads carry 200 fF each (ESD diodes and pad metal) and feed two 50 Ω legs to a centre tap held at VDD/2 by `rx_vcm`. Each leg is a fixed res_high_po branch in parallel with five binary-weighted branches, every branch with an lvt switch at its centre-tap end. One code step adds 1.6% of the nominal conductance, so 31 steps span 50%. The balance code is 15 at tt, and about 28 at ss and 4 at ff, which leaves three codes spare at each end.

The CTLE takes the pads through series transmission gates (about 150 Ω), which open when `cal` is set while the gates are tied to the centre tap. It is one source-degenerated lvt pair with a split tail, 415 Ω poly loads, and switched degeneration resistors and MIM capacitors under the 3-bit boost code. It draws 2.8 mA, and its output sits at 1.21 V.

Five slicers hang on the CTLE output. Each is a StrongARM with an input pair and a threshold pair of equal size, each on its own clocked tail, so the threshold v(thp) − v(thn) is referred one to one to the input over the whole common-mode range. A 5-bit current DAC steers charge between the integrating nodes for trim, and an SR latch holds the decision through the reset phase. E+ and E− fire on `ck0`, O+ and O− on `ck180`, and the monitor on `ck0`. The tap DAC gives h1 to E+ and O+ straight and to E− and O− swapped. The monitor DAC adds ±h1 from a copy of the tap DAC's cells to its own 7-bit threshold.

## DFE selection and retiming

`dfe_sel` merges each mux into a clocked AOI22 latch. The even latch is transparent while `ck0` is high and selects E+ when the last odd decision was 1, and the odd latch does the same on `ck180` from the even one. The loop has to close within one UI: the latest slicer output the even latch still takes arrives 328 ps after the rising `ck0` at tt, against a slicer clock-to-q of 223 to 265 ps. Each decision latch is the master of its first retiming flip-flop, so the even and monitor paths take a slave on `ck180` and a flip-flop on `ck0`, and the odd path a slave on `ck0`. `de`, `do` and `dm` then leave on the same `ck0` edge, and `dm` belongs to the same bit as `de`.

## Clocking and words

`clk_buf` turns the bench's two clocks into rail-to-rail `ck0` and `ck180` (238 ps insertion, 4 ps skew). `clk_div` divides `ck0` by 2 and 4 from its falling edge, so the rising `clk_word` sits 765 ps after a rising `ck0`. Each `deser` shifts at 1 GHz, takes four bits on the rising `clk_word` and passes them out through a latch that opens on the falling edge, so the logic can capture on the rising `clk_word` with 2 ns either side. The word is `data[7:0]` = e0 o0 e1 o1 e2 o2 e3 o3, oldest first, and `mon[i]` is the monitor's sample of `data[2i]`.

## The lane bench

`benches/lane.py` runs through `signoff` at each corner and works in four steps.

1. The termination code is taken from a sweep of the replica against the pin resistor and `cal_ref`, as the code whose RCAL voltage is nearest the reference. The logic's two-pass calibration will replace this.
2. An AC run of the channel, board capacitors, pads, termination and CTLE (with the slicers as load) at each boost code gives the front end's response. `model/pulse.py` turns it into the pulse response of one 40 ps-edged bit and picks the boost code and cursor time with the widest one-tap DFE eye, and the tap code whose measured h1 is nearest.
3. A short run of the whole lane measures the clock buffers' insertion delay, and the bench clocks are then placed so that the slicers sample at the predicted cursor time (eye centre).
4. The whole lane runs on transistors with PRBS7 from the far end: two PWL legs of ±0.4 V behind 50 Ω with 40 ps edges, through the channel and 100 nF board capacitors. The far end idles at its mid level until 2 ns, so the operating point charges the board capacitors to their mean. After 16 bits of settling, 19 words (152 bits) are read on the rising `clk_word` and aligned with PRBS7. The CTLE output is sampled at every slicer clock edge for the DFE-conditioned margin, with the tap DAC's own h1 as the threshold, and the supplies of the counted blocks give the energy.

The whole-lane transient runs with gear integration and a 20 ps maximum step. Trapezoidal integration rang on the clock edges and tripled the Newton iterations. A lane run costs about 15 CPU minutes a corner when three corners run side by side, against the 6 minutes budgeted for it in the architecture (Receiver lane architecture, Budgets). Most of it is the circuit itself (about 4 CPU seconds a simulated ns), and the channel ladder adds a little more.

## Channel

Each leg is a 50 Ω line of 1 m (6.7 ns, εr 4), with copper loss as DC resistance plus a √f term from five parallel R–L cells and dielectric loss (tan δ 0.02) from five series R–C branches, lumped once per six 20 ps segments, and two connectors (0.3 nH, 0.35 pF, 0.3 nH) 5 cm in from each end. The loss is 14.0 dB at 1 GHz. numpy's S21 is the ABCD cascade of the same ladder that `lane/make_channel.py` writes for ngspice, and a unit test holds the ngspice pulse against an inverse FFT of that S21.
