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
configuration and adds nine corners, so CI never runs them. ``make crossings``
runs each block bench once at every crossing of process, supply, temperature
and passives (``signoff sim``, no mismatch), ``trip`` and ``cmp`` at the four
skewed corners, and ``ramp5`` at the two passive crossings and the four skewed
corners.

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
   * - sf_1v62_m40C
     - slow NMOS, fast PMOS
     - 1.62 V
     - -40 C
     - typical
   * - fs_1v62_m40C
     - fast NMOS, slow PMOS
     - 1.62 V
     - -40 C
     - typical
   * - sf_1v98_125C
     - slow NMOS, fast PMOS
     - 1.98 V
     - 125 C
     - typical
   * - fs_1v98_125C
     - fast NMOS, slow PMOS
     - 1.98 V
     - 125 C
     - typical

The skewed corners load the three ratioed circuits: the register cell's
keepers against its write stack, the comparators' output inverters, and the
two halves of the starved stage.

2 Results
=========

The table gives the worst figure of each row over the crossings, from
``signoff sim crossings/crossings.toml BENCH --corner ... --samples 0`` on
2026-12-25, comparator pair extracted and the other blocks schematic. ``ron``,
``cdac``, ``calshort`` and ``outreg`` ran at the five crossings of section 1
on commit e9c2225. ``trip`` and ``cmp`` ran at all nine on commit 4cd3488,
the pair with floating idle sources. The cmp rows of the skewed corners are
in section 3.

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
     - 0.028 mV
     - ss_1v62_m40C_typ
     - met
   * - calshort_residue
     - 100 uV
     - 36.0 uV
     - ss_1v62_m40C_low
     - met
   * - trip_single_rail
     - 0
     - 0
     - every crossing and skewed corner
     - met
   * - outreg_loads_code, outreg_eoc_held
     - 1
     - 1
     - every crossing
     - met
   * - comparator_decision
     - 2.5 ns
     - 2.345 ns
     - ss_1v62_m40C_low
     - met
   * - trim_step
     - 1 mV
     - 0.75 mV
     - ss_1v62_125C_typ
     - met
   * - trim_direction
     - above 0 mV
     - 28.0 mV
     - ss_1v62_m40C_typ
     - met
   * - systematic_trip
     - 1 mV
     - 0.094 mV
     - every crossing
     - met
   * - pair_reset_current
     - 0.5 uA
     - 2.22 uA
     - ff_1v98_m40C_high
     - open, as at the locked corners

The thin-oxide devices of ``bootsw`` keep 79 mV below 1.98 V at
ff_1v98_m40C_high, their worst case. The switch opens at most 1.27 ns after
trk falls, at ss and 125 C, within the 2 ns that the first comparator clock
leaves it. At -40 C and 1.62 V the trip bench finds its slowest decisions
within 0.3 uV of the trip, 12.2 to 13.3 ns after the clock, with a
regeneration time constant of 0.43 to 0.82 ns. At 125 C no decision took
longer than 6.3 ns.

The ``ramp5`` runs gave the figures in the following table, on commit e9c2225
(the pair with parked idle units) with the other blocks schematic
(``signoff sim crossings/crossings.toml ramp5 --corner ... -j 2``,
2026-12-25).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code error (LSB)
     - Slack (ns)
     - MSB settling (LSB)
     - Supply and reference (uA)
     - Full scale (V)
   * - ff_1v98_m40C_high
     - 0.54
     - 90.3
     - 0.0002
     - 71.9
     - 1.177
   * - ss_1v62_m40C_low
     - 0.55
     - 76.1
     - 0.158
     - 57.6
     - 1.162
   * - sf_1v62_m40C
     - 0.50
     - 77.6
     - 0.002
     - 59.1
     - 1.170
   * - fs_1v62_m40C
     - 0.56
     - 71.3
     - 0.021
     - 58.0
     - 1.171
   * - sf_1v98_125C
     - 0.57
     - 97.2
     - 0.0007
     - 77.0
     - 1.171
   * - fs_1v98_125C
     - 0.60
     - 90.4
     - 0.019
     - 86.8
     - 1.172

Every code stays within 0.6 LSB of the best-fit line, and every conversion
ends at least 71 ns before the next sample. The MSB settling error is largest
at ss_1v62_m40C_low, because t_set follows the resistor corner through its
res_high_po bias as well as the capacitor corner (Design failures, 4.6). The
full scale is below 1.2 V at every corner, as at the locked ones.

3 Skewed corners
================

The ``cmp`` bench at the skewed corners (commit 4cd3488, nominal) gives the
trim figures of the table below. The output inverters and the latch decide
within 2.25 ns at both cold corners, and the trim keeps its direction with
every step below 1 mV.

.. list-table::
   :header-rows: 1

   * - Corner
     - Decision time (ns)
     - Largest step (mV)
     - Span (mV)
     - Reset current (uA)
   * - sf_1v62_m40C
     - 1.865
     - 0.52
     - 32.75
     - 1.94
   * - fs_1v62_m40C
     - 2.225
     - 0.40
     - 25.0
     - 1.79
   * - sf_1v98_125C
     - 1.375
     - 0.73
     - 46.25
     - 2.58
   * - fs_1v98_125C
     - 1.70
     - 0.70
     - 37.75
     - 2.00

The register cell wrote exactly one rail at every offset of the trip bench at
all four, so neither skew lets the keepers beat a write or a near-trip dip
write both rails.
