.. ----------------------------------------------------------------------------
.. datasheet.rst  BEISAR converter datasheet
.. ----------------------------------------------------------------------------

=====================================================
BEISAR 10-bit asynchronous SAR ADC, SKY130, datasheet
=====================================================

1 Description
=============

BEISAR is a 10-bit, fully differential successive-approximation converter on
SKY130 for the rail and inductor-current monitors of a power-management chip.
It converts a differential input of plus and minus 1.2 V around a 0.9 V
common mode (plus and minus 1.18 V fitted, section 8.3) at 5 MS/s
(``mode`` = 0, for the digital buck loop) or 1 MS/s (``mode`` = 1, for
housekeeping) from one supply of 1.62 V to 1.98 V, over -40 C to 125 C. The
1.2 V reference and the sample clock come from outside.

Two bootstrapped NMOS switches in deep n-wells sample the input onto the top
plates of two split binary arrays of cap_mim_m3_1 units. When the sample clock
falls, comparator A decides the most significant bit on the held input. Its
decision is written into a dual-rail register cell that drives the
bottom-plate inverters directly. A current-starved delay then fires
comparator B for the next bit while A resets, and the two StrongARM
comparators alternate in this way for all ten bits, so the converter needs no
fast clock. The last write raises ``done``, the output register loads the
code and ``eoc`` rises. Each comparator carries a 6-bit current trim, which
the start-up calibration ``beisar_cal`` sets with the inputs shorted inside
the converter. The trim bank is sign and magnitude: bit 5 selects the side
whose integrating node gets the trim current, and the magnitude selects two
unit sinks a code, so a comparator at code 32 carries no trim current.

The IP is delivered as the following views.

.. list-table::
   :header-rows: 1

   * - View
     - Contents
   * - ``beisar_core``
     - Transistor netlist of the converter (cells/beisar_core.spice and the
       xschem leaf cells), with the comparator pair drawn in Magic
   * - ``beisar_cal``
     - Start-up calibration, synthesisable SystemVerilog (rtl/beisar_cal.sv),
       placed and routed on sky130_fd_sc_hd
   * - ``beisar_model``
     - Real-number SystemVerilog model of ``beisar_core`` for chip simulation
       (model/beisar_model.sv), with parameters from block simulations of each
       corner and mismatch sample. It runs in Icarus Verilog, and Verilator reads it without a
       warning (``make model-lint``); no Verilator simulation has been run

The block diagram below shows one conversion path.

::

    vip ─[bootsw]─┬─ topp ─┬─────────────┐        ┌──────────┐
                  │ cdac P │  ┌──────────┴─┐ A/B  │  sarreg  │ d[9:0] ┌────────┐ q[9:0]
             [calshort]    ├──┤  comppair  ├─────►│ dual-rail├───────►│ outreg ├──────►
    vin ─[bootsw]─┴─ topn ─┘  │ A, B, trims│      │  cells   │  done  │        │ eoc
                    cdac N    └──▲─────────┘      └────┬─────┘  ────► └────────┘
         bottom plates ◄─────────┼─────────────────────┘ dp, dn
                                 │ clka, clkb                │ written
    clks, mode, cal ──────►[ clkgen: ready detect, starved delay, track ]◄── outputs A, B
    trima, trimb ◄── beisar_cal ◄── q, eoc

The comparator pair is drawn in Magic by an explicit script (metal 1 and 2,
diffusion and poly shown), comparator A on the left and B on the right. Each
comparator is drawn about its own axis, with its p-side devices and nets on
the left and their mirror image on the right, so the input pair is mirrored
rather than common-centroid and a thermal gradient across the axis is not
cancelled. Every matched row ends in two dummies, every tap is strapped in
metal 1, and a p+ ring encloses each comparator. The pair is 21,574 um2.

.. image:: img/comppair_layout.png

2 Ports
=======

The ports of ``beisar_core`` are listed in the following table. The model has
the same ports, with the analog inputs as reals.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vip, vin
     - analog in
     - Differential input, 0.9 V common mode, 0.3 V to 1.5 V on each pin
   * - vref
     - analog in
     - 1.2 V reference, which also supplies the bottom-plate drivers
   * - vdd, vss
     - supply
     - 1.62 V to 1.98 V
   * - clks
     - in
     - Sample clock, 25% high; high tracks, the falling edge starts a
       conversion
   * - mode
     - in
     - 0 selects the 5 MS/s settling delay, 1 the 1 MS/s one
   * - cal
     - in
     - 1 shorts the sampled plates and holds the DAC, for calibration
   * - trima[5:0], trimb[5:0]
     - in
     - Comparator trims, offset binary, 32 is the centre
   * - q[9:0]
     - out
     - Code, offset binary, 512 at 0 V differential
   * - eoc
     - out
     - Rises when q is updated, falls when clks falls

