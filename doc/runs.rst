.. ----------------------------------------------------------------------------
.. runs.rst  recorded comparator and calibration runs outside CI
.. ----------------------------------------------------------------------------

======================
BEISAR recorded runs
======================

1 Comparator runs outside CI
============================

Each comparator of ``comppair`` is trimmed once, at start-up, by a search of
its 6-bit current trim with the top plates shorted. The runs below measure
what the sign-off benches do not: how well a trim found at 27 C holds over
temperature, whether the trip point moves within a burst of decisions, and
whether the trims found depend on the input held during the calibration.

The runs are benches of ``runs/runs.toml``, a configuration outside
``signoff/`` that includes the sign-off configuration, so CI never runs them.
Each has a make target in the section "Longer sweeps" of the Makefile. The
targets simulate the schematic pair by default (``RUNS_NETLIST=--schematic``),
and ``RUNS_NETLIST=`` selects the extracted pair after ``make layout``. Every
figure below comes from a run of 2026-12-24 and names its netlist. Mismatch
samples are the fixed seeds 1 to N of ``signoff sim --samples N``.

1.1 Trims held over temperature
-------------------------------

``benches/holdtrim.sp`` searches both trim codes at 27 C, then holds them and
searches each comparator's trip point at -40, -15, 0, 27, 50, 75, 100 and
125 C, all in one ngspice run. The temperature is changed by ``option temp``
between analyses, so the parsed circuit and the sample's mismatch stay. On
sample 1 at ss, 1.62 V, the operating point (supply current, both bias
nodes) after ``option temp`` of -40 C and 125 C equals that of a deck parsed
at the same temperature in every printed digit. That check was made once,
with ngspice on copies of the run's deck. ``measure/holdtrim.py``
reads the residuals from the log, fits their drift against temperature and
finds the temperature at which a residual reaches 1.2 mV.

The corners are tt_1v80_27C and ss_1v62_27C (ss devices, 1.62 V, high
resistors and capacitors as at the slow corner). The runs are
``make hold-trim`` (``build/runs/holdtrim_nominal`` and
``build/runs/holdtrim``), schematic pair.

The residuals of the nominal circuit and of five seeds are given in the
following table, in mV, at -40 C, 27 C and 125 C.

.. list-table::
   :header-rows: 1

   * - Corner, sample
     - Codes A, B
     - Pre-trim A, B
     - A at -40, 27, 125 C
     - B at -40, 27, 125 C
   * - tt, nominal
     - 31, 31
     - 0.32, 0.32
     - -0.26, -0.31, -0.33
     - -0.26, -0.31, -0.33
   * - tt, 1
     - 40, 25
     - -5.99, 4.54
     - -1.35, -0.46, 0.64
     - 0.58, -0.18, -1.14
   * - tt, 2
     - 25, 32
     - 4.18, -0.20
     - 0.11, -0.46, -1.18
     - 0.15, -0.21, -0.71
   * - tt, 3
     - 33, 28
     - -1.18, 2.03
     - -0.54, -0.48, -0.44
     - -0.49, -0.60, -0.67
   * - tt, 4
     - 18, 27
     - 8.87, 3.27
     - 0.67, -0.69, -2.43
     - 0.29, -0.21, -0.82
   * - tt, 5
     - 29, 24
     - 1.91, 5.03
     - 0.48, -0.11, -0.79
     - 0.39, -0.21, -0.94
   * - ss, nominal
     - 31, 31
     - 0.32, 0.32
     - -0.22, -0.29, -0.35
     - -0.22, -0.29, -0.35
   * - ss, 1
     - 41, 24
     - -6.06, 4.56
     - -1.28, -0.10, 1.50
     - 0.43, -0.62, -2.04
   * - ss, 2
     - 25, 32
     - 4.28, -0.36
     - 0.46, -0.20, -1.14
     - 0.06, -0.36, -1.07
   * - ss, 3
     - 33, 28
     - -1.23, 2.14
     - -0.62, -0.56, -0.49
     - -0.26, -0.38, -0.46
   * - ss, 4
     - 18, 27
     - 8.96, 3.32
     - 1.39, -0.19, -2.39
     - 0.54, -0.03, -0.82
   * - ss, 5
     - 29, 23
     - 1.82, 5.17
     - 0.57, -0.14, -1.07
     - 0.35, -0.49, -1.61

The nominal residual moves by less than 0.07 mV over the whole range. With
mismatch, the residual drifts in proportion to the distance of the code from
32, because the trim step referred to the input grows with temperature. The
held residual reaches 1.2 mV in two of five seeds at tt and three at ss,
so the rows ``held_trim_cold`` and ``held_trim_hot`` of ``runs/runs.toml``
(at most 1.2 mV) are missed and ``make hold-trim`` ends with an error.

