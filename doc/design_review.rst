.. ----------------------------------------------------------------------------
.. design_review.rst  findings against the plan and their cover
.. ----------------------------------------------------------------------------

=================================
BEISAR design review
=================================

1 Findings
==========

The plan was reviewed before design by reading and hand calculation, and again
by a second reading of the plan and the specification. Each finding below is
listed with the case that shows it, its severity, the fix taken and the run or
test that covers it. A cover marked *pending* stands in ``signoff/pending``
until the part that carries it is built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Cover
   * - DR1
     - A 128-unit half drawn as one scaled MIM is 107.7 units (97.3 at high
       capacitance), about 5 to 8 LSB of code error after best fit.
     - high
     - Every weight is repeated unit instances (xschem vector instances,
       typed out by ``cdac_sch.py``), each with its own mismatch draw.
     - ``cdac`` bench (``cdac.ratio_err_pct``) at every corner,
       ``ramp5_codes`` at three corners, ``model_sndr`` (59.19 dB worst of
       15 runs, CI of 22f08c9) and ``fault_cdac_weight``.
   * - DR2
     - The top-plate parasitic scales the DAC step, so the range is
       vref times 511/(512+Cp/Cu), below 1.2 V for any Cp.
     - high
     - Top-plate parasitic held near 1% of the array, ramps sample the
       centres of 32 segments of +-1.18 V and print the fitted full scale, and
       the datasheet states the shortfall.
     - ``ramp5.full_scale_v`` at every corner; the model's sine 1 dB below
       its own fitted full scale (``model_sndr``); datasheet section 8.3.
   * - DR3
     - Calibration with vip on both plates starts below threshold at
       vip = 0.3 V and trims at the wrong common mode; the DAC moves during it.
     - high
     - Both switches track in cal, ``calshort`` joins the plates after they
       open, ``clkgen`` waits seven starved stages more before ``clka``, and
       ``sarreg`` holds the drivers.
     - ``calshort`` bench (plate difference at the first ``clka`` that
       ``clkgen`` gives, from +-1.2 V, Design failures, 5.9);
       ``ramp5mm`` calibrates with +-1.1 V on the input in alternate steps.
       The -1.2/0/+1.2 V trim agreement run is pending.
   * - DR4
     - A reversed trim polarity passes every row while the chip trims the
       wrong way.
     - high
     - ``ramp5mm`` applies the calibration algorithm to the transistor
       comparators, and ``beisar_cal`` itself runs through ``d_cosim`` on
       the converter outside CI. The model takes each seed's trip point and
       trim steps from block runs of the drawn pair.
     - ``ramp5_mismatch``; ``fault_trim_polarity`` caught by
       ``trim_direction``; ``make cal-cosim`` (Recorded runs, section 2);
       RV2.
   * - DR5
     - t_set started with the register write and did not follow the
       capacitor corner, leaving the MSB step 1.3 to 1.9 LSB short.
     - medium
     - t_set starts from ``written`` and its starved stages are loaded by MIM
       units.
     - ``ramp5.settle_err_lsb`` (project row) at every corner;
       ``cdac.settle_err_mv``; both passive crossings in Crossing corners, section 2,
       where ss devices with low passives give 0.118 LSB (Design failures, 4.6).
   * - DR6
     - ``done`` and ``d[0]`` come from the same write, so a flip-flop setup
       of 0.35 ns can miss the last bit.
     - medium
     - ``outreg`` loads 0.7 to 1.4 ns after ``done`` (static latches since
       the second phase, Simulation cost, section 1).
     - Every ramp run fails when ``q`` differs from ``d`` at an ``eoc``;
       ``outreg`` bench (``q_ok``).
   * - DR7
     - A current trim's step follows gm/I and doubles from ss cold to ff hot.
     - high
     - Trim devices match the input pair in type and bias; step at most
       1 mV at every corner; input pair of 2 um^2 or more.
     - ``cmp.trim_step_mv`` at every corner, ``comparator_residual``;
       ``make hold-trim`` (Recorded runs, section 1.1), where held trims miss 1.2 mV
       at 125 C (``hold_trim_drift`` in ``signoff/pending``).
   * - DR8
     - The CPU table left out the fault reruns and the drawn block's checks.
     - medium
     - CPU per conversion measured at typical and slow, faults aimed at short
       benches.
     - CPU times in the README, from the run folders of the CI run of
       22f08c9 (116.8 CPU-minutes in all, faults included).
   * - DR9
     - The first conversion after power-up has no switch drive.
     - medium
     - Every bench starts with one hold phase and one uncounted conversion.
     - All ramp benches, which now start in track with the first conversion
       uncounted (Simulation cost, section 3); ``beisar_cal`` ignores two
       conversions, and ``cal_tb`` loses four conversions in a search and
       stops ``eoc`` for good in every case.