The ports of ``beisar_cal`` are listed in the following table. It runs on
``clks``, whatever the rate.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clks
     - in
     - The converter's sample clock; every state change is on its rising
       edge
   * - rst_n
     - in
     - Reset, active low, asserted asynchronously and released by a
       synchroniser on the rising edge of clks
   * - eoc, q[9:0]
     - in
     - From ``beisar_core``, sampled on the rising edge of clks
   * - cal
     - out
     - To ``beisar_core``; high from reset until the search ends
   * - trima[5:0], trimb[5:0]
     - out
     - To ``beisar_core``; held after the search
   * - busy, done, fail
     - out
     - Search running, codes found, search stopped by missing conversions
   * - range_limit
     - out
     - Raised with done when either trim ended at code 0 or 63, so that the
       offset may lie beyond the trim range

3 Operating conditions
======================

The converter is specified over the conditions below. Every figure of
section 4 holds over them unless a row names a corner.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 1.62
     - 1.80
     - 1.98
     - V
   * - Junction temperature
     - -40
     - 27
     - 125
     - C
   * - Reference vref
     -
     - 1.200
     -
     - V
   * - Input on each pin
     - 0.3
     -
     - 1.5
     - V
   * - Input common mode
     -
     - 0.9
     -
     - V
   * - Sample rate, mode 0
     -
     -
     - 5
     - MS/s
   * - Sample rate, mode 1
     -
     -
     - 1
     - MS/s
   * - clks high time
     -
     - 25
     -
     - % of the period
   * - Source resistance of vip and vin (as simulated)
     -
     - 50
     -
     - ohm
   * - Source resistance of vref (as simulated)
     -
     - 10
     -
     - ohm

The corners of the sign-off are tt_1v80_27C (typical devices and passives,
1.8 V, 27 C), ss_1v62_m40C (slow devices, high resistors and capacitors,
1.62 V, -40 C) and ff_1v98_125C (fast devices, low passives, 1.98 V, 125 C).
The mismatch runs use five or forty fixed seeds at ss_1v62_m40C.

4 Electrical characteristics
============================