The figures of ``measure/holdtrim.py`` over the five seeds are given in the
following table. The window is the smallest temperature change from 27 C at
which either residual of a seed reaches 1.2 mV.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_1v80_27C
     - ss_1v62_27C
   * - Largest residual at -40 C
     - 1.35 mV (sample 1)
     - 1.39 mV (sample 4)
   * - Largest residual at 125 C
     - 2.43 mV (sample 4)
     - 2.39 mV (sample 4)
   * - Largest drift slope
     - -18.6 uV/C (sample 4, code 18)
     - -23.0 uV/C (sample 4, code 18)
   * - Drift slope per code from 32, codes 5 or more from 32
     - 1.01 to 1.49 uV/C
     - 1.35 to 1.88 uV/C
   * - Smallest window below 27 C
     - 56.3 C (sample 1)
     - 59.0 C (sample 4)
   * - Smallest window above 27 C
     - 28.0 C (sample 4)
     - 38.5 C (sample 1)

The same bench on the extracted pair (``signoff sim runs/runs.toml holdtrim
--corner tt_1v80_27C --samples 0`` and ``--samples 5``, the first drawn
pair of commit 923c7e7, capacitance only) gives the residuals
in the following table, in mV. The drawn pair has a systematic offset of
-4.2 mV, so its nominal code is 39.

.. list-table::
   :header-rows: 1

   * - Corner, sample
     - Codes A, B
     - Pre-trim A, B
     - A at -40, 27, 125 C
     - B at -40, 27, 125 C
   * - tt, nominal
     - 39, 39
     - -4.21, -4.21
     - -0.24, -0.35, -0.25
     - -0.24, -0.35, -0.25
   * - tt, 1
     - 30, 47
     - 0.64, -8.89
     - 0.50, -0.42, -1.47
     - -0.69, -0.52, -0.04
   * - tt, 2
     - 47, 27
     - -8.31, 2.59
     - -0.77, -0.05, 1.04
     - 1.07, -0.25, -1.76
   * - tt, 3
     - 41, 42
     - -5.10, -5.64
     - -0.21, -0.32, -0.13
     - -0.25, -0.11, 0.33
   * - tt, 4
     - 39, 31
     - -3.93, 0.34
     - -0.12, -0.05, 0.28
     - 0.46, -0.33, -1.21
   * - tt, 5
     - 36, 45
     - -2.50, -7.65
     - -0.02, -0.22, -0.17
     - -0.54, -0.38, 0.04

The nominal extracted pair sits at code 39, yet its residual moves by only
0.11 mV over the range, so on the extracted pair the drift follows the random
part of the offset rather than the distance of the code from 32. The largest
held residual is 1.07 mV at -40 C and 1.76 mV at 125 C (sample 2), and the
smallest window is 57.6 C above 27 C. The figure per code from 32 has no
meaning there and is not quoted. The trim banks have since been redrawn
(Design failures, 5.4), and the redrawn pair has not been run here.

A trimmed residual at 27 C lies between one trim step below the trip point
and zero, because the search keeps the highest code that still reads high at
zero input. Up to 0.7 mV of the 1.2 mV is therefore spent before the
temperature moves. On the schematic pair, a die whose pre-trim offset is
4 sigma (about 16 mV, 25 to 30 codes from 32 at the slow corner) drifts by
47 to 56 uV/C at the largest measured slope of 1.88 uV/C a code, so its
residual can reach 1.2 mV after 9 to 11 C. This is an estimate from the
figures above, not a run of such a die. The datasheet must therefore
require the calibration to run again when the die temperature has moved by
more than 8 C from that of the last calibration. The seeds measured, at
most 14 codes from 32, allowed 28 C on the schematic and 57 C on the
extracted pair. A trim step that does not grow with temperature, or a
residual centred on zero at the trim, would widen the window.

1.2 Decision bursts
-------------------

``benches/burst.sp`` trims comparator A as ``cmp.sp`` does, finds its trip
point with one decision, and then fires bursts of five decisions with the
input held. The plates are fed through 10 Mohm, so they float as on the array
during a conversion and keep the kickback of every decision. At 5 MS/s the
decisions are 10 ns apart with the clock high for 5 ns. At 1 MS/s they are
40 ns apart with the clock high for 35 ns, which keeps the decided latch on
its parked trim units for most of the interval. Each bit position's trip
point is searched on its own within +-1 mV of the single-decision trip point,
to 2 uV.

The runs are ``make cmp-burst`` (``build/runs/burst``), schematic pair, at
tt_1v80_27C and ss_1v62_m40C, nominal circuit. The trip point of each bit
position is given in the following table, in mV, with its shift from the
first decision in uV.

