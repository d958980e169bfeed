Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the specification and the plan. They worked concrete cases by reading and arithmetic. Each finding below was accepted, the plan was fixed, and the fix and its covering test or run are listed. "Not covered yet" means the part that carries the fix is not built, and the item stands on ``signoff/pending``.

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
     - ``rx_term`` and ``term_replica`` benches at tt (balance code). Not covered yet at ss and ff: the termination bench with ±15 mV comparator offset, and the logic bench.
   * - R2
     - Both trips are the first code past balance, so rounding the mean up loaded 0 to 1.5 LSB high, and Rdiff reached 94.7 Ω at ff.
     - serious
     - Load ``(trip_a + trip_b) >> 1``.
     - Not covered yet: logic bench cases with trips 6 and 11 in both orders.
   * - R3
     - With the far end transmitting, a shunt short at the pads left 15 to 63 mV of PRBS at the CTLE, and the offset count was flat over the trim range.
     - serious
     - ``cal`` opens series transmission gates between the pads and the CTLE gates and ties the gates to VCM.
     - Row ``ctle_cal_residual`` (``ctle_cal`` bench, residual at the CTLE output with ``cal`` set and PRBS at the pads, at most 1 mV).
   * - R4
     - An offset beyond the trim range or a stuck slicer gives 0 or 256 at every code, and a nearest-50% search kept an end code silently.
     - serious
     - Accept only a clean crossing. All-0 or all-256 loads the end code and sets the fail bit. Any other shape retries once.
     - Not covered yet: logic bench cases with a stuck slicer and a 50 mV offset.
   * - R5
     - rx_vcm charges 200 nF of board coupling with τ of about 2 ms, and offset calibration started with VCM far from its value.
     - serious
     - A settle wait after ``en`` (register, reset value from the rx_vcm bench at ss).
     - ``rx_vcm`` bench from discharged and charged capacitors at tt. Not covered yet at ss, nor the logic's wait.
   * - R6
     - The monitor DAC alone reached 97 mV, so the outer edges at ±(h1 + m) were clipped and the register read 37 mV for a 50 mV eye.
     - serious
     - mon_dac adds ±h1 from a copy of the tap DAC cells, and the scan runs one previous-bit class at a time. An edge at code 0 or 127 is flagged as not found.
     - Rows ``monitor_h1_plus`` and ``monitor_h1_minus`` (``mon_dac`` bench, h1 copy against tap_dac within 3%). Not covered yet: the scan in the logic bench.
   * - R7
     - ngspice is silent in transient, so a noisy model compared with the transistor deck was 37.5% apart by the plan's own budget.
     - serious
     - The agreement row uses a model run with noise and jitter off and the same codes, phase and bits.
     - Not covered yet: the link model. The lane bench prints the transistor side (``sampling_margin_mv``).
   * - R8
     - The poly moves 3.5% from 25 to 85 °C after one calibration, with the replica off.
     - serious in use
     - Periodic recalibration in mission (100 ms default), at most one LSB a run.
     - Not covered yet: the logic and the termination bench.
   * - R9
     - The self-synchronising PRBS7 checker locks on all-zero data.
     - minor
     - A run of more than 7 equal bits counts as an error and blocks lock.
     - Not covered yet: the logic bench.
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
     - Not covered yet: the slicer offset bench.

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
     - ``deser`` bench (setup and hold of ``q`` around the rising ``clk_word``). The lane bench reads the words on the rising edge. Not covered yet: the logic and its flow.
   * - M2
     - At the 125 MHz core clock the scan sees every other 8-bit word, so for ``mon[0]`` the previous bit is nine bits back. About one sample in eight lands in the wrong class, and the margin is under-read by 2·h1.
     - serious (as read)
     - ``mon`` goes through the 8:16 gearbox with the data, and the scan takes the previous bit from the same 16-bit word or the last bit of the one before.
     - Not covered yet: the logic bench, with a case where h0 < 2·h1 that fails on any mislabelled word-boundary bit.
   * - M3
     - About 25 ns pass from slicer to counter. After a write of the monitor code, ``h1sign`` or a trim, about 24 samples taken under the old setting are counted under the new one and can make a false edge or move a trim crossing by one code.
     - minor
     - The logic discards a fixed number of core cycles after such a write (the pipeline plus mon_dac settling at ss).
     - Not covered yet: the logic bench, with the latency in the model.
   * - M4
     - The 800 ps budget for 1 GHz stages does not cover the half-cycle paths (``ck180`` flip-flop to ``ck0`` flip-flop, shift to load in ``deser``, falling ``ck0`` to ``clk_word``), which have about 470 ps with 48% duty and 10 ps skew.
     - minor
     - Each half-cycle stage must have clock-to-q plus setup ≤ 400 ps at ss, and falling ``ck0`` to ``clk_word`` at the load pins ≤ 0.4 ns.
     - Not covered yet: no bench measures the half-cycle stages against 400 ps. The lane and the ``dfe_sel`` and ``deser`` rows pass at every corner.