The characteristics below hold over the conditions of section 3. Minimum,
typical and maximum are taken over the three corners, and typical is the
tt_1v80_27C value. The source column says where each figure comes from:
*extracted* is ``beisar_core`` with the drawn comparator pair extracted
(capacitance only) and the other blocks as schematics, *schematic* is a
block bench on the schematic, and *model* is ``beisar_model`` with the
parameters that block runs give at the same corner. Every figure comes from
the CI run of commit 4cd3488 (2026-12-25, ``signoff run
signoff/beisar.toml``) unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 34 9 9 9 7 32

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Source, conditions
   * - Resolution
     -
     - 10
     -
     - bit
     -
   * - Full scale, fitted (plus and minus)
     - 1.164
     - 1.171
     - 1.176
     - V
     - extracted, 32-conversion ramp at 5 MS/s
   * - Code error after best-fit gain and offset, 5 MS/s
     -
     - 0.63
     - 0.63
     - LSB
     - extracted, 32 conversions, limit 2
   * - Code error after best-fit gain and offset, 1 MS/s
     -
     -
     - 0.39
     - LSB
     - extracted, 8 conversions, limit 2; no typical is given, because at tt
       the eight levels lie a whole number of codes apart, so quantisation
       error cancels in the fit
   * - Code error with mismatch, after trim
     - 0.44
     -
     - 0.69
     - LSB
     - extracted, 5 seeds at ss_1v62_m40C, 16 conversions
   * - Offset of the fitted line
     - -0.53
     - -0.53
     - -0.47
     - LSB
     - extracted, 5 MS/s ramp
   * - SNDR, 5 MS/s, near-Nyquist sine 1 dB below full scale
     - 59.11
     - 59.54
     - 60.47
     - dB
     - model, 5 seeds at each corner, limit 56
   * - SNDR, 1 MS/s
     - 59.05
     - 59.57
     - 60.40
     - dB
     - model, as above
   * - SFDR, 5 MS/s
     - 77.2
     - 84.7
     - 86.7
     - dB
     - model, as above
   * - ENOB, 5 MS/s
     - 9.53
     - 9.60
     - 9.75
     - bit
     - model, as above
   * - DNL, INL
     -
     - -0.37, 0.36
     -
     - LSB
     - model, tt, sine histogram of 131072 samples, no missing code
   * - Model against transistors, same ramp
     -
     - 1
     - 1
     - LSB
     - largest code difference, 16 conversions at each corner and at two seeds at ss after the trim search, limit 1
   * - Sampling gain, held difference over input
     - 0.9970
     - 0.9978
     - 0.9984
     -
     - block run of the switches, arrays and clkgen
   * - Switch on-resistance
     - 107.7
     - 113.4
     - 124.2
     - ohm
     - schematic, 0.3 V to 1.5 V (typ: 0.9 V)
   * - Switch on-resistance variation
     - 2.46
     - 2.46
     - 3.03
     - %
     - schematic, limit 15 at ss_1v62_m40C
   * - Largest voltage on a thin-oxide device of the switch
     -
     - 1.72
     - 1.88
     - V
     - schematic, limit 1.98; thick-oxide devices at most 2.34 V
   * - Comparator decision time, 1 mV beyond the trip
     - 1.295
     - 1.645
     - 2.335
     - ns
     - extracted, limit 2.5 at ss_1v62_m40C
   * - Comparator regeneration time constant
     -
     -
     - 0.61
     - ns
     - extracted, ss_1v62_m40C, trip bench
   * - Comparator input noise (estimate from .noise)
     - 227
     - 280
     - 348
     - uV rms
     - extracted pair in its integration phase
   * - Comparator offset before trim, sigma (A, B)
     -
     - 4.42, 3.97
     -
     - mV
     - extracted, 40 seeds at ss_1v62_m40C
   * - Residual offset after trim
     -
     -
     - 0.52
     - mV
     - extracted, trim search of the ``cmp`` bench, 40 seeds at ss, limit 1.2
   * - Trim step
     - 0.41
     - 0.55
     - 0.72
     - mV
     - extracted, largest step of each corner, limit 1
   * - Trim span, code 0 to 63
     - 25.75
     - 34.75
     - 45.25
     - mV
     - extracted
   * - Comparator pair current in reset, code 32
     - 1.67
     - 2.22
     - 3.27
     - uA
     - extracted, plus about 0.23 uA at tt for each code of either trim away from 32
   * - Conversion time, clks falling to eoc, 5 MS/s
     - 42.8
     - 59.4
     - 101.1
     - ns
     - extracted, 150 ns available
   * - Conversion time, 1 MS/s
     - 143.1
     - 219.0
     - 537.8
     - ns
     - extracted, 750 ns available
   * - Supply and reference current, 5 MS/s
     - 60.0
     - 64.8
     - 94.3
     - uA
     - extracted, limit 500 at tt, trims at code 32
   * - Supply and reference current, 1 MS/s
     - 17.3
     - 20.9
     - 47.3
     - uA
     - extracted, limit 150 at tt, trims at code 32
   * - kT/C noise of the sampled difference
     -
     -
     - 70
     - uV rms
     - computed from 2.26 pF on each side at ff_1v98_125C

The model's minimum and maximum come from its 15 seeded runs in CI, and its
typical values (SNDR, SFDR, ENOB, DNL and INL) from the nominal run at tt of
``make model-plots`` (commit fdf26da, 2026-12-25), which the seeded runs do
not include. The current at 1 MS/s stays below that at 5 MS/s at every
corner (at ff_1v98_125C 44.8 uA against 81.7 uA from vdd), because each
written register rail is held by a keeper over the long wait of the 1 MS/s
mode (Design failures, 1.7).

The codes and linearity of the model's sine histogram at tt are shown below.

.. image:: img/model_linearity_tt.png

The model's spectrum at tt, for a coherent sine of 4091 cycles in 8192
samples at 5 MS/s, is shown below.

.. image:: img/model_spectrum_tt.png

5 Timing
========

