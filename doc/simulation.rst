.. ----------------------------------------------------------------------------
.. simulation.rst  cost and accuracy of the converter benches
.. ----------------------------------------------------------------------------

==============================
BEISAR simulation cost
==============================

1 Converter benches
===================

Every converter bench is one single-thread ngspice run of ``beisar_core`` with
KLU (relative pivot 1e-2) and trapezoidal integration. Steps are held to 0.2
ns from 2 ns before each track phase for 22 ns, and from 5 ns before each
sample edge until ``eoc`` rises, and to 0.05 ns for 3 ns around each sample
edge. Between ``eoc`` and the next track phase, and in the middle of a long
track phase, they may grow to 2 ns (``benches/ramp_steps.inc``). The limits
are set by probe capacitors, driven by sines that the truncation-error control
follows, and the probes are not connected to the converter. The comparator
pair is the project's own extraction, with the parallel units of each trim bit
merged (Design failures, 6.7). The sample clock is high from time zero, so
the operating point is taken in track with every latch reset, and the first
conversion is never counted because the bootstrap capacitors charge only while
holding. The saved vectors are listed once in ``benches/ramp_body.inc``.
``measure/ramp.py`` fails a run whose operating point fell back to ngspice's
transient one.

The output register is ten static latches of kit transistors (120
transistors in all, against 314 for the standard-cell register it replaced).
Its bench (``outreg``, 2026-12-24, schematic) gives the figures below.

.. list-table::
   :header-rows: 1

   * - Corner
     - done to latch open (ns)
     - q settled before eoc (ns)
     - done to eoc (ns)
     - q_ok, eoc_hold_ok
   * - tt_1v80_27C
     - 0.87
     - 0.35
     - 1.39
     - 1, 1
   * - ss_1v62_m40C
     - 1.40
     - 0.30
     - 1.96
     - 1, 1
   * - ff_1v98_125C
     - 0.66
     - 0.40
     - 1.17
     - 1, 1

2 Step comparison
=================

``make compare-step`` runs ``ramp6`` (six counted conversions at 5 MS/s,
``benches/compare.toml``) at the typical and the slow corner, once with the
benches' 0.2 ns step limit and once with 0.05 ns, and fails unless every code
is equal. The table gives the runs of 2026-12-24 on the schematic netlists.
Each line is one ``signoff sim benches/compare.toml ramp6`` run (with
``--at step_limit=0.05n`` for the fine step). The analysis time is ngspice's
own, with up to four runs side by side on the machine, and varied by up to
25% between identical runs, so the counts of time points are the firmer
measure.

.. list-table::
   :header-rows: 1

   * - Deck
     - Corner
     - Step (ns)
     - Codes
     - Analysis (s)
     - Accepted points
   * - Start with clks low, standard-cell register, sparse
     - tt
     - 0.2
     - 87 257 426 596 766 935
     - 244.7
     - 9398
   * - Same
     - tt
     - 0.05
     - 87 257 426 596 766 935
     - 628.2
     - 34332
   * - Same
     - ss
     - 0.2
     - 87 257 427 596 766 935
     - 196.8
     - 9283
   * - Same
     - ss
     - 0.05
     - 87 257 427 596 766 935
     - 639.1
     - 34267
   * - Start in track, latch register, sparse (committed)
     - tt
     - 0.2
     - 87 257 426 596 766 935
     - 146.4
     - 7712
   * - Same
     - tt
     - 0.05
     - 87 257 426 596 766 935
     - 294.2
     - 28290
   * - Same
     - ss
     - 0.2
     - 87 257 427 596 766 935
     - 155.8
     - 7612
   * - Same
     - ss
     - 0.05
     - 87 257 427 596 766 935
     - 321.8
     - 28243
   * - Start in track, latch register, KLU with pivrel=1e-2
     - tt
     - 0.2
     - 87 257 426 596 766 935
     - 102.8
     - 7721
   * - Same
     - ss
     - 0.2
     - **88** 257 427 596 766 935
     - 107.0
     - 7645
   * - Same
     - ss
     - 0.05
     - 87 257 427 596 766 935
     - 284.2
     - 28248

The matrix has 5,995 equations with the standard-cell register and 5,016
with the latches. The committed deck therefore takes about 0.60 of the first
deck's analysis time at tt and 0.79 at ss, with 18% fewer time points. KLU with a relative pivot of 1e-2 cut the analysis time to
about 0.4 of the first deck at tt, and its operating point converged by
dynamic gmin stepping, but at ss its first counted code was one above that of
both 0.05 ns runs. KLU was therefore not used until the runs with the drawn
pair below.