.. list-table::
   :header-rows: 1

   * - Position
     - tt, 10 ns
     - tt, 40 ns
     - ss, 10 ns
     - ss, 40 ns
   * - 1
     - -0.3115
     - -0.3115
     - -0.2393
     - -0.2393
   * - 2
     - -0.3076 (+3.9)
     - -0.2686 (+43.0)
     - -0.2334 (+5.9)
     - -0.2100 (+29.3)
   * - 3
     - -0.3018 (+9.8)
     - -0.2490 (+62.5)
     - -0.2314 (+7.8)
     - -0.1963 (+43.0)
   * - 4
     - -0.2979 (+13.7)
     - -0.2412 (+70.3)
     - -0.2295 (+9.8)
     - -0.1904 (+48.8)
   * - 5
     - -0.2939 (+17.6)
     - -0.2354 (+76.2)
     - -0.2295 (+9.8)
     - -0.1846 (+54.7)

The trip point rises with each decision of a burst and moves furthest with
the long clock of the 1 MS/s mode, by at most 76 uV (0.03 LSB) at the fifth
decision. The bias node of A dips by 80.9 mV (10 ns) and 100.9 mV (40 ns) at
tt, and by 68.4 mV and 83.1 mV at ss. The plate difference before each
decision moves by no more than 1.3 uV from the first, so the kickback left on
the plates does not explain the shift, which therefore comes from the
comparator itself. The shift grows with the time that the decided latch
holds its parked trim units, as a bias sag would, but the runs do not
separate the bias sag from other memory of the latch.

At 1 mV beyond the trip point, all five decisions of each burst followed the
sign of the input at both corners and both spacings. The shift is far below
the 1.2 mV allowed for a residual, so it needs no design change.

The same bench on the extracted pair at tt (``signoff sim runs/runs.toml
burst --corner tt_1v80_27C --samples 0``, ``build/runs/burst_extracted``,
first drawn pair of commit 923c7e7) trims A to code 39 and gives the trip points in
the following table, in mV, with the shift from the first decision in uV.

.. list-table::
   :header-rows: 1

   * - Position
     - Extracted, tt, 10 ns
     - Extracted, tt, 40 ns
   * - 1
     - -0.3623
     - -0.3623
   * - 2
     - -0.1104 (+252.0)
     - -0.3408 (+21.5)
   * - 3
     - -0.1045 (+257.8)
     - -0.4814 (-119.1)
   * - 4
     - -0.1084 (+253.9)
     - -0.5615 (-199.2)
   * - 5
     - -0.0986 (+263.7)
     - -0.6084 (-246.1)

On the drawn pair the first decision leaves a plate difference of about
-65 uV, which the schematic does not show, and the trip point of the later
decisions moves by up to 264 uV (0.11 LSB). At 10 ns the move comes at once
after the first decision. At 40 ns it grows in the opposite direction. The
bias node dips by 88.6 mV and 101.3 mV. Every decision at 1 mV beyond the
trip point was still right. The move is a fifth of the 1.2 mV residual
limit. The kickback is set by the layout, and the redrawn pair has not been
run here. The bursts were not run with mismatch, nor on the extracted pair at
ss, where the first drawn pair did not decide 1 mV within the 3 ns window of
``cmp``.

With the sign and magnitude bank the trim current flows only at codes away
from 32, so the bench also holds comparator A at codes 20 and 44 and searches
each burst position's trip within +-2 mV of the single-decision trip
(extracted pair, 2026-12-25, a shortened copy of the bench with one search a
code). The bias node dips by about 100 to 120 mV at every decision, because
each idle unit forms its channel when its drain falls and takes that charge
from the bias node, and the node recovers through its resistor over
microseconds. The worst shift of a burst position from the single-decision
trip at ss_1v62_m40C is given in the following table, against a step of about
0.45 mV. A shift marked clipped left the +-2 mV window.

.. list-table::
   :header-rows: 1

   * - Idle units
     - Code
     - 10 ns spacing
     - 40 ns spacing
   * - Sources parked on bias
     - 0
     - 0.34 mV
     - clipped
   * - Sources floating
     - 0
     - 0.18 mV
     - clipped
   * - Sources floating
     - 20
     - 0.44 mV
     - 1.88 mV
   * - Sources floating
     - 44
     - clipped
     - clipped

At tt the floating bank clipped at both codes and both spacings. A trim found
at 5 MS/s therefore does not hold within one step at 1 MS/s, and a later bit
of a 1 MS/s conversion can see a trim several steps off. Idle gates switched
to vss cut the dip to 12 to 18 mV but still moved the later positions by
1.6 mV, and switches in series with the unit drains reversed the trim (Design
failures, 2.14). The fault stands open as ``trim_burst_shift`` in
``signoff/pending``.

1.3 Calibration at three held inputs
------------------------------------