A conversion starts when ``clks`` falls. After a fixed delay that lets the
switches open, comparator A fires, and every bit then costs a decision, the
register write and the settling delay t_set of the mode, except the last,
which has no t_set. ``eoc`` rises when ``q`` holds the new code and falls when
``clks`` falls, so a block clocked on the rising edge of ``clks`` always sees
the code of the conversion that has just ended. A conversion that has not
ended when ``clks`` rises is cut off, and ``q`` keeps the previous code with
``eoc`` low.

The delays of the blocks are given in the following table. They come from the
block runs of the model's parameters at each corner of the CI run of commit
4cd3488 (``model/model_params.py`` in the ``agree`` bench, drawn pair,
nominal, 2026-12-25).

.. list-table::
   :header-rows: 1

   * - Delay
     - ff_1v98_125C
     - tt_1v80_27C
     - ss_1v62_m40C
     - Unit
   * - clks falling to the first comparator clock
     - 1.30
     - 2.14
     - 3.97
     - ns
   * - The same in cal mode
     - 10.75
     - 14.91
     - 27.21
     - ns
   * - Decision at 1 mV beyond the trip
     - 1.32
     - 1.69
     - 2.41
     - ns
   * - Decision output to ``written``
     - 0.23
     - 0.50
     - 0.91
     - ns
   * - t_set, mode 0
     - 2.67
     - 3.96
     - 7.22
     - ns
   * - t_set, mode 1
     - 17.6
     - 28.6
     - 59.8
     - ns
   * - Last decision to ``eoc``
     - 1.28
     - 1.70
     - 2.52
     - ns

The decision time of comparator A against the input beyond its trip point is
shown below (``make params-plots``, commit fdf26da, drawn pair, no mismatch,
2026-12-25), with the model's interpolation. Below 1 mV the model extends the
slope between 1 mV and 10 mV, so at 0.1 mV it gives 2.60 ns against 2.83 ns
on the drawn pair at ss_1v62_m40C. A decision that close to the trip is rare
in a conversion, and the slack of section 4 leaves 41 ns for it.

.. image:: img/decision_time.png

Closer to the trip the decision follows the comparator's regeneration. The
``trip`` bench times decisions of comparator A and the writes of register
cell 9 at 13 inputs from 100 uV below to 100 uV above the trip over the
whole 20 ns of its clock phase. At ss_1v62_m40C the regeneration time
constant is 0.61 ns (from the decade of 100 uV to 10 uV), the slowest decision
took 12.9 ns from the clock edge, 0.3 uV below the trip, and each write
followed its decision by about 0.52 ns (CI run of section 4). A decision
that has not ended when ``clks`` rises is cut off with the rest of its
conversion, as described above. With a slack of about 40 ns at 5 MS/s, a
decision outlasts its conversion only when the input lies within about
1 mV times exp(-40 ns / 0.61 ns) of the trip point, far below the
comparator's noise.

6 Supply current
================

The current of each block at 5 MS/s is given in the following table, from
``make supply-table``, which runs four conversions with one supply source for
each block (drawn pair, tt_1v80_27C, commit fdf26da, 2026-12-25, every
conversion but the first counted). The reference current is counted in the
total. The trims sit at code 32.

.. list-table::
   :header-rows: 1

   * - Block
     - 5 MS/s, uA
   * - clkgen
     - 20.9
   * - comppair
     - 19.5
   * - sarreg
     - 5.8
   * - cdac drivers
     - 1.8
   * - outreg
     - 1.0
   * - bootsw, both
     - 0.76
   * - calshort
     - 0.0001
   * - vref
     - 15.5
   * - Total
     - 65.3

The 1 MS/s deck of the same target stopped in a p-well diode of ``bootsw``
(Design failures, 6.12). At 1 MS/s the ramps give 20.9 uA in all at tt, of
which 3.1 uA is reference current. About 8 uA of the clock generator's current
is its bias branch, and 2.2 uA of the comparator pair's at tt is its two trim
bias branches. Each trim code away from 32 adds about 0.23 uA at tt, so a die
whose trims lie 8 codes from the centre draws about 3.7 uA more than the
table.

7 Calibration
=============