2 Second reading
================

Five further cases were found by reading the plan and the specification.
Each is entered here with the result of the shortest run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Cover
   * - SR1
     - With vip = vin both outputs of a comparator can dip, and a register
       cell written directly by both rails holds both, giving an MSB step of
       zero and a code near 256 or 768.
     - high
     - The comparator outputs follow inverters whose threshold sits well
       below vdd/2, and each ``sarreg`` cell discharges a rail only through
       the other rail's node, so the first rail down locks the other out.
     - ``trip`` bench: comparator A and cell 9 at the trip point found to
       0.3 uV and 1 uV either side, at every corner; ``trip.double_write``
       is 0 everywhere (project row ``trip_single_rail``).
   * - SR2
     - Calibration is only tested at zero input, while ``calshort`` near
       0.9 V has little gate drive at ss, 1.62 V and -40 C.
     - high
     - ``calshort`` uses low-threshold devices; ``ramp5mm`` calibrates with a
       near-full-scale input of alternating sign.
     - ``calshort`` bench (``resid_uv``) at every corner; ``ramp5mm``.
   * - SR3
     - ``eoc`` cleared by the ``clks`` rising edge on which a calibration
       block samples it.
     - medium
     - ``eoc`` is held until ``clks`` falls (``outreg`` reset by
       ``clks`` or ``done``), as the port table states.
     - ``outreg`` bench (``eoc_hold_ok``); ``cal_flow``, whose constraints
       let ``eoc`` change only from the falling edge of ``clks``.
   * - SR4
     - With 0.4 mV rms of noise a one-conversion-a-bit trim search ends one
       code low for about 2% of comparators.
     - medium
     - ``beisar_cal`` decides each trim bit by 45 signs of nine conversions
       and rounds the found code with 18 conversions at each of two codes.
     - ``cal_tb`` with the extracted noise and 0.5 mV rms, each residual at
       most 0.57 mV over 208 cases.
   * - SR5
     - A decision time that ends at the first common dip through vdd/2
       reads 1.5 ns for a comparator that decides at 3 ns.
     - medium
     - ``cmp`` ends the decision only when one output has risen past vdd/2
       and the other latch node has recovered above vdd/2.
     - ``cmp.t_dec_ns``.

3 Changes since the plan
========================

Building the first converter changed the plan in seven places: active-high
comparator outputs after low-threshold inverters, the dual-rail register cell
with its lockout and a ``written`` that toggles once per bit, the start, short
and comparator-clock logic of ``clkgen`` with its idle interlock, an ``eoc``
held until ``clks`` falls (``outreg`` gains a ``clks`` port), the trim bank
with one kit device a weight, the low-threshold ``calshort``, and the bench
start-up and step limit. A fresh reviewer was given only the specification,
the plan and a description of these changes, and reported the findings below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Cover
   * - CR1
     - If a weight carried only the kit's ``mult``, which scales the
       mismatch sigma alone, every weight would be one unit and the trim
       would be non-monotonic.
     - high as described
     - None needed: the netlist carries ``m`` as well as ``mult`` (the kit
       symbol writes both), and a device with ``m=4`` draws the same current
       as four separate units in a DC run of the kit models.
     - ``cmp.trim_step_mv`` (largest measured step 0.51 mV at ss, 0.93 mV at
       ff) and the 40-seed residual rows.
   * - CR2
     - After each decision both integrating nodes sit near 0 V while the
       clock is high, so the parked trim units draw current from the bias
       node; a burst of decisions could sag the bias and weaken the trim.
     - medium
     - None yet. A five-decision burst of comparator A at 10 ns spacing (ss,
       code 14, trip point -9.3 mV), run outside the project's benches, moved
       the fifth decision's trip point by 5 uV from the first; the bias dips
       68 mV during each decision and recovers before the next.
     - ``ramp5_mismatch`` (whole converter, 5 seeds); ``make cmp-burst``
       (Recorded runs), where the fifth decision's trip point moves by at
       most 76 uV on the schematic pair and 264 uV on the first drawn pair.
   * - CR3
     - ``start`` written as ``NOT clks AND clks delayed`` is a 2 ns pulse,
       so ``clka`` would never fire after bit 8.
     - low
     - The description was wrong, the circuit is not: the delayed term is the
       starved stage's inverted output, so ``start`` is ``NOT clks`` delayed.
     - Every ramp run shows ten decisions a conversion.
   * - CR4
     - ``mode`` = 1 changes the copy ratio of the starved stages, not the
       resistor current, and the trim units conduct through reset, so the
       1 MS/s current is higher than the plan's 42 uA estimate.
     - low
     - None: the measured figure is far inside its limit.
     - ``supply_1msps``: 35.4 uA at tt (``ramp1``).
   * - CR5
     - A calibration conversion (about 25 ns more before ``clka``) cannot
       finish in the 93.75 ns window at 8 MS/s, so a calibration block would
       repeat a step forever.
     - low
     - Calibration runs at 5 MS/s or 1 MS/s (datasheet section 8.4), and
       ``beisar_cal`` stops with ``fail`` after five lost conversions within
       one step.
     - ``cal_tb`` case with ``eoc`` stopped for good (RV6).

