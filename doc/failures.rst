.. ----------------------------------------------------------------------------
.. failures.rst  design failures met, with cause and fix
.. ----------------------------------------------------------------------------

==========================
BEISAR design failures
==========================

Each entry is a failure met while building the first transistor-level
converter. The run that showed it is named where one did.

1 Converter
===========

1.1 Wrong decisions at residues up to 16 mV
   The first whole-converter ramp at the typical corner gave codes 4 to 11 LSB
   off. The comparators decided wrongly at residues of 5 to 16 mV that the
   ``cmp`` bench resolved at 1 mV. The cause was numerical: with a 0.5 ns
   step limit and the default ``reltol``, the difference between the two
   integrating nodes (a few mV on a 1.8 V swing) was not resolved while they
   fell. With a 0.2 ns step limit every code of the same run is within
   0.3 LSB of the best-fit line. All converter benches use 0.2 ns.

1.2 First comparator clock while the switches were still on
   ``clka`` rose 0.6 ns after ``clks`` fell, when the bootstrapped gate was
   still at 1.1 V. The unloaded start stage was too fast. Two MIM units on
   the start stage now delay the first clock by about 2 ns, after the gate
   has fallen below 0.2 V.

1.3 Supply current not measured
   ``.meas`` lines with parameter windows were not executed when the deck
   runs from its control section. The decks now read the timing parameters
   through small probe sources and measure in the control section.

1.4 Settling figure read the comparator's kickback
   The MSB settling error was first read when ``clkb`` crossed vdd/2, by
   which time the comparator had kicked back about 1.5 mV onto the plates.
   It is now read where ``clkb`` starts to rise (10% of vdd).

1.5 Calibration votes of three out of five
   The first ``ramp5mm`` runs read each cal conversion at hold plus a whole
   period plus hold, which lies inside the next conversion, so bits not yet
   written read as 0. The read now ends 5 ns before ``clks`` rises again, and
   the votes of a comparator are then five or none but for near-trip steps.
   The same runs also read no supply level (``v(vdd)`` was not saved) and
   compared with ``>``, which the control language takes as a redirection.
   ``vdd`` is saved, and the comparisons use ``gt`` and ``ge``.

1.6 No settling figure at the fast corner
   The settling read first needed 2.6 ns between the bit-9 write and the
   bit-8 clock. The fast corner's t_set is shorter, so ``ramp8`` gave no
   figure there. The three reads now split whatever window there is, down to
   1.2 ns.

2 Comparator pair
=================

2.1 Long trim devices at a DC gate bias shifted the trip point the wrong way,
   because their channel charge outweighed their current. That scheme was
   dropped.

2.2 Steering the trim drains between the two sides changed the integrating
   nodes' capacitance with the code and reversed the trim. The units now stay
   on both sides at every code, and only their sources are switched.

2.3 Units sourced on the tail reversed the trim at ff (-0.23 mV a code) and
   kicked the bias by 160 mV. The units now sink to vss, with a MOS capacitor
   on the bias.

2.4 The kit's mismatch model stops with a fatal error at ss and -40 C for
   nfet 0.42/0.15 and for some multi-finger devices (total W 2 to 6 um, 4 to 8
   fingers). The smallest nfet is now 0.55 um wide, and switch widths avoid
   that range.

2.5 A multi-finger diode mirrored single-finger units badly (ff to ss step
   ratio 3.0). The diode is now the same unit device as the trim (ratio
   about 1.8).

2.6 Trim units of 0.5/0.5 um had 14.7 mV threshold sigma, giving carry steps
   up to 1.78 mV and a 1.46 mV residual in one of five samples. The units are
   now 0.5/4 um (4.5 mV sigma).

2.7 Minimum-length latch devices gave a pre-trim sigma of 5 to 7 mV. They are
   now 2/0.3 um.

2.8 A weak output inverter (0.55/0.4 PMOS) met its threshold but gave 2.03 ns
   at ss. Doubling it gave 1.71 ns with the same threshold.

2.9 The trim was first built as one instance per unit, 372 devices in the
   pair, which made the whole converter too slow to simulate. Each weight is
   now one kit device with ``mult`` equal to its unit count; the kit scales
   its mismatch sigma by 1/sqrt(mult), so the statistics of a weight's
   current are those of the separate units.

3 Sampling switch and short
===========================

3.1 The kit's pw2dn and ps2dn diodes, at their drawn area, have a series
   resistance of about 1e-11 ohm, and the transient stalls at the first
   edge. Each well diode is entered with a negligible area and a perimeter
   that carries the area capacitance (pw2dn 19.9 fF against 18.5 fF from the
   drawn geometry at -1 V). The drawn sizes are written beside the diodes.

3.2 The bootstrap capacitor's bottom plate fell to -0.2 V on the track edge,
   putting 2.02 V across a device. An NMOS from vin to the bottom plate,
   gated by trk, holds it.

3.3 The switch gate rose faster than vout followed a 1.2 V input step, putting
   2.36 V from gate to vout at tt. The transfer PMOS is now 0.42/0.3 um.

3.4 At the start of hold the discharge cascode saw 2.24 V at ss. It is now a
   low-threshold device in its own p-well on its source, with a slow
   discharge and a pull-up holding it at vdd while tracking.

3.5 Two devices with their bodies on vss saw 3.3 V from gate to body. They
   moved into a p-well tied to the bottom plate.

3.6 A strong bottom-plate discharge dropped the bottom plate before the gate,
   2.13 V at ff. The device is now 1 um wide.

3.7 A single two-finger ``calshort`` device gives the plates different
   junctions. Mirrored pairs now give both plates the same junctions and
   injection.

4 Capacitor array and output register
=====================================

4.1 Ratios read by ``meas integ`` of a source current were off by up to 2.8%,
   because the measure integrates the sharp edges differently from the
   simulator. The ``cdac`` bench now integrates the current into a 1 pF meter
   through a current-controlled source.

4.2 The meter node floated at DC and nudged the bottom plates by 10 uV. It has
   a 1e15 ohm path to ground.

4.3 The ``outreg`` bench printed ``q_ok = 1`` while its comparisons failed,
   because ngspice's ``if`` does not expand a variable inside a vector name.
   Each value is copied into a plain vector before it is compared.

4.4 One delay cell and the clock buffer delayed the flip-flop clock only
   0.50 ns at tt. Two ``dlygate4sd3_1`` give 0.73 to 0.88 ns.

4.5 With ``dlygate4sd1_1`` on the flag clock, ``eoc`` rose only 0.14 ns after
   the last ``q`` change. ``dlygate4sd3_1`` gives 0.34 to 0.44 ns.

5 Comparator pair layout
========================

5.1 The layout script painted over the previous run's cell, because Magic's
   ``load`` reads an existing ``comppair.mag``. The stale geometry shorted
   every port to the substrate. The script now deletes the file before it
   loads the cell.

5.2 Dummy fingers with their gates on vss or vdd and both diffusions on a
   signal net were reported as extra devices by LVS, which drops only
   devices whose gate, drain and source share one net. The input pair's
   dummies are now tied to the tail, and the other rows use poly-only
   dummies on vss or vdd beside the diffusion.

5.3 With every trunk in a band at the centre, each drain node carried 96 fF
   of wiring and each latch node 28 fF. At ss_1v62_m40C a decision at 1 mV
   did not complete within the bench's 3 ns window, so the trim search found
   no trip point. Trunks now sit at the middle of their pins, the unit array
   lies directly under the core, and the drain tracks run next to their
   rows with 1.5 um of clearance. The drain nodes fell to 57 fF and the
   latch nodes to 11 fF.