``beisar_cal`` trims both comparators at start-up. After reset it holds
``cal`` high, so every conversion shorts the sampled plates and holds the DAC,
and each decision is the sign of a comparator's own offset at its present
trim. Bits 9, 7, 5, 3 and 1 come from comparator A and bits 8, 6, 4, 2 and 0
from B. The logic ignores the first two conversions, because the bootstrap
capacitors charge only while holding, and then searches both trims at once
from bit 5 down. Each trim bit is set on trial and kept when more than half
of the 45 signs of nine conversions say that the comparator still trips below
zero. A last step alternates the found code and the next one for 18
conversions each and keeps the one that trips nearer zero. Where comparator
noise is comparable to the trim step this about halves the worst residual of
the calibration testbench (1.15 mV without the step, 0.57 mV with it). ``cal`` then
falls with both codes held, and ``done`` rises.

The logic samples ``eoc`` and ``q`` on the rising edge of ``clks`` and changes
its outputs only there. A step of many codes is not settled within one
tracking phase, because the trim bias node recovers slowly, so the conversions
that follow such a step see part of the previous trim. A conversion whose
``eoc`` did not come is repeated. After the fifth such conversion within one
trim bit, the search stops with ``fail`` high and ``cal`` low, and the trims
hold the trial code of that moment.

The parameters of the logic are given in the following table.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Meaning
   * - SKIPPED
     - 2
     - Conversions ignored after reset
   * - CONVERSIONS
     - 9
     - Conversions voted on for each trim bit
   * - ROUNDING
     - 18
     - Conversions at each of the found code and the next one
   * - MISS_LIMIT
     - 4
     - Conversions without ``eoc`` repeated within one trim bit

A search takes 2 + 6 x 9 + 2 x 18 = 92 conversions, 18.4 us at 5 MS/s and
92 us at 1 MS/s.

The trip point of each comparator against its trim code is shown below
(``make params-plots``, commit fdf26da, drawn pair, no mismatch, 2026-12-25).
The trim is monotonic at every code and corner, and its step follows the gm
of the input pair. The step between codes 31 and 32, where the bank changes
sides, is about 0.2 mV.

.. image:: img/trim_transfer.png

The results of the calibration's checks are given in the following table.
The self-checking testbench runs ``beisar_cal`` on the model with the
parameters of the drawn pair at tt, over 26 offset seeds (drawn with a sigma
of 4.5 mV, and fixed cases at plus and minus 15 mV, 0 and both ends of the
trim range), both rates, and four sets of steps and noise: the parameter
run's own, 1 mV steps (the specification's bound), 0.5 mV rms of noise (its
bound at the hot corner) and both together. Each case searches once plainly,
once with a reset in the middle, once with a change of rate, once with four
conversions lost and once with ``eoc`` stopping for good.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
     - Run
   * - Residual offset after the search, each comparator
     - at most 0.57 mV, limit 1.2 mV
     - ``cal_tb``, 208 cases, CI of 22f08c9
   * - Difference of the two residuals
     - under 1.2 mV in every case
     - as above
   * - Failed checks
     - 0
     - as above
   * - Outputs unknown after reset (Icarus)
     - 0
     - reset test, CI of 22f08c9
   * - Setup and hold slack, ss_100C_1v60 and ff_n40C_1v95, 5% derate
     - 4.63 ns and 0.099 ns
     - ``cal_flow``, CI of 22f08c9
   * - Violations after detailed routing
     - 0
     - as above
   * - Area after routing, cells after synthesis
     - 3,638 um2, 338 cells
     - as above
   * - Codes found on the transistor converter, 2 seeds at ss
     - within one code of the bench search, no conversion repeated
     - ``make cal-cosim`` (Recorded runs, section 2)
   * - Residuals left on the model by the search
     - at most 0.41 mV, difference at most 0.54 mV
     - ``model``, 15 runs, CI of 22f08c9

8 Integration notes
===================

8.1 Reference
-------------

``vref`` supplies the bottom-plate drivers, so it carries the DAC's charge.
The core holds about 40 pF of MIM decoupling on ``vref`` (22 plates of
30 um by 30 um), which keeps the most significant step, about 0.6 pC, within
15 mV, and the 10 ohm source of the benches restores it within a bit time.
The reference must deliver 15.4 uA on average at 5 MS/s and 3.1 uA at 1 MS/s
(typical, CI run of 4cd3488), in pulses at every bit. A reference with more than 10 ohm of
source impedance, or with less on-chip decoupling, has not been simulated.

8.2 Input source
----------------