4 Review of the first conversion
================================

The first converter on transistors was read as a whole: every leaf netlist,
the benches, the measurement code, the sign-off configuration, the pending
list, one conversion's waveform and a CI run on a clean clone. The findings
below were entered with their fix and cover.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Cover
   * - FC1
     - ``.ci/run`` spent 170 to 185 CPU-minutes in ngspice, about 90
       minutes on a 2-core machine, before the drawn pair, the model and the
       calibration were added.
     - high
     - The output register is ten static latches of kit transistors (120
       transistors against 314), and the converter benches start in track.
       The pair is simulated from the project's own extraction, with the
       parallel units of each trim bit merged (174 devices against 698,
       Design failures, 6.7). The ramps let their steps grow to 2 ns between
       ``eoc`` and the next track phase and in the middle of a long track
       phase, hold 0.05 ns through the switch-off edge, and use KLU with a
       relative pivot of 1e-2 (6.8, Simulation cost, section 1), so waiting
       at 1 MS/s takes half the iterations. Mismatch samples of ``cmp`` skip
       the trim characterisation.
     - ``make compare-step`` (Simulation cost, section 2): codes equal at
       ss, and at tt except one conversion where comparator B decides within
       0.24 mV of its trip (listed as ``step_comparison``, 6.9). The CPU
       table and the whole run's CPU time printed by ``.ci/run`` and kept in
       the README: 101.0 CPU-minutes on a clean clone of 121130f
       (2026-12-25), against 266.5 before.
   * - FC2
     - The bootstrap circuit put 2.09 V across its transfer PMOS at ff,
       1.98 V, 125 C, on the track edge.
     - high
     - The bottom-plate tie M6 is 0.5 um long, which gives 2.05 V. At
       1.98 V the limit equals the supply, so clock feedthrough of 20 to
       50 mV past a rail still fails. Three further attempts are recorded in
       Design failures (3.9, 3.10).
     - ``ron.vmax_dev_v`` (project row ``bootstrap_device_voltage``) at every
       corner and at the crossings; open in ``signoff/pending``.
   * - FC3
     - The deep n-well diodes were entered with a negligible area.
     - medium
     - ps2dn is at its drawn area and perimeter. pw2dn stalls because the
       kit gives its series resistance per square metre while ngspice reads
       the area in square micrometres, and the kit's pw2dn_noresistor cannot
       be used through ``signoff``, so the p-well diodes keep the stand-in.
     - ``ron`` bench at every corner; ``bootsw_well_diodes`` (a tool row) in
       ``signoff/pending``.
   * - FC4
     - About 25 uA of static current that no block's bias explained.
     - medium
     - Found by idle transients of each block: 16.9 uA in the ``comppair``
       trim units, which sink from integrating nodes held at vdd by reset,
       and about 8 uA in the ``clkgen`` bias branch in both modes. Two
       returns of the trim switches that stop the reset current (to the
       tail, and through a clocked foot) both reversed the trim at ff, so
       the current is not cut (Design failures, 5.7). The calibration wait
       chain of ``clkgen`` no longer switches in normal conversions (5.9).
       The supply by block and mode is in the README and the datasheet, from ``make
       supply-table``.
     - Design failures (5.7, 7.3); ``make supply-table``;
       ``static_current`` in ``signoff/pending``.
   * - FC5
     - Every ramp started with ``clks`` low, so the operating point was
       taken with the asynchronous loop armed, and ``ramp5mm`` converged only
       by the transient fallback.
     - medium
     - Every converter bench starts in track with every latch reset, and
       the first conversion is not counted. ``measure/ramp.py`` fails a run
       whose log shows the fallback.
     - Every ramp run of ``signoff run``; the first conversion after a start
       in track is recorded in Simulation cost, section 3.
   * - FC6
     - The trim decode and the saved vector list were written several times
       in the benches.
     - low
     - One vector list in ``ramp_body.inc`` serves the save and every
       ``wrdata``. ``ramp5mm.sp`` decodes a trim code in one loop, and
       ``cmp.sp`` through one ``trimbit`` function.
     - Every ``ramp`` and ``cmp`` run.

