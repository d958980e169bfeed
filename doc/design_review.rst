Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the specification and the plan. They worked concrete cases by reading and arithmetic. Each finding below was accepted, the plan was fixed, and the fix and its covering test or run are listed. "Not covered yet" means the part that carries the fix is not built, and the item stands on ``signoff/pending``. The logic bench cases are the cocotb tests in ``tb/test_cases.py``, run by the ``logic`` bench.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - At ss the poly is ×1.19, the balance code sits near 27 of 31 and RCAL moves only 5.6 mV a code. A comparator offset above 17 to 32 mV gave one pass no flip, and the old fallback to code 16 made the leg 59.5 Ω.
     - serious
     - cal_cmp offset σ ≤ 3 mV. The nominal code keeps three codes spare at each end with ``rpin`` at 396 Ω (ss) and 404 Ω (ff). A pass with no flip takes 32 (or 0), and only two failed passes set the fail flag.
     - Logic bench cases ``comparator_offset_minus_15mv``, ``comparator_offset_zero`` and ``comparator_offset_plus_15mv`` at ss, and ``pin_open`` and ``pin_shorted``. Not covered yet: the termination bench with the comparator offset at ±15 mV on the extracted legs.
   * - R2
     - Both trips are the first code past balance, so rounding the mean up loaded 0 to 1.5 LSB high, and Rdiff reached 94.7 Ω at ff.
     - serious
     - Load ``(trip_a + trip_b) >> 1``.
     - Logic bench cases ``trips_6_then_11`` and ``trips_11_then_6`` (both load 8, trips read back from the TRIPS register).
   * - R3
     - With the far end transmitting, a shunt short at the pads left 15 to 63 mV of PRBS at the CTLE, and the offset count was flat over the trim range.
     - serious
     - ``cal`` opens series transmission gates between the pads and the CTLE gates and ties the gates to VCM.
     - Row ``ctle_cal_residual`` (``ctle_cal`` bench, residual at the CTLE output with ``cal`` set and PRBS at the pads, at most 1 mV).
   * - R4
     - An offset beyond the trim range or a stuck slicer gives 0 or 256 at every code, and a nearest-50% search kept an end code silently.
     - serious
     - Accept only a clean crossing. All-0 or all-256 loads the end code and sets the fail bit. Any other shape retries once.
     - Logic bench cases ``stuck_slicer`` and ``offset_beyond_trim``.
   * - R5
     - rx_vcm charges 200 nF of board coupling with τ of about 2 ms, and offset calibration started with VCM far from its value.
     - serious
     - A settle wait after ``en`` (register, reset value from the rx_vcm bench at ss).
     - ``rx_vcm`` bench from discharged and charged capacitors. The SETTLE register resets to 11 ms (``doc/registers.md``), and the logic bench case ``centre_tap_settling`` shows that offset calibration starts only after the wait.
   * - R6
     - The monitor DAC alone reached 97 mV, so the outer edges at ±(h1 + m) were clipped and the register read 37 mV for a 50 mV eye.
     - serious
     - mon_dac adds ±h1 from a copy of the tap DAC cells, and the scan runs one previous-bit class at a time. An edge at code 0 or 127 is flagged as not found.
     - Rows ``monitor_h1_plus`` and ``monitor_h1_minus`` (``mon_dac`` bench, h1 copy against tap_dac within 3%). The bring-up cases of the logic bench at tt, ss and ff require all four edges found, each at the model's own edge, and row ``margin_scan`` reads the worse side at ss. Both rely on the eye staying inside the monitor's reach, which the CTLE's output shunt sets at about 90 to 105 mV a side (``doc/failures/margin-scan-reach.md``).
   * - R7
     - ngspice is silent in transient, so a noisy model compared with the transistor deck was 37.5% apart by the plan's own budget.
     - serious
     - The agreement row uses a model run with noise and jitter off and the same codes, phase and bits.
     - Row ``model_agreement``: the lane bench compares its ``sampling_margin_mv`` with ``model.link.sampling_margin`` on the logic's codes, the same bits and the measured sampling phase, noise and jitter off.
   * - R8
     - The poly moves 3.5% from 25 to 85 °C after one calibration, with the replica off.
     - serious in use
     - Periodic recalibration in mission (100 ms default), at most one LSB a run.
     - Logic bench case ``recalibration_drift`` (short interval, drifting replica, at most one LSB a run, data error-free), and the eight cases ``recalibration_plus_15mv_drift_up_tt`` to ``recalibration_minus_15mv_drift_down_ss`` (±15 mV of comparator offset, 12 runs of 0.58 % drift up and down at tt and ss, final code within one LSB of a full calibration). ``make drift`` (the ``term_legs`` bench on the drawn legs at tt, −20 °C and 105 °C): balanced at code 14 (100.36 Ω) cold, the same code reads 107.28 Ω hot, and the hot balance is code 19. At one LSB a run that takes at least five recalibration runs (0.5 s at the default interval). This held only once the mission run was rebuilt (E1): before that a comparator offset stopped the code short of balance. The calibration itself was not run at the two temperatures.
   * - R9
     - The self-synchronising PRBS7 checker locks on all-zero data.
     - minor
     - A run of more than 7 equal bits counts as an error and blocks lock.
     - Logic bench case ``all_zero_data`` (no lock, errors counted).
   * - R10
     - The replica's fixed branch was always on, drawing 1.9 mA in mission.
     - minor
     - Every replica switch follows ``en``.
     - Row ``replica_off_current`` (``term_replica`` bench, current with ``en`` low).
   * - R11
     - The replica ratio budget had no sizing, while replica switches carry DC and the legs' do not.
     - minor
     - Switch share ≤ 6% at ss, enough parallel units for 0.3% head σ.
     - Row ``replica_ratio`` (``rx_term`` bench, replica-to-leg ratio error within 1%).
   * - R12
     - An NMOS CTLE with its input common mode at 0.9 V leaves its tail near triode at slow corners, and here the centre tap is 0.855 V at ss.
     - serious
     - lvt input devices and wide lvt split-tail sinks, each pair and tail device at least 50 mV above Vdsat.
     - Row ``ctle_headroom`` (``ctle_op`` bench, ``headroom_mv`` at least 50 mV at every corner).

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The monitor slicer fed its deserialiser straight, while the even data waited in ``dfe_sel`` for the odd decision. ``mon[i]`` then belonged to the even bit after ``data[2i]``, about half the samples disagreed at every code and the scan found no edge.
     - serious
     - ``dfe_sel`` takes the monitor's ``mp`` through exactly the even path's stages (a latch transparent on ``ck0`` high, a slave latch on ``ck180`` that makes it a flip-flop, then a flip-flop on ``ck0``) and gives ``dm``. ``de``, ``do`` and ``dm`` leave on the same ``ck0`` edge.
     - Row ``monitor_alignment``: the lane bench compares ``mon[i]`` with ``data[2i]`` where the bit before is 1 (monitor at +h1), and no bit may disagree.
   * - S2
     - The trim search by ``alterparam`` calls ``reset``, which can draw the kit's mismatch again at every code, so a search over 32 different slicers reports a small residual although the trim corrected nothing.
     - serious
     - The slicer offset bench must hold one sample's devices while only the code moves. Its trim pins are sources changed with ``alter``, and the first code is measured again at the end and must give the same offset.
     - Row ``slicer_offset`` (``slicer_offset`` bench, 20 mismatch samples a corner). Its trim pins are sources changed with ``alter``, and the run fails unless code 16 measured again at the end gives the same switching point within 0.5 mV.