Each input charges about 2.85 pF through the bootstrapped switch (108 to
124 ohm over the corners) while ``clks`` is high. The benches drive vip and
vin through 50 ohm, with which the plates follow the input to within 0.06 mV
5 ns after tracking starts. For settling to a quarter LSB in the 50 ns
tracking phase at 5 MS/s, the time constant must stay below about 6 ns,
so the source resistance of each pin must stay below about 2 kohm
(computed, not simulated); at 1 MS/s the limit is about five times higher.
The source must also absorb the charge that the plates return at the start
of tracking, up to 2.85 pF times the change of the input between samples.

8.3 Full scale
--------------

The top-plate parasitic scales every DAC step by C/(C+Cp), and the
bootstrapped switches return a signal-dependent part of their channel
charge when they open, so the held difference is 0.9970 to 0.9984 times the input
over the corners. No arrangement of top-plate sampling with a 1.2 V
reference reaches plus and minus 1.2 V: a capacitor whose bottom plate
tracks its own input holds no input charge and cancels out of the trip
condition. The fitted full scale is plus and minus 1.164 V to 1.176 V over the corners
against the 1.2 V of the specification. Inputs beyond it give codes 0 or
1023.

8.4 Reset and calibration
-------------------------

``rst_n`` of ``beisar_cal`` must come from a reset synchroniser clocked on
the rising edge of ``clks``, and ``clks`` must run at 5 MS/s or 1 MS/s
during the search. Calibration at 8 MS/s is not supported, because a cal
conversion at the slow corner does not fit the 93.75 ns window. At 5 MS/s
the slowest cal conversion of the five mismatch samples at ss_1v62_m40C ended
6.95 ns before the trims were read (CI run of 4cd3488), a small margin that
stands open in ``signoff/pending``. ``range_limit`` rises with ``done`` when
a trim ended at code 0 or 63, so the offset may lie beyond the trim range and
the residual is then not guaranteed.
While ``busy`` is high the codes on ``q`` are calibration conversions and
must be ignored. ``fail`` means that five conversions within one step gave no
``eoc``, which points to a stopped or too fast ``clks``.

The trims hold their offset only near the temperature at which they were
found. Trims found at 27 C drift by up to 1.88 uV/C for every code away from
32, so a code 31 steps from the centre drifts by up to 58 uV/C. With the
worst residual of the calibration bench (0.57 mV), the residual stays within
1.2 mV for about 10 C. Calibration must therefore be repeated whenever the
die temperature has moved by more than 10 C since the last one. The rule is
estimated from the drift per code of ``make hold-trim`` (schematic pair of the
earlier offset-binary trim bank, five seeds, 2026-12-24) and has not been run
as a held calibration over a 10 C step, nor on the present bank.

8.5 Digital interface
---------------------

``q`` and ``eoc`` are valid at the rising edge of ``clks`` and stay so until
``clks`` falls. The first conversion after power-up gives a wrong code
although ``eoc`` rises, because the bootstrap capacitors charge only while
holding, so the first two codes must be ignored, as ``beisar_cal`` does. At
the slow corner a conversion ends at least 41 ns before the next rising edge
at 5 MS/s (with mismatch) and 212 ns at 1 MS/s. The flow of ``beisar_cal``
assumes that ``eoc`` and ``q`` settle 15 ns before the rising edge and that
``cal`` and the trims may change up to 10 ns after it.

8.6 Real-number model
---------------------

``beisar_model`` has the ports of ``beisar_core`` and reads its parameters
from a file named by the plusarg ``+params=FILE`` (``+seed=N`` seeds its
noise, and ``+noiseless`` turns kT/C and comparator noise off). It stops on a
missing, unknown or unreadable parameter. ``model/model_params.py`` writes
the file from block runs of the corner and mismatch sample that a chip
simulation stands for. The model samples the plate difference as
``sample_gain`` times the input plus ``sample_offset_mv``, adds kT/C of each
side at ``temp_k``, switches each half weight by charge conservation on its
plate, and decides each bit against the comparator's trip point at its trim
code, with ``noise_a_uv`` or ``noise_b_uv`` added to each decision. ``eoc``
rises after the sum of the delays. The parameters of the nominal corners are
given in the following table (CI run of 4cd3488, ``agree`` bench, drawn pair,
comparator A).
Names with s, c, k and N stand for the side (p, n), the comparator (a, b),
the bit of a half weight (9 to 2) and the trim bit (0 to 5).