With the drawn pair, the runs of 2026-12-24 below used ``ramp6`` with every
block but the pair as a schematic. Each is one ``signoff sim
benches/compare.toml ramp6 --corner CORNER -j 1`` run, with ``--at
step_limit=0.05n`` for the fine step. The transient iteration count measures
the work, since the machine was shared and each iteration evaluates every
device. Each run took the pair's netlist in the order that Magic wrote it
that time, before the extraction script fixed the order (Design failures, 6.11), and the comparison has not been run again since.

.. list-table::
   :header-rows: 1

   * - Deck
     - Corner
     - Codes
     - Iterations
     - Analysis (s)
   * - 0.2 ns everywhere, sparse, Magic's netlist of the pair (698 devices)
     - tt
     - 85 255 426 597 767 938
     - 30,688
     - 284.8
   * - 0.2 ns everywhere, sparse, merged pair (174 devices)
     - tt
     - 85 255 426 597 767 938
     - 30,703
     - 188.5
   * - Same
     - ss
     - 86 256 426 597 767 937
     - 31,830
     - 237.2
   * - 0.05 ns everywhere, sparse, merged pair
     - tt
     - 85 255 426 597 **768** 938
     - 84,914
     - 569.7
   * - Same
     - ss
     - 86 256 426 597 767 937
     - 91,174
     - 450.0
   * - Committed: step windows, 0.05 ns edge, KLU, merged pair
     - tt
     - 85 255 426 597 767 938
     - 26,908
     - 99.7
   * - Same
     - ss
     - 86 256 426 597 767 937
     - 30,879
     - 121.3
   * - Same
     - ff
     - 84 255 425 597 768 938
     - 24,843
     - 99.0
   * - Committed windows with the sparse solver
     - tt
     - 85 255 426 597 767 938
     - 26,950
     - 142.0
   * - Same
     - ss
     - 86 256 426 597 767 937
     - 30,956
     - 166.1

At tt the fifth code differs from the 0.05 ns run in every deck of the table,
because comparator B decides that conversion 0.12 to 0.24 mV from its trip
(Design failures, 6.9), so ``make compare-step`` fails there. The sampled
plate differences of the committed deck are within 0.011 mV (tt) and
0.005 mV (ss) of the 0.05 ns run's, against 0.17 mV and 0.035 mV for the 0.2
ns deck (6.8). KLU gave the codes of the sparse solver with 0.70 (tt) and
0.73 (ss) of its analysis time.

At 1 MS/s, ``ramp1`` at tt (``signoff sim signoff/beisar.toml ramp1 --corner
tt_1v80_27C -j 1``) converts most of each period with nothing moving. The
0.2 ns deck took 135,021 iterations (715.8 s) and the committed deck 67,348
(241.3 s). A 0.05 ns run took 475,477 (2,266 s) and gave the codes 64 191 319
447 576 704 831 959. The committed deck gave 575 for the fifth, where
comparator B decides 0.03 to 0.08 mV from its trip, and the 0.2 ns deck 575
and 832. The committed deck's sampled values are within 0.013 mV of the
0.05 ns run's, and the 0.2 ns deck's within 0.19 mV.

3 First conversion after a start in track
=========================================

The first conversion of every ramp follows a start with ``clks`` high at time
zero. It completes and raises ``eoc`` well before the next sample, but its
code is wrong, because the bootstrap capacitors have not yet been charged by a
hold phase. The next conversion of the same input is correct. The table gives
the ``ramp6`` runs of 2026-12-24 (schematic, input -0.983 V). The fast corner
was not run.

.. list-table::
   :header-rows: 1

   * - Run
     - eoc after clks falls (ns)
     - First code
     - Second code
   * - tt, 0.05 ns, sparse
     - 54.5
     - 83
     - 87
   * - tt, 0.2 ns, KLU
     - 53.7
     - 83
     - 87
   * - ss, 0.2 ns, sparse
     - 93.7
     - 92
     - 87
   * - ss, 0.05 ns, sparse
     - 93.1
     - 92
     - 87

4 Calibration input sweep
=========================

``make calibration-sweep`` runs the trim search of ``ramp5mm`` at the slow
corner with the input held at -1.2 V, 0 V and +1.2 V for every step, and
requires both trim codes to agree within one step. ``signoff sim`` runs
either no sample or two and more, so the target runs the nominal circuit,
without mismatch.

The run of 2026-12-24 (``signoff sim benches/compare.toml calsweep --corner
ss_1v62_m40C --at cal_fixed=-1.2,0,1.2``, schematic) gave the codes below,
so the trims agree exactly. Each run then converted its 16-step ramp with a
code error of 0.49 LSB and 55.5 ns of slack. A sweep with mismatch has not
been run.