Review of the monitor retiming
------------------------------

The fix to S1 changed ``dfe_sel`` and the interface to the logic, so it was reviewed on its own, by reading and arithmetic, against the specification and the changed plan. Alignment of ``mon`` with ``data``, the DFE loop, start-up from any divider state and the energy of the added stages all held.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - The deserialisers load on the rising ``clk_word``. Capture in the logic on that same edge, behind a clock tree of 0.2 to 0.35 ns at ff, falls inside the window where ``q`` moves, so a bit can take either word and ``mon`` can slip four even bits again.
     - serious
     - Capture and change sit on opposite edges. The deserialiser's outputs change on the falling ``clk_word`` through an output latch, and the logic captures all twelve bits in one register on the rising edge, with input delays from the deser bench in the flow's constraints.
     - ``deser`` bench (setup and hold of ``q`` around the rising ``clk_word``). The lane bench reads the words on the rising edge, and the logic's gearbox captures on it. Not covered yet: the flow's input constraints.
   * - M2
     - At the 125 MHz core clock the scan sees every other 8-bit word, so for ``mon[0]`` the previous bit is nine bits back. About one sample in eight lands in the wrong class, and the margin is under-read by 2·h1.
     - serious (as read)
     - ``mon`` goes through the 8:16 gearbox with the data, and the scan takes the previous bit from the same 16-bit word or the last bit of the one before.
     - Logic bench case ``word_boundary_class`` (cursors with h0 < 2·h1, the scan's edges must match them).
   * - M3
     - About 25 ns pass from slicer to counter. After a write of the monitor code, ``h1sign`` or a trim, about 24 samples taken under the old setting are counted under the new one and can make a false edge or move a trim crossing by one code.
     - minor
     - The logic discards a fixed number of core cycles after such a write (the pipeline plus mon_dac settling at ss).
     - Logic bench case ``writes_during_scan``, with the model's three-word latency in the bench's driver.
   * - M4
     - The 800 ps budget for 1 GHz stages does not cover the half-cycle paths (``ck180`` flip-flop to ``ck0`` flip-flop, shift to load in ``deser``, falling ``ck0`` to ``clk_word``), which have about 470 ps with 48% duty and 10 ps skew.
     - minor
     - Each half-cycle stage must have clock-to-q plus setup ≤ 400 ps at ss, and falling ``ck0`` to ``clk_word`` at the load pins ≤ 0.4 ns.
     - Rows ``half_cycle_dfe``, ``half_cycle_deser_load``, ``half_cycle_word_clock`` and ``word_clock_delay`` (``half_cycle`` bench, every corner).

Review of the first lane
------------------------

Held on the landed lane by reading its netlists and re-running its lane, slicer and ``dfe_sel`` benches at tt, ss and ff. The fixes are in the cells and benches named below.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - C1
     - The slicer's clock-to-q at ss was 291 ps at 10 mV and 351 ps at 1 mV, while ``dfe_sel`` took a slicer output only up to 255 ps after ``ck0``. Every decision under a few tens of mV was taken from the previous cycle.
     - serious
     - ``dfe_sel``'s decision latches run on ``ck0`` and ``ck180`` delayed by two matched inverters (about 170 ps at ss), while its slaves stay on the clocks. The slicer's output inverters are skewed toward the timed edge (313 ps at 1 mV at ss).
     - Rows ``dfe_loop_selection`` and ``dfe_loop_slack_search`` (``dfe_loop`` bench: the real slicers into the real ``dfe_sel`` with bits 1 and 2 mV past each slicer's switching point found in place, no wrong selection at any corner, 87 ps of loop slack at ss).
   * - C2
     - Slicer hysteresis of 5.9 mV at ss.
     - minor
     - The 1 µm reset pfets on the latch nodes left them 15 mV apart at the next rising clock at ss. They are now 2 µm, and the model carries each corner's hysteresis and resolving limit from its block runs (``benches/blocks.py``).
     - ``slicer`` bench (0.07 mV at ss); the model's block figures.
   * - C3
     - The half-cycle stages of M4 had no bench.
     - minor
     - Measured, no change needed (worst 362 ps at ss, the shift-to-load step).
     - Rows ``half_cycle_dfe``, ``half_cycle_deser_load``, ``half_cycle_word_clock`` and ``word_clock_delay``.
   * - C4
     - A lane corner cost about 15 CPU minutes, and the model, cocotb and mismatch runs come on top.
     - minor
     - The lane transient runs on KLU at every corner. It had stopped at ss and ff because the clock sources' delays, rounded to four digits, put ck180's rising edge 20 to 30 fs before ck0's falling one; they are now written in full (``doc/failures/lane-klu-timestep.md``), and the sparse solver stays only as a fallback. ``make test`` took 17 minutes 23 seconds on 8 cores in the clean-clone run of the commit with the CTLE's output shunt, 17 minutes 34 seconds once the termination bench was added, 20 minutes 30 seconds with the gate resistors, and 22 minutes 32 seconds in the last run.
     - The stretch row ``lane_cpu`` prints the transient's CPU time at tt (367, 356, 434 and 495 s in four clean-clone runs against an aim of 360 s); the README states the wall time of the test command.
   * - C5
     - The legs' off-branch capacitance is 241 fF at tt against 30 fF.
     - serious for return loss
     - A change of the leg topology, which is an architecture change and gets its own review before design.
     - ``term_added_capacitance`` stands on ``signoff/pending`` after three recorded attempts. A first changed plan for the leg was reviewed (below) and does not hold. Gate resistors on the switches, and then switches in a deep n-well with their body at the centre tap (reviewed below), took the capacitance to 173, 73 and 241 fF at tt, ss and ff on the schematic. The resistor bodies alone give 59 to 77 fF (D2), so the row is out of reach for this leg. The ``termination`` bench reads 19.85 dB of return loss at ff on the schematic with these switches (18.02 dB as first drawn).

Review of a changed termination leg
-----------------------------------

The plan under review kept the leg's conductance-switched branches with their lvt switches at the centre tap, and raised every switch's share of its branch from 3.2% at tt (5.4% at ss, 2% at ff) to 15% at every corner. The switches would be sized for 15% at ss, 105 °C and 1.71 V with their gates at the supply, about 0.4 of today's width, and a new block ``term_gate`` would hold the share at 15% elsewhere by driving every switch gate and code driver from a regulated level ``von``, set by a reference switch against a reference poly resistor. The replica would keep its strings of eight and switches of one eighth, with its gates on ``von`` and its switches widened to make up for their 135 mV of DC drop. The argument was that the off branches add C_off ≈ τ·G_off/s to each input (τ the switch's R_on·C_off, about 1.4 ps at tt, G_off the conductance switched off at balance), so a larger share cuts it, while a share held constant takes nothing from the trim range. The plan expected about 100, 55 and 165 fF per input at tt, ss and ff, still above the 30 fF row.

One reviewer new to the plan was given only the specification and the plan. The reviewer read the kit's model files, ran single-device ngspice decks of the lvt nfet and the high-resistance poly, and worked the rest by arithmetic. No project circuit was simulated. Most findings come from one cause. With its source at 0.9 V and its body at ground, the lvt switch has only about 0.1 V of gate overdrive at 1.71 V, where the plan had assumed 0.5 V.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix asked for
     - Run or row that would cover it
   * - L1
     - At 1.71 V the switch sees V_GS = 0.81 V. R_on·W is 9.4 kΩ·µm at ss and 105 °C (the plan used 5.2) and 13.4 kΩ·µm at ss and −20 °C, so the weakest corner is ss and cold. There ``von`` would have to be 1.737 V, above the supply, the share clips at 20.8% and the leg reads 7.5% high at the same code. At ss and 105 °C a ``von`` 20, 50 or 100 mV short of the supply puts the leg 3, 10 or 31% high.
     - serious
     - Size the switches at ss, −20 °C and 1.71 V (1.42 times wider), and require ``von`` within 5 mV of the supply at full load.
     - R_on at ss, −20 °C and 1.71 V; ``von`` against the supply at ss at both temperatures.
   * - L2
     - With the pin resistor at 396 Ω at ss and 404 Ω at ff, the trim must span 1.463 where codes 3 to 28 give 1.500. The replica, reference and share errors at both ends raise the need to 1.519, a code short. At ss and −20 °C the clipped share of L1 alone needs code 30.6. The kit's ss and ff libraries load typical poly, so a bench at ss does not reach the plan's poly extremes.
     - serious
     - Fix L1, then widen the span until three codes hold at each end with every error, and pair the poly's extremes with the transistor corners in the bench.
     - Balance code between 3 and 28 at ss, −20 °C, 1.71 V, 396 Ω and at ff, −20 °C, 1.89 V, 404 Ω, poly at its extremes.
   * - L3
     - At 135 mV of DC the replica's switch reads 50 to 140% above its R_on at 0 V over the corners (the plan assumed 13%), and its source sits at the RCAL node rather than at 0.9 V. Solved against eight legs, the ratio error is −3.7 to +86%, against 1%. Tying the body to the source does not rescue it.
     - serious
     - A switch that carries DC must keep a share of about 5% or less, or the replica's poly must be sensed by Kelvin taps with switches ten times wider and the legs' share budgeted apart in the DC row.
     - term_replica against eight legs at tt, ss and ff, −20 and 105 °C, 1.71 and 1.89 V, limit 1%.
   * - L4
     - With ±30 mV on the switch, R_on moves by −26 to +21% (the plan said 3%). The single-ended leg at ±200 mV reads 58.5 and 50.6 Ω against 53.8 Ω at ss and −20 °C. Differentially the even order cancels, and HD3 is −47 dBc at ss and −20 °C. Rectification shifts the pads' common mode by about 13 mV.
     - minor
     - Correct the figures, and carry the common-mode shift into the CTLE's input range.
     - Leg DC sweep of ±200 mV at ss, −20 °C, 1.71 V.
   * - L5
     - Sized at the plan's own corner the switches are 0.65 of today's width, or 0.95 with the L1 sizing, not 0.4. At ff with 27 LSB off the legs add 219 to 274 fF, or 305 to 383 fF with the L1 sizing, so the return loss at 1 GHz falls to 18.5 to 17.6 dB with 200 fF of pad and 230 fF of CTLE input. For 18 dB the legs may add at most 347 fF a side, for 1 dB of room 259 fF.
     - serious
     - Take C_off from a device AC deck with the layout's junction areas, with shared drains, and derive the legs' budget from the return-loss row.
     - Return loss at ff with extracted legs; a leg bench for the off-branch capacitance.
   * - L6
     - A reference that drops 15% of the poly's drop gives a share of 13%. A reference switch with its source at ground settles ``von`` at 0.70 V at tt, which leaves the legs off. For ±2% of share the reference may drop only about 3 mV, which allows about 60 µV of amplifier offset.
     - serious
     - State the reference's current, drop and source node (at the centre tap), and give the offset a budget with chopping, auto-zero or a trim.
     - term_gate share at tt, ss and ff, −20 and 105 °C, with a fixed-seed mismatch run, limit ±2%.
   * - L7
     - ``von`` must sit within 113 mV of the supply at tt and at the supply at ss, so the amplifier needs a pfet output stage. Its load is the gates of every on switch, 3 to 5 pF.
     - minor
     - Choose the topology and its compensation for 3 to 6 pF, pull ``von`` down in power-down, and bring up the centre tap before ``term_gate``.
     - Step and start-up bench of term_gate with its load, phase margin at least 45°.
   * - L8
     - A code step from 15 to 16 switches on the 16-LSB branch, about 1 pF of gates, and draws about 1.7 pC from ``von``. Against about 3.5 pF of gates already on, ``von`` droops by about 0.38 V, and every on switch nearly opens for tens of ns while data flow.
     - serious
     - Decouple ``von`` and give the drivers a stiff supply, or allow only unit steps in mission.
     - Transient of the legs and term_gate through 15 to 16 and back, leg within 1% after a stated time.
   * - L9
     - The plan's replica switches follow ``en``, which also keeps the legs on, so the replica would draw 2.25 mA in mission against the specification's power-down after calibration. Off leakage holds.
     - serious, easy
     - Give the replica its own enable, released after calibration.
     - Supply current in mission with the replica off.
   * - L10
     - The DC budget of 4.6% plus 0.3% for the share leaves 0.1% of the 5% row, and the replica's 1% line is not met (L3).
     - serious
     - Rebuild the budget once L3 is fixed, with at least 0.5% of room.
     - DC termination at tt, ss and ff, −20 and 105 °C.
   * - L11
     - Checked and holding: the kit's poly spread lies inside the plan's ×1.19 and ×0.83, the legs add about 50 fF at ss, the return loss at 50 MHz is 32.7 dB, code drivers on ``von`` work, and off leakage is small.
     - none
     - None.
     - Covered by the rows above.

The plan does not hold, so the leg is unchanged and its redesign waits for a plan that answers L1 to L10. The review points at what that plan must face. A centre-tap lvt switch has little overdrive at 1.71 V, so its share cannot be raised without a gate drive above the supply, and a switch that carries DC cannot take a large share and still track. The 30 fF row stays as it is. The ``termination`` bench read 18.02 dB of return loss at ff on the legs as they were. Gate resistors on the leg switches have since raised it to 18.66 dB, and any capacitance that the extracted legs add at ff comes out of that room.

Review of the deep n-well switches
----------------------------------

The leg keeps its branches and its switches at the centre tap, but every switch of both legs now sits in one deep n-well whose p-well is the centre tap, so its body is at its source, and each switch is half as wide (2 µm fingers). The replica's switches sit in their own deep n-well with the p-well at ``mid``. The change was first simulated on the cells with the ``rx_term`` bench, and this review was held before the layout was finished. One reviewer new to it was given only the specification and the changed plan, and ran single-device and single-branch ngspice decks with the kit's models, with the resistor corners set apart from the transistor corners.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Run or row that covers it
   * - D1
     - The replica ratio is +1.24 % at ss, 1.71 V and −20 °C with the replica's switches 8 % wider than an eighth. Its fixed-branch switch carries 1.41 mA with 77.9 mV across it and reads 55.2 Ω where 44.2 Ω would track.
     - serious
     - Replica switches 12 % wider than an eighth. The ``rx_term`` bench then reads −0.21, −0.12 and −0.21 % at tt, ss and ff, +0.41 % at ss, 1.71 V and −20 °C, and −0.27 % at ff, 1.71 V and 105 °C.
     - ``replica_ratio`` in ``lane.toml`` and ``replica_ratio_cold`` in ``crossed.toml``.
   * - D2
     - The added capacitance per input at the calibrated code is 104 to 263 fF over five corners against 30 fF. The resistor bodies alone give 59 to 77 fF, so 30 fF can't be met even with ideal switches.
     - serious
     - None in this leg. The return-loss row that the budget protects holds (21.7 dB worst in the review's decks, 19.85 dB at ff in the ``termination`` bench). ``term_added_capacitance`` stays on the pending list with three recorded attempts.
     - ``term_added_capacitance`` and ``return_loss``.
   * - D3
     - The trim step is 1.89 to 1.92 % at the ff codes (4 to 6) and 2.08 % at code 0, against the plan's 1.6 %. The conductance trim steps by 0.5 / (24 + code/2) units.
     - minor
     - The datasheet gives the step range of the extracted legs at every corner. The DC termination holds (worst leg −3.0 % at ss and −20 °C before D1's fix, −1.9 % after).
     - ``term_legs`` prints the largest and smallest step.

Cases that held: the trim reaches 50 Ω with 2 to 3 codes spare at ss and 5 to 6 at ff; the leg's resistance moves by at most 0.7 % over ±200 mV of swing; an off drain sees at most 0.1 V of forward bias from the signal; at start-up with the centre tap ramping, the bit-4 drain is up to 0.46 V forward against the p-well for about 10 µs (8.5 µA, and the kit has no model of the parasitic npn, so its current was not simulated); the replica with its enable low draws 0.47 to 0.67 µA at ff and 105 °C; the p-well to deep n-well capacitance puts about 0.6 pF from the centre tap to the supply. The reviewer also found that ``m=`` on a res_high_po instance divides its resistance but not its parasitic capacitance; no cell of the lane uses ``m`` on a resistor.

Review of the built lane
------------------------

This review was held on the landed lane by reading its netlists, RTL, model and benches, re-running the whole CI in a clean clone and running held-out cases in scratch copies. Each finding is listed with the case, row or run that now covers it. E5 and E6 are mended by the CTLE's resize, the DACs' common-mode servo and the monitor's ×2 range.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Case, row or run that covers it
   * - E1
     - A mission run summed the flipped decisions of both swap states at one code, so any code within the comparator's offset of balance read 8 of 16 and was held. With +15 mV and the replica drifting 0.5 % a run the code stopped at 19 where a full calibration loads 22 (tt), and at 25 against 22 at ss (95.6 Ω).
     - serious
     - A mission run searches each pass's trip on its own, one code at a time from the present code and at most four codes either way, with the full sweep's settle and majority, and steps one LSB toward ``(trip_a + trip_b) >> 1``.
     - Logic bench cases ``recalibration_plus_15mv_drift_up_tt``, ``_down_tt``, ``recalibration_minus_15mv_drift_up_tt``, ``_down_tt`` and the same four at ss (final code within one LSB of a full calibration after 12 runs), and ``recalibration_far_from_balance``. With the old mission run the cases stop at 19 against 21 (tt) and 26 against 23 (ss).
   * - E2
     - SETTLE reset to 1343 units (11.0 ms), the typical corner's settling. ``rx_vcm`` settles in 12.8 ms at ss from discharged capacitors, and a cold start at ss began offset calibration 18 mV off and set every fail flag.
     - serious
     - SETTLE resets to 1900 units (15.56 ms), 22 % over the ``rx_vcm`` bench's 12.75 ms at ss from discharged capacitors.
     - Logic bench case ``cold_start_ss`` (reset values only, the model's own settling at ss): offset calibration starts 3.7 mV from the target, no flag. With 1343 the case starts 18.2 mV off and sets every fail flag.
   * - E3
     - The model's five slicers shared one offset, so every trim landed on 16, the reset value, and a dropped trim load passed every case. With distinct offsets a tie between two codes loaded the lower one.
     - serious
     - The model bench draws each slicer's offset from the ``slicer_offset`` bench's untrimmed spread at its corner (10.9, 10.9 and 10.7 mV rms over 200 samples). A tie cannot be broken from the counts: with the line isolated the slicers see 0.25 to 0.35 mV rms against trim steps of 2.9 to 4.0 mV, so one code reads all ones and the next none, and the tap DAC's step (4.3 to 5.4 mV) is coarser than a trim step. The lower code is still loaded on a tie.
     - Logic bench cases ``distinct_offsets_tt``, ``_ss`` and ``_ff`` (every trim and MON_ZERO against the code nearest zero); the tt and ss cases are listed misses, each a tie loaded one code from the nearest. ``tb/ties.py`` prints the share of offsets that tie at each corner. The model bench at ss loads trims 15, 17, 14 and 17 with the monitor's zero at 62.
   * - E4
     - The lane's ``h1_mv`` was the tap DAC's output at code 0, printed as the first post-cursor, and the tap was 0 at every corner.
     - serious
     - The lane bench prints the channel's h1 from its waveform (``channel_h1_mv``), the model's pulse h1 at the same boost (``model_pulse_h1_mv``), the DAC's own figure (``tap_dac_h1_mv``) and the margin at zero thresholds beside the DFE-conditioned one. Proving the DFE on a channel that needs it waits for the long-reach mode.
     - ``lane`` bench figures at every corner (at tt: channel −6.49 mV, model −2.89 mV, DAC 0.07 mV). Not covered yet: the DFE on the long-reach channel.
   * - E5
     - The tap and monitor DACs sit at 1.019 V against the CTLE's 1.158 V at ss, so a slicer switches at 91.6 mV for a 106 mV threshold.
     - serious
     - Both DACs servo their output common mode to the CTLE's 0.68·VDD reference (``cmref``), read on gates only. A slicer-and-DAC bench measures the switching point at the slicer against the code over the whole range, and the model's block runs measure their thresholds the same way.
     - Rows ``tap_dac_common_mode``, ``monitor_dac_common_mode`` (and their ``_low`` rows), ``tap_threshold_at_slicer``, ``monitor_threshold_at_slicer`` and ``threshold_searches`` at every corner. With the DACs behind a copy of the CTLE's output network the monitor's row holds in both ranges at every corner. The tap's row is missed at ss (−7.53 %, a second switching point at codes 30 and 31) and stands on ``signoff/pending``.
   * - E6
     - A 255 Ω shunt across the CTLE's 415 Ω loads gives −4 to −11 dB at DC, and the eye at the slicers is 99 mV at ss.
     - serious
     - The CTLE runs at about half the current with 840 Ω loads, a 1.2 kΩ shunt and its degeneration rescaled (B1). The monitor DAC gains a ×2 range under a register bit, so the scan reaches the larger eye.
     - Rows ``energy_resized`` (tt), ``sampling_margin_slow`` (ss), ``scan_edges_found`` and ``ctle_peak`` at every corner. ``ctle_peak`` is missed at tt and ff and stands on ``signoff/pending``.
   * - E7
     - A comparator that dies in mission held the code with no flag, and a scan on stuck data completed with no fail flag.
     - minor
     - FLAGS bit 14 (RECAL_STUCK): a mission run whose synchronised ``cmp_q`` reads the same in every decision of both passes holds the code and sets it. FLAGS bit 15 (SCAN_INVALID): a scan that counts while PRBS7 is out of lock, or ends with all four edges not found.
     - Logic bench cases ``recalibration_comparator_stuck_high``, ``recalibration_comparator_stuck_low``, ``scan_on_stuck_data``, ``scan_beyond_reach`` and ``scan_invalid_cleared``.
   * - E8
     - Skew and duty were read only on ``clk_buf``'s bench, whose slicer loads (15 fF) differed from those of the offset and loop benches (33 fF for two, about 35 fF).
     - minor
     - Skew and duty are read from the lane's own ``ck0`` and ``ck180``. Every clock bench loads each slicer with 24.6 fF, the slicer bench's clock-pin charge over VDD at ff (24.1, 23.9 and 24.6 fF at tt, ss and ff).
     - Rows ``lane_clock_skew``, ``lane_clock_duty_ck0`` and ``lane_clock_duty_ck180`` at every corner (at tt: 6.99 ps, 49.74 % and 49.70 %).
   * - E9
     - Some mismatch samples step back at mid-code (−2.5 mV from code 15 to 16 at ff). With the zero inside the step back, the calibration loaded a code two away from the best without a retry.
     - minor
     - The sweep judge watches the code after a crossing and, if it reads above half again, picks again between that code and the one before.
     - Logic bench cases ``trim_step_back_ff`` and ``trim_step_back_ss`` (no retry, within one code of the best), and ``tests/test_sweep_judge.py``.

Review of the constant-gm CTLE
------------------------------

A second attempt at the ``ctle_peak`` row departed from the resized CTLE of B1. The pair's tail gate came from a constant-gm loop that holds gm against 1/R of a piece of the load poly, the replica loop trimmed only the common mode through an nfet sink on each output, the degeneration capacitors were nfet gate capacitors in place of MIM, the input switches were lvt nfets alone in a deep n-well with the p-well at the centre tap, and the loads, degeneration and shunt were 1.6 times larger (1.29 kΩ loads, 2.0 kΩ shunt, 1.11 mA at tt). On the ``ctle_ac`` bench it put the chosen codes' peaks at 0.833, 1.049 and 1.232 GHz at ss, tt and ff, with every CTLE row met. One reviewer new to it was given only the specification and the changed plan, and ran single-device and small-circuit ngspice decks of their own, with their own pair sizes where the plan gave none, and with the MOS and poly corners paired separately.

.. list-table::
   :header-rows: 1
   :widths: 4 50 10 36

   * - #
     - Case and what was run
     - Verdict
     - What the design must show
   * - C1
     - gm loop operating point over nine MOS and poly corner pairs: gm·R_load 6.8 to 7.8.
     - holds
     - 
   * - C2
     - Mismatch in the gm loop: a 5 mV branch offset moves the pair current 6.7 % at ss, and 30 fixed seeds at tt gave gm·R_load from 4.8 to 8.9, which moves the degeneration pole by −27 to +22 % at code 7.
     - fails
     - The peak within 0.8 to 1.3 GHz over mismatch of the whole loop.
   * - C3
     - At ss, 105 °C and 1.71 V the pair fills 92 to 97 % of the load current. With slow MOS and low poly 15 of 30 seeds left the sinks at zero, and a 55 mV supply droop empties them at nominal, so the common mode falls to 1.06 V.
     - fails
     - Sink current left at ss with low poly, 3σ mismatch and a supply step.
   * - C4
     - Start-up: one crossing from nb = 0 to 1.5 V, but at −20 °C the error at nb = 0 is only 10 to 11 mV, within 2σ of C2's offsets.
     - open
     - ``en`` rising over mismatch seeds at cold, or a start-up path.
   * - C5
     - Stability of both loops, argued only: the sink gates add about 0.5 pF to the common-mode loop's node, and its loop gain moves about 17 times from ss to ff.
     - open
     - Phase margin and settling of both loops at every corner.
   * - C6
     - Tail headroom, argued: the source nodes follow the gates, so long runs take a source to 0 to 0.1 V and the tail into triode.
     - open
     - A large-signal transient at ss with about 800 mVppd.
   * - C7
     - Gate-oxide degeneration capacitor: 1.35 to 1.40 pF over the corners, ±2 % over the source node's swing, about 21 % of it to the substrate.
     - holds
     - 
   * - C8
     - The nfet-only series switch with its body at the centre tap reads 115, 270 and 2370 Ω at 0.7, 0.9 and 1.1 V at ss, so on positive input peaks the gate pole falls to about 0.5 GHz.
     - fails
     - Under about 200 Ω over the input swing at ss.
   * - C9
     - Switch off with the pad below the centre tap: at most 15 nA at 0.4 V below, 17 µA at 0.6 V below (ff). Power sequencing with vdd under the centre tap not run.
     - holds
     - 
   * - C10
     - Return loss from the switch and an assumed pair: about 150 fF a pad with Miller, about 24 dB at 1 GHz on the reviewer's pad budget.
     - holds
     - 
   * - C11
     - The plan stated no common-mode window for the slicers or start-up time against which to check the output common mode.
     - open
     - The window and the time-out named in the plan.
   * - C12
     - Fixing gm·R leaves the RC time constants scaling with the poly (1.13 to 1.54 kΩ over the poly extremes), so the peak still moves about 1.36 times over the corners before C2.
     - open
     - The peak at all four MOS and poly pairings.

The plan does not hold, so the resized CTLE of B1 stays in the lane and ``ctle_peak`` stays on ``signoff/pending`` with this attempt recorded in ``doc/attempts/``.

Review of the lean constant-gm CTLE
-----------------------------------

The third attempt at ``ctle_peak`` answered C2 to C8 above on the cell itself and brought its current to 1.50 mA at tt by running the gm loop's 32-finger branch at an eighth of a side behind 3.5 kΩ of load poly, with 1.0 kΩ loads, a 3.1 kΩ shunt and a pfet beside each deep n-well input nfet. One reviewer new to it was given only the specification and the changed plan with the proposed cell. They ran their own decks with the kit's corner models, the MOS and poly corners paired both ways, the temperatures swapped, 30 mismatch seeds, supply steps and an 800 mVppd PRBS, with their own 200-section channel and 30 fF of assumed slicer gates a side.

.. list-table::
   :header-rows: 1
   :widths: 4 50 10 36

   * - #
     - Case and what was run
     - Verdict
     - What the design must show
   * - R1
     - Peaks at the expected codes over nine corner pairings: tt 1.072, ss 0.851, ff 1.259 GHz, ss devices with low poly 1.047, ff devices with high poly 0.977. gm·R_load 5.54 to 5.79.
     - holds
     - 
   * - R2
     - The peak against the slicer load: with 65 fF alone ff's code peaks at 1.413 GHz, with 8 µm slicer gates ss's at 0.776 GHz.
     - open
     - The peak on the slicers' real input load. The ``ctle_ac`` bench now carries the five slicers and the route, and there the cell peaks at 1.03, 1.32 and 1.59 GHz (clocks low), so it misses the row.
   * - R3
     - Supply current 1.513 mA at tt (1.533 mA with ``ib``), inside the energy budget.
     - holds
     - 
   * - R4, R6, R8 to R11, R13 to R15
     - Output common mode over mismatch (mean ± 3σ 1.125 to 1.331 V) and through the channel, pair and tail headroom (at least 75 mV), loop steps, start-up at six corners and over seeds, ±50 mV supply steps, off current, return loss with ideal legs (22.8 dB or more), gm mismatch (σ 3.2 to 5.0 %) and the gate-oxide capacitor (±1.4 %).
     - holds
     - 
   * - R5
     - 800 mVppd PRBS straight at the pads with no channel: the output common mode falls to 0.89 V at ss (1.135 V or more through the channel).
     - open
     - The lane's input always arrives through a lossy channel. An unequalised input at the pads is outside what this CTLE was sized for, and the datasheet states it.
   * - R7
     - The common-mode loop amplifier's tail source sits in triode (Vds − Vdsat −0.05 to −0.08 V) and carries 8.3 to 9.7 µA of its 10 µA.
     - open
     - The loop's offset and supply rejection with it, or a resized source.
   * - R12
     - ``cal`` leak with 800 mVppd straight at the pads: 1.06 to 1.43 mV peak-to-peak, spikes at the edges; 0.1 mV through the channel.
     - open
     - Whether the 1 mV budget is an amplitude or peak-to-peak, for which input.

The plan holds in mission on the reviewer's load, but R2 was found to decide the row. On the lane's own slicer load the cell misses the window at tt and ff, so it did not enter the lane and ``ctle_peak`` stands out of reach after three recorded attempts (``doc/attempts/ctle_peak-3-lean-gm-loop.md``). R5, R7 and R12 are left open with it.

Review of the next-stage plan
-----------------------------

The plan's section "Beyond the specification" was reviewed before its design work by one reviewer new to it, given the specification and that section. The findings and what now covers each are below. B1 and B2 are the CTLE's resize and the thresholds' common mode (E5 and E6 above); B3 to B5 are the long-reach mode and the logic's own choice of boost and tap.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Case, row or run that covers it
   * - B1
     - Removing the CTLE's shunt outright put the peak at 0.56 to 0.76 GHz at ss and the eye at about 365 mV a side, past any monitor range.
     - high
     - Half the current, 840 Ω loads and a 1.2 kΩ shunt.
     - ``energy_resized`` (4.62 pJ/bit at tt), ``sampling_margin_slow`` at ss, ``scan_edges_found``. The peak row ``ctle_peak`` is out of reach after three recorded attempts.
   * - B2
     - The DACs' poly-set common mode put every threshold at 0.83 to 0.86 of its value at the slicer at ss.
     - high
     - Both DACs servo their common mode to the CTLE's 0.68·VDD reference, and the switching point is characterised on a slicer-and-DAC bench.
     - ``tap_threshold_at_slicer`` and ``monitor_threshold_at_slicer`` at every corner (``threshold`` bench), the four DAC common-mode rows.
   * - B3
     - A length judged on the scan at ss left −8 mV at 1e-12, and ff has the least margin at long reach.
     - high
     - The length is the longest whose estimate at 1e-12 (2 mV rms, 10 ps rms) leaves 15 mV at the worst corner: 2.0 m, with ff worst at every length from 1.0 to 2.1 m (22.7 mV at 2.0 m, 14.6 mV at 2.1 m). The DFE is shown by its margin against tap 0 and by split decisions on transistors.
     - ``make reach`` (benches/reach.py), ``long_reach_ber_margin`` at ff and ``dfe_worth`` at ss (``model`` bench), the ``lane_long`` rows and the ``dfe_threshold_swap`` fault.
   * - B4
     - A scan-based tap update stalls at tap 0 in a closed eye, where every edge lies within a code or two of the monitor's zero.
     - high
     - A coarse tap sweep first, then the boost at that tap, then the refinement; four edges within two codes of zero set CLOSED and are never taken as converged.
     - Logic bench cases ``adapt_long_tt``, ``_ss``, ``_ff`` from tap 0, ``adapt_closed_eye``, and the row ``adapt_margin``.
   * - B5
     - The refinement can cycle between two codes, since the residual carries up to half a monitor step.
     - medium
     - Move only past half a tap LSB plus half a monitor step, stop at the first reversal with the better code, and give up after eight steps with a flag.
     - Logic bench case ``adapt_cycle``.