5 Changes of the second phase
=============================

The output register of latches, the start in track, the bootstrap changes,
the extracted comparator pair and the trim direction row change the plan. A
fresh reviewer was given only the specification, the plan and a description
of these changes, worked by reading and hand calculation, and reported the
findings below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Cover
   * - XR1
     - The extracted pair does not decide 1 mV within 2.5 ns at ss, 1.62 V,
       -40 C, and so fails ``comparator_decision`` and
       ``comparator_pair_yield``. Each integrating node carries about 57 fF
       of wiring.
     - high
     - Each rail's trim bank is one row of vertical unit stripes with a
       52 um drain bus next to the core, so each drain node carries 16 to
       17 fF (Design failures, 5.4). The extracted pair decides in 2.39 ns
       at ss (nominal), and in 2.34 to 2.48 ns over 40 seeds.
     - ``comparator_decision``, ``comparator_pair_yield`` and
       ``comppair_decision`` in every ``signoff run``.
   * - XR2
     - The decision-time measure printed 2.65 ns for a comparator that had
       not decided within its 3 ns window.
     - high
     - ``cmp`` now requires the winning output and the other latch node
       above vdd/2 at the end of each window. A decision that has not
       completed prints no decision time and sets ``pair_ok`` to 0, so the
       row fails as not measured.
     - ``signoff sim signoff/beisar.toml cmp --corner ss_1v62_m40C
       --samples 0`` on the first drawn pair (2026-12-24) printed no
       decision time, and ``comparator_decision`` failed as not measured.
   * - XR3
     - ``bootsw`` exceeds 1.98 V between terminals at ff.
     - high
     - Same as FC2. The peak comes in steady conversions (track edge and the
       input step in hold), not from the first phase.
     - ``bootstrap_device_voltage`` at every corner and at the crossings,
       1.98 V at -40 C included (Crossing corners).
   * - XR4
     - The latch register's load window (about 0.2 ns) is close to the
       settling time of q, and only tt, ss and ff were run.
     - medium
     - Not changed yet. The ``outreg`` bench shows q settled 0.30 to 0.40 ns
       before ``eoc`` at three corners, and every ramp fails when q differs
       from d at an ``eoc``.
     - ``outreg_loads_code`` at every corner and every ramp; write margin at
       fs, sf and with mismatch is not run.
   * - XR5
     - The trim direction row judges only the sign of the span.
     - medium
     - None needed for the step: ``trim_step`` already holds the largest
       measured step to 1 mV at every corner. Monotonicity at every code is
       measured outside CI.
     - ``trim_step``, ``trim_direction``; ``make params-plots`` (trip point
       at all 64 codes of both comparators, drawn pair, three corners,
       2026-12-25), monotonic at every corner.
   * - XR6
     - A calibration of nine conversions a trim bit through ``d_cosim`` would
       cost about 30 CPU-minutes a seed.
     - medium
     - The vote count and the rounding are parameters of ``beisar_cal``.
       The co-simulation outside CI keeps the defaults, so that the logic
       runs exactly as delivered.
     - ``make cal-cosim`` (RV2).
   * - XR7
     - The output latches and the ``eoc`` flag are not reset by ``clks``, so
       the operating point taken in track may leave one metastable.
     - low
     - None yet. The first conversion is uncounted, and a run fails when q
       differs from d at an ``eoc``.
     - Every ramp run.
   * - XR8
     - The p-well diodes of ``bootsw`` carry no drawn area.
     - low
     - Same as FC3.
     - ``bootsw_well_diodes`` (pending).