.. list-table::
   :header-rows: 1

   * - Input held at (V)
     - Trim A
     - Trim B
     - Cal conversions without eoc
   * - -1.2
     - 31
     - 31
     - 0
   * - 0
     - 31
     - 31
     - 0
   * - +1.2
     - 31
     - 31
     - 0

5 Run times of the sign-off benches
===================================

The committed benches were run once each with ``signoff sim signoff/beisar.toml
BENCH --corner CORNER -j 1`` on 2026-12-24 (schematic), three runs side by
side. The time is that of ``measure/cpu_table.py``, from each run's deck to
its log. Every row that the run reaches was met, and no operating point fell
back to the transient one. ramp8 converts as before but finishes no
conversion in time at 8 MS/s, so its stretch rows have no value.

.. list-table::
   :header-rows: 1

   * - Bench and corner
     - Conversions
     - Minutes
     - Code error (LSB)
     - Slack (ns)
   * - ramp5, ff_1v98_125C
     - 33
     - 14.8
     - 0.80
     - 111.4
   * - ramp1, tt_1v80_27C
     - 9
     - 10.0
     - 0.46
     - 557.5
   * - ramp1, ss_1v62_m40C
     - 9
     - 14.0
     - 0.46
     - 237.2
   * - ramp8, ss_1v62_m40C
     - 33
     - 11.3
     - none
     - none
   * - ramp5mm trim search and ramp, ss_1v62_m40C, nominal
     - 14 and 17
     - 7.4
     - 0.49
     - 55.5

6 Run times with the drawn pair
===============================

Every bench simulates the drawn comparator pair, from the project's own
extraction with the parallel units of each trim bit merged (174 devices).
Mismatch samples of ``cmp`` stop after the residual search, since only the
nominal runs are held to the trim step, range and span, and decisions are
timed with 5 ps steps, which gave the same decision time to 2 ps at tt.

The table gives the time of each ramp run in ``.ci/run`` on a clean clone of
commit 121130f (2026-12-25, 8 cores), from each run's deck to its log.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt_1v80_27C (s)
     - ss_1v62_m40C (s)
     - ff_1v98_125C (s)
   * - ramp5, 33 conversions
     - 482
     - 496
     - 448
   * - ramp1, 9 conversions
     - 236
     - 444
     - 209

The five ``ramp5mm`` seeds took 447 to 502 s each, ``ramp8`` 446 s and the
43 ``cmp`` runs 7.9 CPU-minutes. The whole run took 101.0 CPU-minutes,
against 266.5 with Magic's netlist of the pair and the earlier deck (clean
clone of 8d77a4a, 2026-12-24).

7 Cost of the fourth phase
==========================

The thick-oxide devices of ``bootsw``, the redrawn pair and the register
keepers changed the cost of a converter conversion. Each was measured by
putting one cell back to its form at commit 4358754 in a copy of the tree of
commit e9c2225 and running the four-conversion ramp of the main job at
tt_1v80_27C (``signoff sim benches/main.toml ramp4 --corner tt_1v80_27C``,
2026-12-25, four runs at once on a machine of 8 cores). The table gives
ngspice's analysis time and transient iterations.

.. list-table::
   :header-rows: 1

   * - Tree
     - Analysis time (s)
     - Transient iterations
   * - e9c2225 (thick-oxide ``bootsw``, sign and magnitude pair with parked
       idle units, keepers)
     - 119.4
     - 18,991
   * - The same with the thin-oxide ``bootsw`` of 4358754
     - 103.6
     - 18,660
   * - The same with the pair of 4358754
     - 96.4
     - 18,819
   * - The same with the register cell of 4358754
     - 121.3
     - 18,780

The iterations hardly change, so the cost is in the devices. The thick-oxide
switch adds about 15% to a conversion and the parked pair, with 196 merged
devices against 174, about 24%, while the keepers cost nothing. Floating the
idle sources (Design failures, 2.14) took the pair to 154 devices, and the
same ramp then took 75.8 s against 91.1 s for the parked pair in two runs on
a shared machine.

The whole CI run took 173.0 CPU-minutes on a clean clone of 4cd3488 and
151.0 on a clean clone of fdf26da (2026-12-25, both on 8 cores), with the same
benches apart from one model run and the same figures. A ramp of the main job
took 39.7 s of analysis alone on the quiet machine and 41 to 54 s in each of
eight runs at once, against 119.4 s in the measurements of the table above,
so the cost of a conversion varies by up to a factor of three with the load
of the host.