.. list-table::
   :header-rows: 1

   * - Parameter
     - ff_1v98_125C
     - tt_1v80_27C
     - ss_1v62_m40C
     - Meaning
   * - cap_p_a_9_ff
     - 550.9
     - 697.0
     - 869.2
     - Half a of the weight of bit 9 (cap_s_a_k_ff, cap_s_b_k_ff for every
       half), fF
   * - cap_p_1_ff
     - 4.30
     - 5.45
     - 6.79
     - Weight-1 unit of a side, fF
   * - cap_p_rest_ff
     - 78.8
     - 79.7
     - 82.1
     - Rest of the plate (dummy, switch, short, comparator input, wiring),
       both comparators in reset, fF
   * - ron_ohm
     - 122.6
     - 113.4
     - 110.2
     - Switch on-resistance at mid-range, ohm
   * - sample_gain
     - 0.99703
     - 0.99779
     - 0.99842
     - Held plate difference over the input
   * - sample_offset_mv
     - -0.001
     - 0.005
     - 0.005
     - Held difference at zero input, mV
   * - trip_c_mv
     - -0.006
     - 0.084
     - 0.066
     - Trip point at code 32, mV
   * - trim_c_bit0_mv
     - 0.867
     - 0.649
     - 0.484
     - Change of the trip point with trim bit 0 (trim_c_bitN_mv for each
       bit), mV
   * - noise_c_uv
     - 348
     - 280
     - 227
     - Input-referred noise, estimate from .noise, uV rms
   * - tdec_c_1mv_ns, tdec_c_10mv_ns, tdec_c_100mv_ns
     - 1.32, 1.16, 0.98
     - 1.69, 1.50, 1.26
     - 2.41, 2.22, 1.81
     - Decision time at 1, 10 and 100 mV beyond the trip, ns
   * - t_clka_ns, t_clka_cal_ns
     - 1.30, 10.75
     - 2.14, 14.91
     - 3.97, 27.21
     - clks falling to the first comparator clock, normal and cal, ns
   * - t_write_ns
     - 0.23
     - 0.50
     - 0.91
     - Decision to ``written``, ns
   * - t_set_mode0_ns, t_set_mode1_ns
     - 2.67, 17.6
     - 3.96, 28.6
     - 7.22, 59.8
     - ``written`` to the next comparator clock, ns
   * - t_eoc_ns
     - 1.28
     - 1.70
     - 2.52
     - Last decision to ``eoc``, ns
   * - temp_k, vdd_v
     - 398.15, 1.98
     - 300.15, 1.80
     - 233.15, 1.62
     - Temperature and supply of the corner

9 Open items
============

The items below are not met or not built. Each stands in ``signoff/pending``
with its reason, and CI prints that list.

.. list-table::
   :header-rows: 1

   * - Item
     - State
   * - Full scale (project row)
     - Plus and minus 1.164 V to 1.176 V, below the 1.2 V of the specification for any
       top-plate parasitic (section 8.3)
   * - Trim span (project row)
     - 25.75 mV at ss_1v62_m40C against the 31 mV that covers 4 sigma of the
       pre-trim offset each way
   * - Reset current of the comparator pair (project row)
     - The two bias branches draw 1.7 to 3.3 uA at code 32, and each code
       away from 32 adds about 0.23 uA at tt, against 0.5 uA
   * - Trim during bursts
     - The trim bias dips by 100 to 120 mV at every decision, so at codes
       away from 32 a later decision of a 1 MS/s conversion can see a trim
       more than a step off (Recorded runs, section 1.2)
   * - Calibration margin
     - The slowest cal conversion at ss ends a few nanoseconds before the
       next sample (section 8.4)
   * - Deep n-well diodes of the switch
     - The p-well diodes carry a negligible area, because the sign-off tool
       cannot use the kit's diode without series resistance
   * - Trims over temperature
     - The recalibration rule of section 8.4 is estimated from the drift
       per code of the earlier trim bank, not run
   * - Step comparison
     - One conversion at tt differed by one code from a run with 0.05 ns
       steps on the first drawn pair, and the comparison has not been run on
       the redrawn pair
   * - Calibration logic in the CI ramp
     - ``beisar_cal`` runs on the transistor converter only outside CI
       (Recorded runs, section 2), and ``ramp5mm`` applies its search as a
       bench loop