6 Review of the model and the calibration
=========================================

The model, the calibration logic, its flow constraints and the co-simulation
changed the plan. A fresh reviewer was given only the specification, the plan
and a description of these changes, and reported the findings below by
reading and hand calculation.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Cover
   * - RV1
     - If ``eoc`` fell with the register reset at the rising edge of
       ``clks``, it would race the calibration flip-flops' hold, and the flow
       constrains its earliest change only at the falling edge.
     - high as described
     - None needed: ``outreg`` holds ``eoc`` until ``clks`` falls (SR3), so
       nothing changes at the capturing edge.
     - ``outreg_eoc_held`` at every corner; ``cal_flow`` hold slack.
   * - RV2
     - The calibration logic never acts in a CI run on transistors, and a
       search of 92 conversions through ``d_cosim`` costs far more than the
       CI budget allows.
     - high
     - Partly built. ``ramp5mm`` applies the search as a bench loop in CI.
       ``beisar_cal`` with its defaults runs through ``d_cosim`` on the
       converter with the drawn pair outside CI. ``ramp5mm`` with the
       logic at one conversion a bit and no rounding, which gives the same
       codes on silent devices, was tried and dropped, because five seeds
       would cost at least 85 CPU-minutes against 33 (Design failures, 9.5).
     - ``make cal-cosim`` (Recorded runs, section 2): two seeds at ss, codes
       within one step of the bench search, no repeat;
       ``ramp5mm_cosim`` in ``signoff/pending``.
   * - RV3
     - The rounding step would turn code 63 into code 0.
     - medium as described
     - None needed: the rounding step never passes code 63.
     - ``cal_tb`` seeds 104 and 105, which end the search at codes 63 and 2.
   * - RV4
     - The model cannot show distortion from an on-resistance that varies
       with the input, and a 1 kohm switch with 15% variation would cost
       about 2 dB of SNDR.
     - low for this switch
     - None: the switch is 107 to 121 ohm with 1.6% to 2.6% variation, so
       tau is 0.3 ns and the same case gives about 0.02 mV rms.
     - ``switch_ron_flatness``; ``ron_ohm`` in the model.
   * - RV5
     - The rounding step costs 36 of the 92 conversions and moves only the
       common offset of the two comparators.
     - low
     - Kept: without it the calibration bench's worst residual was 1.15 mV
       at a 1 mV step with 0.5 mV rms of noise, against 1.2 mV
       (Design failures, 9.1).
     - ``cal_tb``.
   * - RV6
     - A conversion that misses in every phase could hang the search, and a
       cal conversion at ss (131.5 ns) never fits the 93.75 ns window at
       8 MS/s.
     - low
     - None needed for the hang: skipped conversions count edges, and one
       miss counter bounds every phase. Calibration at 8 MS/s is not
       supported, which the datasheet states.
     - ``cal_tb`` missing-``eoc`` cases.

7 Review of the fit-for-silicon build
=====================================