During the start-up calibration the switches sample the input, and
``calshort`` then joins the top plates, so the comparators see zero
differential at a common mode and injection that follow the input held.
``benches/calsweep.sp`` runs the trim search of ``ramp5mm`` on the whole
converter (one cal conversion a trim bit, a majority of five signs) three
times in one ngspice run, with the differential input held at -1.2 V, 0 V
and +1.2 V, so all three searches see the same mismatch sample.
``signoff sim`` runs either no sample or at least two, so one sample per held
input cannot be run alone. The sweep therefore keeps all three inputs inside
each run and lets ``--samples 3`` select the seeds.

The run is ``make calibration-sweep-mismatch`` (``build/runs/calsweep_nominal``
and ``build/runs/calsweep``) at ss_1v62_m40C, schematic netlists, the nominal
circuit and seeds 1 to 3. The trim codes found are given in the following
table.

.. list-table::
   :header-rows: 1

   * - Sample
     - Trim A at -1.2, 0, +1.2 V
     - Trim B at -1.2, 0, +1.2 V
     - Spread A, B
     - Cal conversions without eoc
   * - nominal
     - 31, 31, 31
     - 31, 31, 31
     - 0, 0
     - 0
   * - 1
     - 34, 34, 34
     - 28, 28, 28
     - 0, 0
     - 0
   * - 2
     - 26, 26, 26
     - 30, 30, 30
     - 0, 0
     - 0
   * - 3
     - 20, 19, 20
     - 11, 11, 11
     - 1, 0
     - 0

In every seed the trims found at the three inputs agree within one trim
step, so the row ``calibration_input_agreement`` of ``runs/runs.toml`` (at
most 1) is met, and every cal conversion raised ``done``. In sample 3 the
last trim bit of A reads all five signs high at 0 V and all five low at
+-1.2 V, so the held input moves A's trip point by a fraction of a step. The
runs did not measure that fraction. Sample 3 also trims B to code 11, 21
codes from 32, further out than any seed of the held-trim runs. The sweep
was not run on the extracted pair.

1.4 Run cost
------------

Every ngspice run uses one thread. The CPU time of each recorded run is given
in the following table. None of these runs is part of CI.

.. list-table::
   :header-rows: 1

   * - Run
     - Netlist
     - Runs
     - CPU time
   * - ``make hold-trim``, nominal
     - schematic
     - 2
     - 0.7 min
   * - ``make hold-trim``, five seeds
     - schematic
     - 10
     - 4.3 min
   * - holdtrim at tt, nominal and five seeds
     - first drawn pair
     - 6
     - 20.0 min
   * - ``make cmp-burst``
     - schematic
     - 2
     - 4.6 min
   * - burst at tt
     - first drawn pair
     - 1
     - 16.9 min
   * - ``make calibration-sweep-mismatch``, nominal
     - schematic
     - 1
     - 10.0 min
   * - ``make calibration-sweep-mismatch``, three seeds
     - schematic
     - 3
     - 30.0 min

A calsweep run costs about 10 CPU-minutes on the schematic, because each of
its 18 trim steps simulates two conversions of the whole converter.

2 Start-up calibration on the transistor converter
==================================================

``benches/calcosim.sp`` runs ``beisar_cal``, compiled by Icarus with its
default parameters, through ngspice's ``d_cosim`` on ``beisar_core`` with the
drawn pair (``make cal-cosim``, a wrapper in ``benches/calcosim_top.sv``
gives the logic one input and one output vector). Bridges with a vdd/2
threshold read ``clks``, ``eoc`` and ``q``, and the logic drives ``cal`` and
both trims with 100 ps edges. Reset is released 100 ns after time zero, while
``clks`` is low. The input is a 97 kHz sine of 1.1 V amplitude, so that
``calshort`` nulls a different input in every cal conversion. The run holds
96 conversions at 5 MS/s, of which the search uses 92.

The two runs of 2026-12-25 (ss_1v62_m40C, mismatch samples 1 and 2, logic of
commit 24f20f5) give the codes in the following table. They are compared with
the bench search of ``ramp5mm`` on the same samples in the CI run of commit
121130f. Both decks hold the converter as their only instance with mismatch,
so each sample draws the same devices.

.. list-table::
   :header-rows: 1

   * - Sample
     - Codes A, B (``beisar_cal``)
     - Codes A, B (``ramp5mm`` bench search)
     - ``done`` after
     - ``fail``
   * - 1
     - 27, 39
     - 27, 38
     - 18.40 us
     - 0
   * - 2
     - 16, 26
     - 16, 26
     - 18.40 us
     - 0

Every cal conversion raised ``eoc`` in time: ``done`` rose at the 92nd rising
edge of ``clks``, so no conversion was repeated. The codes agree within one step with the bench search, whose single
conversion a bit sees a full-scale input of alternating sign. Each run took
about 65 CPU-minutes (1.32 to 1.35 million transient iterations), which is why
it runs outside CI.
