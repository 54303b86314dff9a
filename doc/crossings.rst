.. ----------------------------------------------------------------------------
.. crossings.rst  block benches at the crossing corners
.. ----------------------------------------------------------------------------

==========================
BEISAR crossing corners
==========================

1 Corners
=========

The locked corners hold process, supply, temperature and passives together.
The crossings pull them apart within the ranges of the specification. They are
defined in ``crossings/crossings.toml``, which includes the sign-off
configuration and adds five corners, so CI never runs them. ``make crossings``
runs each block bench once at every crossing (``signoff sim``, no mismatch),
then ``ramp5`` at the two passive crossings.

The crossing corners are listed in the following table. vref is 1.2 V at each.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_1v62_m40C_typ
     - ss
     - 1.62 V
     - -40 C
     - typical
   * - ff_1v62_125C_typ
     - ff
     - 1.62 V
     - 125 C
     - typical
   * - ss_1v62_125C_typ
     - ss
     - 1.62 V
     - 125 C
     - typical
   * - ff_1v98_m40C_high
     - ff
     - 1.98 V
     - -40 C
     - high
   * - ss_1v62_m40C_low
     - ss
     - 1.62 V
     - -40 C
     - low

2 Results
=========

The table gives the worst figure of each row over the five crossings, from
``signoff sim crossings/crossings.toml BENCH --corner <all five> --samples 0``
on 2026-12-24, schematic netlists. The runs are ``crossings.sim.ron``,
``crossings.sim.cdac``, ``crossings.sim.calshort``, ``crossings.sim.trip``,
``crossings.sim.outreg`` and ``crossings.sim.cmp`` under ``build/signoff/``.
The calshort row comes from the run after the calibration wait was cut to
seven stages, whose bench reads the plates at the first ``clka``
(doc/failures.rst, 5.9). The cdac row was read 4.5 ns after the driver edge,
before the bench moved its read to 3.5 ns, and has not been run again. The
four bootstrap rows and ``switch_ron_flatness`` come from ``ron`` on
2026-12-25, after every device of ``bootsw`` but the switch, its body tie and
the two bottom-plate ties moved to thick oxide (doc/failures.rst, 3.11).

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - At
     - Status
   * - switch_ron_flatness
     - 15%
     - 4.09%
     - ss_1v62_m40C_low
     - met
   * - bootstrap_device_voltage
     - 1.98 V
     - 1.901 V
     - ff_1v98_m40C_high
     - met
   * - bootstrap_thick_voltage
     - 5 V
     - 2.339 V
     - ff_1v98_m40C_high
     - met
   * - bootstrap_open_time
     - 2 ns
     - 1.27 ns
     - ss_1v62_125C_typ
     - met
   * - bootstrap_boost_time
     - 31.25 ns
     - 11.85 ns
     - ss_1v62_m40C_low
     - met
   * - cdac_weight_ratios
     - 0.01%
     - 5.8e-5%
     - ss_1v62_m40C_low
     - met
   * - cdac_msb_settling
     - 1.17 mV
     - 0.0023 mV
     - ss_1v62_m40C_typ
     - met
   * - calshort_residue
     - 100 uV
     - 43.5 uV
     - ss_1v62_m40C_low
     - met
   * - trip_single_rail
     - 0
     - 0
     - every crossing
     - met
   * - outreg_loads_code, outreg_eoc_held
     - 1
     - 1
     - every crossing
     - met
   * - comparator_decision
     - 2.5 ns
     - 1.71 ns
     - ss_1v62_m40C_typ, ss_1v62_m40C_low
     - met
   * - trim_step
     - 1 mV
     - 0.98 mV
     - ff_1v62_125C_typ
     - met
   * - trim_direction
     - above 0 mV
     - 34.75 mV
     - ss_1v62_m40C_typ, ff_1v98_m40C_high
     - met

The thin-oxide devices of ``bootsw`` keep 79 mV below 1.98 V at
ff_1v98_m40C_high, their worst case. The switch opens at most 1.27 ns after
trk falls, at ss and 125 C, within the 2 ns that the first comparator clock
leaves it. The trip row comes from ``trip`` on 2026-12-25, after the register
cells got their low-rail keepers (doc/failures.rst, 1.7). At ss and -40 C that
bench records two of its three decisions within 1 uV of the trip point as
unwritten after 12 ns (``missed_writes = 2``, the same without the keepers at
ss_1v62_m40C), which no row judges,
because the converter ends such a decision when ``clks`` rises. The trim step
of 0.98 mV at ff, 1.62 V and 125 C leaves 2% of margin against its row.

The two ``ramp5`` runs at the passive crossings gave the figures in the
following table, drawn pair extracted and other blocks schematic, 2026-12-24.
They predate the thick-oxide ``bootsw`` and the register keepers, and were
not run again.
The ff_1v98_m40C_high column comes from ``signoff sim crossings/crossings.toml
ramp5 --corner ff_1v98_m40C_high,ss_1v62_m40C_low -j 2``, read with the
earlier settling measure, which can only print the same or a larger figure
than the present one. The ss_1v62_m40C_low column comes from ``signoff sim
crossings/crossings.toml ramp5 --corner ss_1v62_m40C_low -j 1`` with the
present measure (``crossings.sim.ramp5``). Runs of that deck took 20.8 to
35.9 s of ngspice time a conversion, with the load of the machine.

.. list-table::
   :header-rows: 1

   * - Figure
     - ff_1v98_m40C_high
     - ss_1v62_m40C_low
     - Limit
   * - Code error (LSB)
     - 0.78
     - 0.76
     - 2
   * - Slack (ns)
     - 90.3
     - 76.9
     - 0
   * - MSB settling error before bit 8 (LSB)
     - 0.0002
     - 0.118
     - 0.5
   * - Supply and reference (uA)
     - 87.1
     - 69.4
     - 500
   * - ngspice time a conversion (s)
     - 79.8
     - 20.8

Every code stays within 0.8 LSB of the best-fit line. The first run at
ss_1v62_m40C_low printed an MSB settling error of 1.07 LSB, which came from
the measure and not from the array (doc/failures.rst, 4.6). The time from
the bit-9 write to ``clkb`` is 3.78 to 3.87 ns there against 6.84 to 6.91 ns
at ss_1v62_m40C, because t_set follows the resistor corner through its
res_high_po bias as well as the capacitor corner. The MSB step is within
0.15 LSB of its final value 2.0 ns after the write, and its true error when
``clkb`` would rise is 0.047 LSB.