The build of the specification was read again as a design review: the leaf
netlists, the layout script, its extracted netlist and picture, the model, the
calibration logic with its benches and flow, the documents and the pending
list, beside a CI run of commit 4358754 on a clean clone. The loop, the
register cells, the trim search, the model's equations, the spectrum measure,
the calibration logic and the flow's parsing held up. The findings below were
fixed in the fourth phase. Figures are from the CI run named in section 1 of
the README unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Cover
   * - LR1
     - In the extracted pair the p net of each matched pair carried more
       wiring than the n net (drain 17.06 against 15.92 fF, latch 12.24
       against 11.26 fF, input 13.43 against 12.15 fF), and the clock coupled
       0.325 fF to drain_n against 0.090 fF to drain_p, because tracks were
       spread in name order.
     - high
     - Each comparator is drawn about its own axis, the right half the left
       one mirrored with p and n swapped, the clock trunk on the axis between
       supply shields (Design failures, 5.10 to 5.12).
     - ``tests/test_symmetry.py`` on the extracted netlist (matched nets
       within 3%, clock coupling within 10%); ``systematic_trip`` at every
       corner; the planted ``comppair_clock_track`` fault.
   * - LR2
     - The input fingers sat at positions 2, 3, 8 and 9 of a row with one
       dummy at each end, about 2.7 mV of threshold between the two input
       devices by the kit's stress parameters, which neither netlist carries.
     - high
     - Every matched row ends in two real dummies on the supply or the tail,
       so both devices of a pair see the same diffusion ends.
     - Layout script and picture; ``systematic_trip``; LVS of the
       ``comppair`` configuration, which the ``comppair_layout`` fault
       breaks.
   * - LR3
     - The mirror diode was one horizontal 8-finger strip beside vertical
       unit stripes, about 4.5 mV of threshold and 10% of unit current apart.
     - high
     - The diode is four unit stripes at each end of the bias bar, in the
       units' orientation.
     - Layout script; ``trim_step`` and ``trim_span`` on the extracted pair.
   * - LR4
     - Taps were 0.17 um local-interconnect strips with one contact (up to
       8.2 kohm along the trim bank), with no guard rings.
     - high
     - Every tap is strapped in metal 1 with contacts along it, a p+ ring
       encloses the pair and each core, and the PMOS sit in n-well rings.
     - DRC and LVS of the ``comppair`` configuration.
   * - LR5
     - The 649-line generator placed nets by track spreading and a trunk
       search, so where a net landed was known only after running it.
     - high
     - ``layout/comppair_layout.py`` places and wires every shape explicitly,
       with no router, classes or search. It is about 800 lines, longer than
       the generator, because every row, strap and shield is written out, so
       it is explicit but not short.
     - ``tests/test_symmetry.py`` reads where the nets landed from the
       extracted netlist.
   * - MR1
     - Parameter file N was not converter sample N: at ss_1v62_m40C the
       model's trims for samples 1 to 4 were 37/28, 30/40, 20/57, 27/25
       against 27/38, 16/26, 45/49, 23/46 in ``ramp5mm``.
     - high
     - ``comppair``, both ``cdac``, both ``bootsw`` and ``calshort`` are
       the first instances of ``beisar_core``, and every parameter deck
       builds the same prefix (Design failures, 10.11 and 10.12).
     - ``agree`` prints a drawn threshold and MIM value of the converter
       deck and the parameter decks and fails when they differ;
       ``model_agreement_mismatch`` (two samples at ss); ``make
       params-search``; ``tests/test_model_prefix.py``.
   * - CK1
     - Thin-oxide pairs of ``bootsw`` reached 2.045 V at ff_1v98_125C and
       2.06 V at ff_1v98_m40C_high.
     - high
     - Every ``bootsw`` device except M1, M2, M4 and M6 is g5v0d10v5 at
       0.5 um (Design failures, 3.11).
     - ``bootstrap_device_voltage`` and ``bootstrap_thick_voltage`` at every
       corner and at the crossings, ``bootstrap_open_time``,
       ``bootstrap_boost_time``, ``switch_ron_flatness``.
   * - MR1, CK1 together
     - Any device change in a block built early redraws the mismatch of
       every later block, so a row with samples can move without a change
       in its own block (Design failures, 1.8).
     - medium
     - None needed in the design. The rows with samples are run again in
       every CI run, and the review of section 9 (CR2) deals with the
       margin that the draw exposed.
     - ``calibration_every_eoc``, ``ramp5_mismatch`` and
       ``ramp5_mismatch_slack`` in every run.
   * - CK2
     - The pair drew 16.7 uA in reset through trim units returning to vss.
     - high
     - Partly fixed. A clocked foot under every unit reversed the trim, as
       the tail return and the shared foot had (Design failures, 2.11 and
       5.7). The bank is now sign and magnitude with static gates, so it
       draws only the bias branches at code 32 and about 0.23 uA more a
       code away from 32 (Design failures, 2.12).
     - ``pair_reset_current`` and ``trim_span`` (open, in
       ``signoff/pending``), ``trim_step``, ``trim_direction``,
       ``supply_5msps_budget``, ``supply_1msps_budget``.
   * - CK3
     - Only ss, tt and ff were run, while the register cell, the comparator
       output inverters and the starved stage are ratioed.
     - medium
     - The crossings gain sf and fs at 1.62 V and -40 C and at 1.98 V and
       125 C, for trip, cmp and ramp5.
     - ``make crossings`` (Crossing corners, section 3).
   * - CK4
     - At ff_1v98_125C the converter drew 122.0 uA at 1 MS/s against
       98.8 uA at 5 MS/s.
     - high
     - Traced to ``sarreg``: a written rail floated once its comparator
       reset and leaked up to 0.83 V over the 1 MS/s hold, so the gates
       behind it drew crowbar current (58 uA). A 0.42/2 um keeper now holds
       each rail (Design failures, 1.7). The trip bench shows the same
       0.52 ns from decision to write as before the keeper.
     - ``ramp1`` and ``ramp5`` at every corner: vdd current at 1 MS/s below
       that at 5 MS/s (44.8 against 81.7 uA at ff_1v98_125C);
       ``trip_single_rail``.
   * - DC1
     - ``make main`` failed on a fresh clone (no extracted pair, no
       matplotlib) and took about 8 minutes.
     - high
     - ``make main`` builds the layout and runs a four-conversion ramp at
       tt that prints each code as it ends, then two plots, in about
       90 s; ``.ci/run`` and the README's set-up install matplotlib.
     - ``make main`` on a fresh clone (README, section 5);
       ``tests/test_follow.py``.
   * - DC2
     - The README's schematic column came from an earlier circuit, its (s)
       rows from unnamed runs, and its plots predated the present circuit.
     - high
     - Every figure of the README and the datasheet names its run, the
       schematic column is removed, and every plot is made again from a
       named run by its committed script.
     - README section 1; datasheet section 4.
   * - DC3
     - The specification's full scale of plus and minus 1.2 V is not met
       and was not listed.
     - high
     - No design reaches it with top-plate sampling (PR1). The row
       ``full_scale`` is printed at every corner and stands open.
     - ``full_scale`` in ``signoff/pending``.
   * - DC4
     - The trip bench found decisions at ss that wrote no rail within its
       10 ns window, and nothing said what a conversion gives when a
       decision outlasts it.
     - medium
     - The trip bench now times the decision and the write at 13 offsets
       from 100 uV below to 100 uV above the trip over the whole 20 ns
       clock phase, and prints the regeneration time constant. The
       slowest decisions are the comparator's own regeneration within
       1 uV of the trip; the write follows each decision by about 0.52 ns.
       A conversion cut off by the next sample is the subject of the next
       phase.
     - ``trip`` at every corner (``tau_regen_ns``, ``t_write_max_ns``).

8 Review of the phase 4 and 5 plan
==================================

Sections 8 and 9 of the plan were reviewed before any work on them, by
reading and hand calculation. The table gives each finding with the test or
run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Cover
   * - PR1
     - An attenuation capacitor whose bottom plate tracks its own input
       holds no input charge and does not raise the full scale.
     - high
     - None with top-plate sampling and a 1.2 V reference. The row stands
       open with this analysis. The thick-oxide switch holds more of the
       input (sampling gain 0.997 at ff against 0.992), and the longer input
       buses of the redrawn pair add about 12 fF of parasitic a side.
     - ``full_scale`` at every corner, in ``signoff/pending``.
   * - PR2
     - Clocking the trim units' gates would cost about 1 pF a clock and turn
       each unit fully on.
     - high
     - The gates stayed static. The clocked foot under each unit that the
       plan gave instead reversed the trim (Design failures, 2.11), so the
       bank is sign and magnitude with static gates.
     - ``trim_step``, ``trim_direction``, ``trim_span`` and
       ``pair_reset_current`` at every corner, ``cmp`` at the skewed
       corners.
   * - PR3
     - The supply and figure-of-merit budgets could not all be met.
     - medium
     - Budgets of 68 uA at 5 MS/s and 22 uA at 1 MS/s at tt.
     - ``supply_5msps_budget``, ``supply_1msps_budget``; the README's supply
       table by block.
   * - PR4
     - The thick-oxide list left M7 and M10 at 2.006 V.
     - high
     - Every device with a terminal on the gate node or cap_top is thick,
       and so are M3, M5, M9, M11 and M14, which were still over the limit
       as simulated (Design failures, 3.11).
     - ``bootstrap_device_voltage`` at every corner and at the crossings.
   * - PR5
     - Building the whole core in every parameter deck would add 80 to 150
       CPU-minutes.
     - high
     - Each parameter deck builds only the prefix of measured blocks, and
       ``timing.sp`` builds them on idle nodes.
     - The drawn-parameter check in ``agree``; the README's CPU table.

9 Review of the changes of phase 4
==================================

The trim bank, the comparator layout, the bootstrap devices, the register
keepers, the draw order, the calibration flag and the calibration timing
departed from the plan. A fresh reviewer was given only the specification,
the plan and a description of these changes, worked by reading and hand
calculation, and reported the findings below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Cover
   * - CR1
     - An idle unit parked with its gate and its source on the bias node
       conducts backwards when a decision pulls its drain to vss, so each
       idle unit takes one unit current out of the bias node, and a running
       converter trims with less current than the single-shot ``cmp``
       bench measures.
     - high
     - Partly fixed. Idle sources now float, which removes the DC path and
       42 devices (154 in the merged pair). Each idle unit still forms its
       channel when its drain falls, so the bias dips by 100 to 120 mV at
       every decision and a later decision of a burst at codes 20 and 44
       moves by more than a step. Idle gates switched to vss and drain
       switches were tried and failed (Design failures, 2.14).
     - The held-code bursts of ``benches/burst.sp`` (Recorded runs,
       section 1.2); ``trim_burst_shift`` in ``signoff/pending``.
   * - CR2
     - A cal conversion at ss with a slow clkgen draw takes 139 to 152 ns of
       the 150 ns hold, so a miss is expected, not rare.
     - high
     - Open. Skipping t_set between the bits of a cal conversion gave 63 ns
       of margin but moved the trim votes, and it was reverted (Design
       failures, 1.9).
     - ``calibration_every_eoc`` and the printed ``cal_margin_ns`` of
       ``ramp5mm`` at five samples; ``calibration_margin`` in
       ``signoff/pending``.
   * - CR3
     - A clkgen draw about 20% fast shortens t_set and so the MSB settling
       at the crossing of fast devices and high capacitors.
     - medium
     - Not changed. ``ramp5_msb_settling`` holds at every corner and at the
       crossings without mismatch, and ``ramp5mm`` prints the settling
       error of each sample.
     - ``ramp5mm.settle_err_lsb`` at five samples; a 40-seed clkgen bench
       has not been built.
   * - CR4
     - The clkgen parameter deck builds no prefix, so the model's t_set of
       sample N is not the converter's.
     - medium
     - Not changed. ``timing.sp``, which gives the t_set that the model
       uses for conversions, builds the prefix and the core's clkgen; only
       the cal-mode delays of ``clkgen.sp`` come from another draw.
     - The drawn-parameter check of ``agree``; ``model_agreement_mismatch``.
   * - CR5
     - A span of 27.25 mV covers 3.46 sigma each way, not 4.
     - medium
     - Open, now 25.75 mV with floating idle sources. A larger unit current
       would push the step at sf_1v98_125C to about 1 mV.
     - ``trim_span`` in ``signoff/pending``; ``trim_step`` at every
       corner, ``cmp`` at the skewed corners.
   * - CR6
     - The tt supply rows run at code 32, the best case of a sign and
       magnitude bank; a typical die sits 7 to 9 codes away.
     - medium
     - Stated in the datasheet, with the current against the code. The
       bias branches, 1.7 to 3.3 uA, stay.
     - ``pair_reset_current`` in ``signoff/pending``; supply rows.
   * - CR7
     - A 0.42/2 um keeper sinks far more than the nanoamperes of leak, and
       it may fight the write.
     - medium
     - None needed as measured: the trip bench at ss gives 0.52 to 0.56 ns
       from decision to write with the keepers, as before them, and no
       double write at any corner or crossing.
     - ``trip_single_rail``; ``trip`` write times at every corner.
   * - CR8
     - A trim change moves unit sources and so charge on the bias node; the
       conversion after a change may decide on a disturbed bias.
     - low
     - Stated in the datasheet (Calibration): a step of many codes is not
       settled within one tracking phase. ``beisar_cal`` changes trims only
       while ``clks`` is high.
     - Not covered by a committed run.
   * - CR9
     - The input buses of the redrawn pair add about 12 fF a side, about
       0.4% of full scale.
     - low
     - Kept, because equal bus lengths keep the two inputs matched within
       0.4%. The full scale is printed at every corner.
     - ``full_scale`` at every corner.
   * - CR10
     - The input pairs are mirrored about each comparator's axis, not
       common-centroid, so a gradient that appears after calibration is
       not cancelled (about 0.1 mV for 5 C/mm).
     - low
     - Stated in the datasheet.
     - Not covered by a run.
   * - CR11
     - ``range_limit`` does not flag a search step that ran out of repeats.
     - low
     - None needed: ``fail`` is raised when a step runs out of repeats.
     - ``cal_tb`` missing-``eoc`` cases.
   * - CR12
     - The 8 MS/s stretch row is missed at ss.
     - low
     - Stretch row, printed and unmet, for the next phase.
     - ``stretch_8msps_slack``.
