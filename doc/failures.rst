.. ----------------------------------------------------------------------------
.. failures.rst  design failures met, with cause and fix
.. ----------------------------------------------------------------------------

==========================
BEISAR design failures
==========================

Each entry is a failure met while building the converter and while making
its drawn and schematic blocks fit for silicon. The run that showed it is
named where one did.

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

1.7 Written register rails drifted up in the 1 MS/s hold
   At ff_1v98_125C the converter drew more from vdd at 1 MS/s than at
   5 MS/s. The supply table at that corner (``supply5`` and ``supply1`` of
   ``benches/supply.toml``, schematic, 2026-12-25) gave 113.0 uA against
   98.9 uA, and put 58.0 uA of the 1 MS/s current in ``sarreg`` against
   13.8 uA at 5 MS/s. A cell's rail is written low through its comparator's
   output, and it floated once the comparator reset. In a copy of the
   ``supply1`` deck that saved the rails, PMOS leakage at 125 C lifted the
   written rails to 0.73 to 0.83 V by the end of the 750 ns hold,
   close to the 0.99 V threshold of the rail's inverter (a DC sweep at the
   same corner), so the inverter and
   the DAC and written gates behind it drew crowbar current (260 uA in the
   register, averaged over 100 ns late in a hold). A longer hold could flip
   the bit. Each rail now has a 0.42/2 um NMOS keeper gated by its
   own inverter. The same deck then keeps the written rails below 30 mV
   over holds of up to 742 ns, and ``sarreg`` draws 8.9 uA at 1 MS/s.

1.8 A cal conversion of the redrawn sample 5 ended too late
   Every device change in ``bootsw``, the first instance of ``beisar_core``,
   redraws the mismatch of every block after it, and the thick-oxide devices
   of 3.11 did so. ``ramp5mm`` at ss_1v62_m40C (extracted pair, 2026-12-25)
   then gave ``cal_missed`` = 1 in sample 5. Hand runs of that sample's deck
   with the start-up file of ``signoff``, so that they drew the same
   mismatch, show its first five cal conversions ending 0.3 to 4.9 ns before
   the read 5 ns ahead of ``clks`` rising, where the longest one of 5.9
   ended 13.5 ns before it, and the sixth (trim bit 0) raised no ``done``. The
   same runs without the register keepers of 1.7 end within 0.8 ns of those
   times and miss the same conversion. In the first cal conversion of that
   sample the first ``clka`` came 31.4 ns after ``clks`` fell, against 26.6
   to 27.9 ns in 5.9, each write was followed by the next clock 8.6 to
   8.9 ns later, against 6.84 to 6.91 ns in 4.6, and each decision took
   3.1 ns. The starved stages of ``clkgen`` are therefore about a quarter
   slower in this draw, and they set the length. The other four samples
   raised ``done`` in every cal conversion. With the measured blocks built
   first (10.11), every sample draws again, and ``ramp5mm`` of commit
   e9c2225 at ss_1v62_m40C raised ``done`` in every cal conversion of all
   five samples. The floating idle sources of 2.14 change the draw once
   more. The margin stays small (1.9), and no fix has been kept.

1.9 Cal conversions without t_set changed the trim votes
   Every bit of a cal conversion still waits t_set after ``written``,
   although the drivers stay in their tracking state. An attempt removed
   that wait in cal: NMOS footers (4/0.15 um) gated by ``calb`` under XD3
   and XD4 of ``clkgen``, and minimum PMOS pull-ups, held ``dlyb`` and
   ``dly`` high, so each comparator fired as soon as the other was idle.
   The devices were placed last in the schematic to keep the mismatch draw
   of every device above them. ``calshort_residue`` was met at tt, ss and
   ff (0.43 uV at most), and the wait before the first ``clka`` stayed at
   14.9, 26.8 and 10.7 ns.

   ``ramp5mm`` prints ``cal_margin_ns``, the least lead of the end of a cal
   conversion (``done`` rising) over the read 5 ns before ``clks`` rises.
   The table gives it at ss_1v62_m40C (schematic ``clkgen``, extracted
   pair, 2026-12-25), with the trim codes found. Before the change, samples
   1 and 2 come from a ``signoff sim`` run stopped in the ramp and samples
   3 to 5 from runs of the same decks with the start-up file of
   ``signoff``, stopped after the trim search. After the change, every
   figure comes from ``signoff sim``, which also gave ``cal_missed`` = 0
   and a ramp code error of 0.44 to 0.58 LSB with the codes it found.

   .. list-table::
      :header-rows: 1

      * - Sample
        - Margin before
        - Codes before
        - Margin after
        - Codes after
      * - 1
        - 5.5 ns
        - 33, 53
        - 63.6 ns
        - 33, 52
      * - 2
        - 15.0 ns
        - 35, 34
        - 65.5 ns
        - 36, 34
      * - 3
        - 11.0 ns
        - 36, 24
        - 64.1 ns
        - 37, 26
      * - 4
        - 23.4 ns
        - 41, 36
        - 68.7 ns
        - 41, 36
      * - 5
        - 21.5 ns
        - 25, 20
        - 66.3 ns
        - 25, 20

   The margin grew by 45 to 58 ns, but the votes of the near-trip steps
   moved. In sample 2, comparator A gave 4 of 5 high votes at trim bit 2
   instead of none. The same deck with the footers held on and the
   pull-ups held off, which restores t_set in cal and keeps the new
   mismatch draw, gave none again (codes 35 and 33), so the shift comes
   from the shorter gap and not from the redrawn ``sarreg``. A decision
   that follows the other comparator's reset within about a nanosecond is
   disturbed by something that t_set lets decay, and its cause has not been
   measured. The trim would then null an offset that normal conversions
   never see, because they decide a full t_set after each write. The
   attempt also lengthened the normal gaps by 12 ps (to ``clka``) and
   32 ps (to ``clkb``) in a run of ``clkgen`` alone at ss_1v62_m40C, and
   the ``ramp5`` slack at that corner fell from 48.95 to 48.57 ns (code
   error 0.49 LSB in both). The change was reverted. A shorter cal gap
   needs the shortest gap that leaves every sample's votes unchanged,
   measured first.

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

2.10 The ``cmp`` search read each decision 2.7 ns after its clock, before a
   decision within about 0.2 mV of the trip had finished at ss, so the trip
   read 0.19 mV high (-0.094 mV against -0.281 mV at ss_1v62_m40C, nominal,
   2026-12-25), as the parameter runs of the model showed. The searches now
   read 4.7 ns after the clock, which gives the same trip as 7.7 ns and costs
   22 s against 18 s a nominal run at ss.

2.11 A minimum foot under every trim unit, switched by the comparator's clock
   and the unit's code bit, reversed the trim. Each rail had 63 feet of
   0.55/0.15 um, driven from a gated supply by one enable a bit and rail, so
   the pair drew no trim current in reset. On the schematic at ss_1v62_m40C
   (``cmp``, nominal, 2026-12-25) both searches ran to code 63 and the span
   was -98.75 mV. The enable reached 0.97 V only 0.3 ns after ``clka``,
   when the drains had already fallen to 1.06 V, and its edge lifted the
   selected unit sources from 0.32 V to 0.40 V before the feet pulled them
   down. The decision then followed the channel charge that the 0.5/4 um
   units took from their drains as their sources fell, about four times the
   effect of their current over the 0.25 ns of integration. Units of 2/1 um
   still gave -14.25 mV at ss and -44.25 mV at ff_1v98_125C. An enable
   driven 1 ns and 3 ns ahead of the clock by a bench source turned the trim
   the right way, but the span was only 11.25 mV and 14.25 mV at ss
   (32.25 mV with static units), because the units' gate charge pulls the
   bias node down and it recovers through the 1350 um resistor over
   microseconds. A unit that is switched at the comparator's own clock edge
   cannot be used, so the static return of 5.7 stays. The reset current in
   those runs was 1.4 uA at ss and 4.0 uA at ff, above 0.5 uA even then.

2.12 With a unit of every weight switched on at every code, on one rail or
   the other, the pair drew 16.7 uA at rest at tt (5.7). The bank is now sign
   and magnitude. Rail n sinks two units for each code above 32 and rail p
   two for each code below, bit 5 picks the rail through a sign switch that
   its bits share, and every idle unit is parked on bias through its bit or
   the sign. Rail p has two extra units for the codes up to 31, and rail n
   two that stay parked, so both drains carry the same load. The code and
   the unit gates stay static, so nothing is switched at the clock edge.
   The table below gives the pair's current with both clocks low
   (extracted pair, nominal, 2026-12-25). Code 32 is the ``cmp`` bench, and
   codes 0 and 63 come from a separate transient of both comparators at
   each end of the range.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Code 32
        - Code 0
        - Code 63
        - Old bank, code 32
      * - tt_1v80_27C
        - 2.22 uA
        - 16.64 uA
        - 16.16 uA
        - 16.71 uA
      * - ss_1v62_m40C
        - 1.67 uA
        - 12.57 uA
        - 12.22 uA
        - 12.63 uA
      * - ff_1v98_125C
        - 3.26 uA
        - 21.22 uA
        - 21.10 uA
        - 21.63 uA

   Each code away from 32 adds 0.23 uA at tt to its comparator. Over the 40
   seeds of ``cmp`` at ss_1v62_m40C the trims lay 7.8 codes from 32 on
   average, which puts a typical pair near 5.7 uA at tt. The rest at code 32
   is the two bias branches (1350 um of res_high_po into eight units each),
   which alone exceed the 0.5 uA of the reset-current row. Near code 32 no
   trim current helps the drains down, so the decision time at ss rose from
   2.25 ns to 2.375 ns nominal, and from 2.315 ns to 2.44 ns in the slowest
   of the 40 seeds. The half step that the old code 32 left on rail n is
   gone, and the trip at code 32 is 0.28 mV at tt, ss and ff.

2.13 The trim span at ss_1v62_m40C is 27.25 mV (28.75 mV with the old bank)
   against the 31 mV that covers 4 sigma of the pre-trim offset each way.
   It cannot be raised with the unit current alone, because the step at
   sf_1v98_125C is about twice the step at ss, so a 31 mV span at ss would
   need about 1 mV a step there. ``cmp`` on the extracted pair (nominal,
   2026-12-25) gave the figures in the table below. The skewed corners ran
   from a configuration outside ``signoff/`` and are not held by a row.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Span
        - Largest step
        - Decision time
      * - ss_1v62_m40C
        - 27.25 mV
        - 0.47 mV
        - 2.375 ns
      * - fs_1v62_m40C
        - 24.5 mV
        - 0.44 mV
        - 2.245 ns
      * - sf_1v62_m40C
        - 32.75 mV
        - 0.56 mV
        - 1.90 ns
      * - tt_1v80_27C
        - 36.5 mV
        - 0.61 mV
        - 1.68 ns
      * - fs_1v98_125C
        - 44.0 mV
        - 0.72 mV
        - 1.735 ns
      * - ff_1v98_125C
        - 48.0 mV
        - 0.78 mV
        - 1.32 ns
      * - sf_1v98_125C
        - 53.5 mV
        - 0.85 mV
        - 1.415 ns

   With the old bank, a bias resistor of 1215 um in place of 1350 um raised
   the span at ss from 28.75 mV to 30.25 mV and the step at sf_1v98_125C from
   0.90 mV to 0.96 mV, for 10% more unit current, so the resistor stays at
   1350 um.

2.14 An idle trim unit of 2.12 had its gate and its source on bias and its
   drain on an integrating node. When a decision pulled that node to vss
   the unit conducted backwards at the diode's own operating point, so each
   of the 64 to 128 idle units of a comparator took one unit current out of
   bias. In one transient of the ``burst`` circuit at code 20 (extracted
   pair, tt_1v80_27C, 40 ns spacing, nominal, 2026-12-25) bias at the five
   clock edges stood 0, 21.0, 30.9, 36.1 and 39.0 mV below rest. The idle
   sources now float. A floating source charges to about bias less a
   threshold through its own channel in reset and has no path back to bias,
   so the park switches are gone from both rails (42 devices). With the
   same burst bias stood 7.7 mV above rest and 0.5, 13.8 and 10.9 mV below
   it at the later edges.

   The trip within a burst still moves by more than one step at 1 MS/s.
   Every idle unit still forms its channel when its drain falls and draws
   that charge from bias, which recovers only through the diode and the
   1350 um resistor between decisions. The bias dip of a burst at code 20 and
   40 ns spacing at ss_1v62_m40C was 99.1 mV parked and 103.0 mV floating.
   The table below gives the largest distance of a position's trip from
   the single-decision trip, against a step of about 0.45 mV (extracted
   pair, ss_1v62_m40C, nominal, 2026-12-25). Codes 20 and 44 are the
   ``burst`` bench, and code 0 is a variant of it with one held code. A
   distance of 2 mV or more leaves the search window and is given as
   clipped.

   .. list-table::
      :header-rows: 1

      * - Bank
        - Code
        - 10 ns spacing
        - 40 ns spacing
      * - parked
        - 0
        - 0.34 mV
        - clipped
      * - floating
        - 0
        - 0.18 mV
        - clipped
      * - floating
        - 20
        - 0.44 mV
        - 1.88 mV
      * - floating
        - 44
        - clipped
        - clipped

   In an earlier form of the held-code bursts, fired at 0.4 mV from the
   trip, 4 of the 10 decisions at 40 ns spacing went the wrong way with the
   parked bank, at both corners and both held codes. With floating sources 2 of 10 did at ss_1v62_m40C and 3 of 10 at
   tt_1v80_27C.

   At tt_1v80_27C the floating bank clipped at both codes and both
   spacings. A variant with every idle gate switched to vss and the units
   returned to vss was run on the schematic at ss_1v62_m40C (nominal,
   2026-12-25). Its bias dip was only 12.3 mV at 10 ns and 17.6 mV at
   40 ns, but positions 2 to 5 at code 0 moved 1.6 mV or more at both
   spacings, because the active gates sit behind two minimum switches and lag the
   kick of the falling drains. A third variant on the schematic put the
   bit and sign switches between the integrating node and the unit drains,
   with every unit source on vss, so that an idle channel stays static. Its
   bias dip was 10.3 mV at ss_1v62_m40C and 12.2 mV at tt_1v80_27C, but the
   trim turned over and both held codes put the trip at the 16 mV edge of
   the search, because the switched drain nodes carry their charge onto
   the integrating node at every decision, as in 2.2. No static scheme
   tried holds the trip of a 1 MS/s burst within one step. The bank keeps
   floating sources, because they remove the DC path and 42 devices.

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

3.8 At its drawn area (40 um2) the kit's pw2dn stalls the transient at the
   first edge (timestep too small, ``ron`` at ff). The kit gives the series
   resistance as 900e-12 ohm per m2 while the rest of the model, and ngspice,
   read the area in um2, so the series conductance is 4e10 S. The kit's
   pw2dn_noresistor variant simulates at the drawn area and gives the same
   junction capacitance, but the sign-off tool turns its D line into a
   subcircuit call. The p-well diodes keep the stand-in of 3.1 and stand in
   ``signoff/pending``. ps2dn sits between the supplies and simulates at its
   drawn 192 um2.

3.9 At ff, 1.98 V and 125 C the track edge put 2.09 V from cap_top to gate.
   M6 lifted the bottom plate to a high input before the transfer PMOS had
   charged the gate. M6 is now 0.42/0.5 um, which gives 2.03 V on that pair.
   The clock feedthrough of trk and trkb onto pmos_gate, gate and cascode
   still gives 2.05 V on pairs that rest at vdd while holding.

3.10 At 1.98 V the 1.98 V device limit equals the supply, so a node that
   rests at one rail while its pair rests at the other has no margin, and
   any feedthrough past a rail fails the row. Three changes were tried on
   the ``ron`` deck at ff_1v98_125C (schematic netlist, 2026-12-24). Driving
   trk and trkb with 1 ns edges in place of 150 ps leaves 2.006 V, because
   the 1.2 V input step in hold still pulls gate 26 mV below vss. A
   res_high_po in series with the trk input of M11 (0.35/10 um) gives
   2.039 V, and at 0.35/40 um it delays the transfer PMOS, so cap_top
   leads gate by 2.057 V. A second cascode pull-down (2/0.15 um or
   4/0.15 um) on a trkb delayed through res_high_po gives 2.06 to 2.08 V,
   because the gate then falls ahead of the bottom plate at the start of
   hold. None was kept.

3.11 Thin devices still past 1.98 V with the gate devices thick
   With M7, M8, M10, M12 and M13 moved to g5v0d10v5 devices, ``ron`` at
   ff_1v98_125C (schematic, 2026-12-25) still gave 2.030 V on M9, 2.016 V
   on M14, 2.009 V on M1 and M2, 1.992 V on M3, 1.9806 V on M11 and
   1.9802 V on M5. As tracking starts, trk kicks pmos_gate 51 mV above vdd
   while the bottom plate still sits at vss. The 1.2 V input fall in hold
   pulls cascode 37 mV, pwell 12 mV and the bottom plate 0.2 mV below vss,
   and M3 pulled pwell down at the start of hold while the gate was still
   at vin + vdd. Every device but M1, M2, M4 and M6 is now a g5v0d10v5
   device, and the pull-down M13 is 1/0.5 um, so the gate falls ahead of
   pwell and the bottom plate. The thin devices then stay at or below
   1.88 V at the three corners and 1.90 V at the crossings, and the thick
   ones at or below 2.35 V.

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

4.6 ``ramp5`` at the passive crossing ss_1v62_m40C_low (drawn pair,
   2026-12-24) printed an MSB settling error of 1.07 LSB, against 0.021 LSB
   at ss_1v62_m40C. The time from the bit-9 write to ``clkb`` was 3.78 to
   3.87 ns there, against 6.84 to 6.91 ns at ss_1v62_m40C, because t_set is
   set by the starved bias current of a res_high_po and by MIM loads, so it
   follows both the resistor and the capacitor corner. Three-conversion
   copies of the deck gave 5.56 ns with low resistors and high capacitors
   and 5.17 ns with typical passives. The array follows the capacitors
   alone, and at the crossing the MSB step was within 0.15 LSB of its final
   value 2.0 ns after the write. A copy of the deck in which comparator B
   never fires showed the true error at the moment ``clkb`` would rise:
   0.047 LSB at +1.14 V and 0.044 LSB at -0.04 V on the crossing, 0.046 and
   0.052 LSB at ss_1v62_m40C. The figure came from the measure. Once
   settled, the plate difference wobbles by 0.1 to 0.3 mV within the
   simulator's tolerance, and a last read against the step forced the
   extrapolation ratio to 0.9, which printed nine times the wobble.
   ``measure/ramp.py`` now takes such a reversal as it is when it is no
   larger than the first change. The same crossing run then gives
   0.118 LSB, with the circuit unchanged. The resistor dependence of t_set
   remains and takes about a fifth of the window at low resistors.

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

5.4 The drain nodes still carried 55 to 57 fF of wiring, 28 fF of it to vss,
   because each rail's 63 trim units lay in four rows of horizontal fingers
   about 70 um long, and each drain node ran four such tracks and a trunk.
   At ss_1v62_m40C the extracted pair took 2.65 ns at 1 mV. Each rail is now
   one row of 63 vertical stripes (0.5 um wide, the 4 um channel along y) at
   0.8 um pitch under one bias bar, with the drains joined by a 52 um metal 1
   bus on the edge nearest the core and a dummy stripe at each end on bias.
   The two rails sit side by side with the core over the gap between them.
   The drain nodes carry 16 to 17 fF, and ``cmp`` on the extracted pair at
   ss_1v62_m40C (2026-12-24) gives 2.39 ns.

5.5 The first redrawn pair had a trip point of -15.5 mV at code 32 at
   ss_1v62_m40C, which used up the trim range. The clock trunk ran beside the
   drain_n trunk (1.2 fF), so clk kicked drain_n alone, and the tail trunk
   had been pushed to the drain_p side (2.9 fF against 1.7 fF). The tail now
   takes the core's axis with the drain trunks at equal distances either
   side, its track lies nearest its row, the clock trunk stands 3 um beyond
   the core, and every clock track reaches as far left of the axis as right
   of it. The same run now gives -0.04 mV at code 32.

5.6 With the drain trunks moved off their pins, a via 2 pad landed 55 nm from
   a via 1 pad of the same net on a 0.14 um drain track, and both DRC decks
   reported metal 2 spacing in the notch. A pin pad within 0.7 um of its
   trunk's pad is now joined to it.

5.7 The trim units draw 16.7 uA from vdd while the pair is reset (idle
   transient of the extracted pair at tt_1v80_27C, clka and clkb low, codes
   32, 2026-12-24), because their switches return to vss while reset holds
   the drains at vdd. Two returns that stop this current were drawn and
   extracted, and both cut it to 1.7 uA. Returning the switches to the
   comparator's tail reversed the trim at ff_1v98_125C (-102 mV from code 0
   to code 63), as in 2.3. Returning them through a clocked foot (4/0.15 um,
   gated by the comparator's clock) left the foot node at 0.37 V in reset,
   and at ff_1v98_125C the trim search again ran to code 63 with no trip
   point at the end codes. The charge of the unit sources swamps the trim
   current in both cases. The switches still return to vss.

5.8 With the redrawn pair, ``ramp5mm`` at ss_1v62_m40C (2026-12-24) left 1
   to 3 of the 6 cal-mode conversions without ``done`` at the next sample in
   4 of 5 seeds. A cal conversion waits ten extra starved stages for
   ``calshort`` and then makes ten decisions at zero input, which took 132
   to 139 ns of the 145 ns before the next sample when seed 5's deck was
   run by hand (outside signoff, it drew other mismatch and missed no done).
   Each decision lasted 3.4 to 5.9 ns, and the longer ones come when
   the trim sits at the trip point. The ramp codes of the same seeds are
   within 0.84 LSB. The wait is now shorter (5.9).

5.9 The cal conversions of 5.8 lost their slack to the wait before the
   first decision. After ``clks`` fell, ``clkgen`` waited ten starved
   stages (c1 to c10) so that ``calshort`` settled, which took 36.9 ns
   from the short to the first ``clka`` at ss_1v62_m40C, while the short
   needs about 17 ns there to bring 1.2 V below 100 uV. The stage delay
   follows the resistor corner of the bias and the short does not, so the
   crossing of ss devices with low resistors and low MIM
   (ss_1v62_m40C_low) sets the count. There the short needs about 13.5 ns,
   and five stages would give 11.2 ns and leave 354 uV. The wait now has
   seven stages, fed by a NAND of st2 and ``cal``, so the chain stays still
   in normal conversions, where it drew on the bias that the settling
   stages share.

   The ``calshort`` bench formerly read the plates a fixed 20 ns after the
   short closed, later than the ten-stage wait at ff_1v98_125C (14.9 ns).
   It now runs ``clkgen`` in cal at 5 MS/s and reads the plates at the
   first ``clka``, and it prints that wait as ``wait_ns``. The table gives
   its figures on 2026-12-24 (schematic, crossings from
   ``crossings/crossings.toml``).

   .. list-table::
      :header-rows: 1

      * - Corner
        - Wait
        - Residue
      * - tt_1v80_27C
        - 14.9 ns
        - 0.003 uV
      * - ss_1v62_m40C
        - 26.8 ns
        - 0.63 uV
      * - ff_1v98_125C
        - 10.7 ns
        - 1.3 uV
      * - ss_1v62_m40C_low
        - 14.7 ns
        - 43.5 uV
      * - ss_1v62_m40C_typ
        - 20.1 ns
        - 5.8 uV

   ``ramp5mm`` at ss_1v62_m40C (2026-12-24, extracted pair) then raised
   ``done`` in every cal conversion of seeds 1 to 5 (``cal_missed`` = 0).
   The same decks run again outside ``signoff``, with its start-up file
   so that they drew the same mismatch, put the longest cal conversion at
   131.5 ns of the 145 ns (seed 2), and the first ``clka`` at 26.6
   to 27.9 ns after ``clks`` fell. With the chain still in normal
   conversions, ``ramp5`` at ss_1v62_m40C (2026-12-24) gives 0.62 LSB of
   code error and 48.4 ns of slack.

5.10 The drawn pair put more wiring on the p net of every matched pair than
   on the n net (drain 17.06 against 15.92 fF, latch 12.24 against
   11.26 fF, input 13.43 against 12.15 fF), and the clock coupled 0.325 fF
   to drain_n against 0.090 fF to drain_p, because the generator spread its
   tracks in name order and searched for free trunk positions. The pair is
   now drawn by a short script: each comparator's left half carries the p
   nets and its right half is the same drawing mirrored, the clock trunk
   takes the axis, and the tail joins on two mirrored trunks.
   ``layout/symmetry.py`` reads the extracted netlist and holds every
   matched pair within 3% and the clock's coupling to the two sides within
   10%. Every matched row now ends in two real dummies on the supply or the
   tail, the diode is four unit stripes at each end of the bias bar, and
   every tap is strapped in metal 1 with contacts along its length. The
   extracted figures are given in 5.13.

5.11 The first mirrored draw left latch_p carrying 1.6% more wiring than
   latch_n (8.154 against 8.022 fF). The two latch nets cross the axis on
   two tracks, and only the upper one had the vdd shield beside it. A
   second vdd shield under the lower track gives 8.535 against 8.549 fF.

5.12 Without shields the input buses differed by 6% (23.6 against 25.0 fF),
   because only inn, the lower bus, had the vdd strap as a neighbour. A vss
   line over inp at the same distance gives 25.25 against 25.35 fF. Both
   buses run the full width of the pair so that they have one length, and
   each input net now carries about 12 fF more than before. That adds to
   the top-plate parasitic, so the full scale falls by about 0.4%.

5.13 The extracted figures of the redrawn pair with the sign and magnitude
   bank of 2.12 (``make layout``, 2026-12-25) are given in the table below.

   .. list-table::
      :header-rows: 1

      * - Net pair
        - p net
        - n net
      * - drain_p, drain_n
        - 14.741 fF
        - 14.738 fF
      * - latch_p, latch_n
        - 8.535 fF
        - 8.549 fF
      * - inp, inn
        - 25.25 fF
        - 25.35 fF
      * - clock to drain
        - 0.169 fF
        - 0.169 fF
      * - clock to latch
        - 1.549 fF
        - 1.505 fF

   The pair has 196 devices after the merge, against 174 before, and an
   area of 21,574 um2 against 32,403 um2. ``signoff run
   signoff/comppair.toml`` (2026-12-25) ends SIGNOFF PASS, with a decision
   time of 2.375 ns at ss_1v62_m40C and a trip at code 32 of 0.28 mV at all
   three corners. Its clock-track fault gives 1.22 mV at ss_1v62_m40C,
   1.59 mV at tt_1v80_27C and 2.16 mV at ff_1v98_125C. A clock track of the
   normal width gave only 1.03 mV at ss, so the fault draws it wider.

   ``ramp5`` at tt_1v80_27C (2026-12-25, trims at code 32, other blocks as
   schematics) gave the figures in the table below on the redrawn pair,
   with the old bank (176 devices) and with the sign and magnitude bank
   (196 devices). The machine was shared, so the iterations measure the
   work better than the times.

   .. list-table::
      :header-rows: 1

      * - Bank
        - Iterations
        - Time
        - Code error
        - Full scale
        - Supply
      * - old
        - 126,098
        - 571.6 s
        - 0.77 LSB
        - 1.174 V
        - 77.7 uA
      * - sign and magnitude
        - 126,111
        - 560.3 s
        - 0.82 LSB
        - 1.174 V
        - 65.0 uA

5.14 With the idle sources floating (2.14), the layout script no longer
   draws the park strips, and rail n's two extra units keep their sources
   on their own track with no trunk to bias. The gate tracks of the code
   bits then reach one rail each, bar on rail p and trim on rail n, which
   are mirror images. The pair has 154 devices after the merge, against
   196, and its area is unchanged at 21,574 um2. The matched nets carry the
   same wiring as in 5.13. ``signoff run signoff/comppair.toml``
   (2026-12-25) ends SIGNOFF PASS, with a decision time of 2.335 ns at
   ss_1v62_m40C and a trip at code 32 of 0.09 mV at all three corners. Its
   clock-track fault gives 1.03 mV at ss_1v62_m40C, 1.41 mV at tt_1v80_27C
   and 1.78 mV at ff_1v98_125C.

   The span is smaller at most corners, because the parked units of the idle rail fed
   their backward current into the falling drain of that side and so added
   to the trim. ``cmp`` on the extracted pair (nominal, 2026-12-25) gave
   the figures in the table below. The skewed corners ran from
   ``crossings/crossings.toml`` and are not held by a row.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Span
        - Span, parked
        - Step figure
        - Decision time
        - Reset current
      * - ss_1v62_m40C
        - 25.75 mV
        - 27.25 mV
        - 0.41 mV
        - 2.335 ns
        - 1.67 uA
      * - fs_1v62_m40C
        - 25.0 mV
        - 24.5 mV
        - 0.40 mV
        - 2.225 ns
        - 1.79 uA
      * - sf_1v62_m40C
        - 32.75 mV
        - 32.75 mV
        - 0.52 mV
        - 1.865 ns
        - 1.94 uA
      * - tt_1v80_27C
        - 34.75 mV
        - 36.5 mV
        - 0.55 mV
        - 1.645 ns
        - 2.22 uA
      * - fs_1v98_125C
        - 37.75 mV
        - 44.0 mV
        - 0.70 mV
        - 1.70 ns
        - 2.00 uA
      * - ff_1v98_125C
        - 45.25 mV
        - 48.0 mV
        - 0.72 mV
        - 1.295 ns
        - 3.27 uA
      * - sf_1v98_125C
        - 46.25 mV
        - 53.5 mV
        - 0.73 mV
        - 1.375 ns
        - 2.58 uA

   Over the 40 seeds of ``cmp`` at ss_1v62_m40C the largest residual is
   0.52 mV, the slowest decision 2.405 ns (2.44 ns parked) and every pair
   agrees. The trims lie from code 12 to code 62. The step figure is the
   larger of the step at the trimmed code and the mean step, and the codes
   were not swept one by one, so monotonicity at the skewed corners is not
   shown.

   ``ramp4`` at tt_1v80_27C (2026-12-25, extracted pair, other blocks as
   schematics) gave the figures in the table below. Both runs shared the
   machine with other work, so the iterations measure the work better than
   the times.

   .. list-table::
      :header-rows: 1

      * - Bank
        - Devices
        - Iterations
        - Analysis time
        - Code error
        - Full scale
      * - parked
        - 196
        - 18,991
        - 91.1 s
        - 0.00 LSB
        - 1.1708 V
      * - floating
        - 154
        - 19,038
        - 75.8 s
        - 0.70 LSB
        - 1.1704 V

6 Simulation cost
=================

6.1 Operating point through the transient fallback
   With ``clks`` low at time zero the operating point is taken with the
   asynchronous loop armed and its latches free. Under KLU both gmin and
   source stepping failed and ngspice fell back to a transient operating
   point, which can leave a latch metastable. Every converter bench now
   starts in track, and the same KLU run then converged by dynamic gmin
   stepping. ``measure/ramp.py`` fails a run whose log shows the fallback.

6.2 Output register load pulse too short
   The first latch register opened its latches from ``done_late`` until a
   0.6 um stage switched, 0.2 ns later, and ``en`` never reached vdd/2 in the
   ``outreg`` bench. The stage is now 2 um long, and q settles 0.30 ns before
   ``eoc`` at ss.

6.3 KLU moved a code at the slow corner
   KLU with a relative pivot of 1e-2 cut a six-conversion ramp to about 0.4
   of the first deck's time, and its codes equalled a 0.05 ns run at tt. At
   ss its first counted code was 88 where both 0.05 ns runs (sparse and KLU)
   gave 87. The benches kept the sparse solver until 6.10.

6.4 A single sample cannot be simulated alone
   ``signoff sim`` takes ``--samples`` of 0 or at least 2 and one ``--at``,
   so the calibration input sweep selects its held input through one
   parameter (``cal_fixed``) and runs the nominal circuit.

6.5 A step limit held only around decisions moved codes
   A bench element drove a 1 pF capacitor with a 1 GHz sine whose amplitude
   followed the comparator clocks, so that the truncation-error control kept
   steps near 0.2 ns while a comparator decided and let them grow to 2 ns,
   1 ns or 0.5 ns in between. On ``ramp6`` at tt (schematic pair, 2026-12-24)
   the codes were 8 to 15 LSB off the 0.2 ns deck, which gave 0.39 LSB. The
   first step into a decision began before the clock rose and reached 0.5 ns,
   and with 2 ns steps the settled top plates moved by 0.2 LSB. Widening the
   window to the starved stages that fire each clock (st0, dd2 and c10) left
   9.3 LSB of code error and cost 28 s a conversion against 21.5 s. The
   benches keep the 0.2 ns limit everywhere.

6.6 The drawn pair is costly to simulate
   The extracted pair has 690 devices against 132 in the schematic, because
   every trim unit and switch finger is a device of its own. A ``cmp`` run
   on it took 87 s alone against about 15 s on the schematic. Removing every
   wiring capacitor from the extracted netlist changed the time of a
   decision run by 5%, so the devices and not the parasitics set the cost.
   Mismatch samples of ``cmp`` now stop after the residual search, because
   only the nominal runs are held to the trim step, range and span, and the
   pre-trim search stops at 0.19 mV. Before the shorter pre-trim search, a
   mismatch sample at ss took 53 s alone (seed 8, 5 ps decision steps).

6.7 The drawn pair cost its devices
   Simulated as Magic writes it, the pair is 698 devices, and every ramp
   took about 1.5 times as long as on the schematic pair. The pair is now
   extracted by ``layout/extract_merged.py``: Magic's capacitance-only
   netlist, with the parallel copies of each device (the units of one trim
   bit, the fingers of one transistor) written as one device with ``m`` and
   the kit's ``mult`` and their junction areas summed. It has 174 devices
   and the same 1,241 fF of wiring. A nominal ``cmp`` run at ss_1v62_m40C
   took 21.5 s against 118 s, with every printed figure equal
   (2026-12-24). Each trim bit now draws its mismatch once, with its sigma
   divided by the square root of its unit count, as in the schematic.

6.8 The sampled value depended on where the steps fell
   With steps of up to 0.2 ns through the switch-off edge, the plate
   difference sampled in ``ramp6`` was up to 0.17 mV (tt) and 0.035 mV (ss)
   from that of a 0.05 ns run, and a window that only moved where the steps
   fell on that edge changed it by up to 0.31 mV (drawn pair, 2026-12-24).
   The ramp benches now hold 0.05 ns steps from 0.5 ns before ``clks``
   falls for 3 ns (``benches/ramp_steps.inc``), and the sampled values are
   within 0.011 mV (tt) and 0.005 mV (ss) of the 0.05 ns run.

6.9 A near-tie decision at tt differs from the 0.05 ns run
   In ``ramp6`` at tt on the drawn pair, the fifth conversion (0.590 V)
   leaves 0.12 to 0.24 mV on the plates for comparator B's second
   decision, which is where B trips. Its decision then depends on the step
   during regeneration. The committed deck gives code 767 where the 0.05 ns
   run gives 768, although its sampled value is within 0.011 mV of the
   0.05 ns run's, and a trial deck whose sampled value was 0.06 mV away gave
   768. The other eleven codes at tt and ss are equal, so ``make
   compare-step`` fails at tt. The case is kept as it is.

6.10 KLU stalled on a 5 ps first step
   With the step windows of 6.8 and the merged pair, KLU with a relative
   pivot of 1e-2 gave the sparse solver's codes in ``ramp6`` at tt and ss
   with 0.70 and 0.73 of its analysis time, and the ramps now use it. A
   0.05 ns reference run then stopped at 0.5 ps (time step too small, on a
   trim source's branch), because the first step is a tenth of the print
   step. The print step stays 0.2 ns in every ramp, so the first step is
   20 ps, and the reference runs at tt and ss finished.

6.11 Magic's order of the same netlist moved codes
   Two CI runs of the same circuits and benches (commits f6b5f5d and
   87fca58, which differ only in docs, 2026-12-25) gave
   ramp5 at ff 0.90 and 1.03 LSB of code error, with ten of 32 codes one
   apart, and 0.4 ns of slack apart at ss. Their pair netlists had the same
   devices and the same capacitance on every pair of nets, but Magic writes
   its elements in a different order on every run, and the order moves the
   solver's pivots and so the adaptive steps. With a relative tolerance of
   1e-3, that moves a decision near its trip by a code. The order also
   decides which device takes which draw of a seeded mismatch sample. The
   extraction script now sorts and renumbers the elements, so the same
   layout always gives the same netlist. In the CI run of 121130f the
   pre-trim sigmas are 3.40 and 3.87 mV, against 4.37 and 4.54 mV before,
   for that reason.

6.12 The 1 MS/s run of the supply table stopped
   ``make supply-table`` (commit fdf26da, tt_1v80_27C, 2026-12-25) ran its
   5 MS/s deck, but its 1 MS/s deck stopped at 1.998 us with a time step too
   small in the p-well diode xd3 of ``bootsw`` N, which the probed core
   feeds from its own supply source. The ramps of the same core at 1 MS/s ran
   at every corner in CI. The diode keeps its 1e-6 um2 stand-in area
   (``bootsw_well_diodes`` in ``signoff/pending``), and the cause of the stall
   in the probed deck has not been found.

7 Corners
=========

7.1 The planted trim reversal left ``cmp`` without a trim figure. The
   search runs to code 63, the residual and neighbour searches clip at their
   window edges, and the bench then printed no step. ``cmp`` now prints the
   trip-point move from code 0 to code 63 (``trim_span_mv``) whenever those
   two searches resolve, and the project row ``trim_direction`` holds it
   positive. The reversal gives -43.25 mV at tt against 43.25 mV.

7.2 Moving the bootstrap body tie of the switch to vss raised the
   on-resistance variation at ss only to 8.8%, under the 15% limit, so that
   slip is no test of ``switch_ron_flatness``. The planted bootstrap slip is a
   bottom-plate tie drawn to vss, which gives 22,000%.

7.3 The supply rows imply about 25 uA of static current. An idle transient
   of each block alone at tt (200 ns with ``clks`` low, trims at 32, average
   of the last 100 ns, 2026-12-24) gives 16.9 uA for ``comppair`` and 12.4 uA
   (mode 0) or 8.2 uA (mode 1) for ``clkgen``. In ``comppair`` each selected
   trim unit sinks its current from an integrating node that reset holds at
   vdd, about 63 units of each comparator at code 32, and each trim
   reference resistor adds about 1 uA. In ``clkgen`` the res_high_po branch
   of the starved bias keeps about 8 uA in both modes, because mode 1
   changes only the copy ratio. Neither is cut yet.

8 Model
=======

8.1 Every code of the first model was unknown
   The model marked a conversion unknown when ``$isunknown`` of its control
   inputs (``cal``, ``mode`` and both trims) was true. Icarus 13 returned 1
   for that concatenation with every bit known, so ``q`` was all x while the
   decisions inside were right (a 0.2 V input gave 598). The model now tests
   the reduction XOR of the same inputs against x.

8.2 The testbench ran the calibration for every task
   ``model_tb`` first chose its run by comparing a string plusarg in a
   ``case`` and with ``!=``. Icarus compiled both, but ``vvp`` stopped at
   the comparison with ``%cmp/u operand width mismatch`` after running the
   first branch whatever the plusarg held. The run is now chosen by plusarg
   flags (``+run_cal``, ``+run_ramp``, ``+run_sine``, ``+run_list``).

8.3 The 8192-sample sine took 5.2 s
   With the input stepped every 0.5 ns through the last 20 ns of each track
   phase, an 8192-sample sine at 5 MS/s took 5.2 s of CPU in Icarus (hand
   test parameters, 2026-12-25), of which 1.65 s was the conversions.
   Computing each comparator's trip point once a conversion, not once a
   decision, cut the conversions to 1.07 s. The input is now stepped every
   2 ns through the last 24 ns only, centred in each step, so a plate has
   forgotten the value held before that window by exp(-24 ns / tau), 0.4% at
   tt. Because the steps sit at the same places before every sample, they
   change only the gain and phase of the sampled tone. Four noise seeds gave
   a mean of 59.39 dB with 1 ns steps and 59.39 dB with 2 ns steps. The sine
   now takes about 2 s, and the model part of the ``model`` bench
   (calibration, 1024-level ramp, 8192-sample sine at 5 MS/s and
   4096-sample sine at 1 MS/s) 3.8 s.

8.4 An off-by-one in the MSB was no test of the SNDR row
   Drawing half a of weight 9 with 129 units in place of 128 gave 58.2 dB of
   SNDR with the test parameters of ``tests/cases/model_params_hand.txt``
   (ideal 5.47 fF units, 350 uV of comparator noise), and 65 units in half a of weight 8 gave 55.8 dB, too
   close to the 56 dB limit to rely on at every corner. The planted slip is
   half b of weight 7 drawn with the bus range of weight 6 (16 units in place
   of 32 in both arrays), which gave 32.5 dB on the same parameters.

8.5 A cut-off conversion could write the next one's code
   The delay to ``eoc`` waited in a forked process that read the conversion
   number and code from the block's own variables. When a conversion outlasted
   the next track phase and ended in the next hold phase, the next sample had
   already overwritten both, so the old process wrote the new code early and
   raised ``eoc``. The wait now runs in an automatic task whose arguments are
   copies. A unit test converts in mode 1 with a 300 ns period, where every
   conversion ends about 85 ns into the next hold phase, and expects no
   ``eoc``.

8.6 The model's gain was about 1% above the transistors'
   The ``agree`` runs with the corner parameters of
   ``model/model_params.py`` (2026-12-25, drawn pair, trims at 32) differed
   by 5 LSB at tt_1v80_27C, 4 LSB at ss_1v62_m40C and 7 LSB at ff_1v98_125C.
   The difference grows linearly from the centre to both ends of the ramp, so
   it is a gain error, and the model's full scale (1.170 V at tt) is below the
   transistors' (about 1.181 V from the same ramp). The parameter runs give
   ``cap_p_rest_ff`` of 78 fF at tt and 86 fF at ss, and 64 fF against 83 fF
   on the N side at ff. Rerunning the model alone on the same levels with
   the rest set to 50 fF on both sides agrees within 1 LSB at tt and ss, and
   45 fF within 1 LSB at ff. The model is unchanged, and the rest capacitance
   of the parameter runs is open.

8.7 Agreement with the sampling gain in the model
   With the sampling run of 10.10 in the parameter file and the model
   applying its gain and offset where it samples, ``agree`` gives 1 LSB at
   tt_1v80_27C, ss_1v62_m40C and ff_1v98_125C (drawn pair, 2026-12-25),
   against 5, 4 and 7 LSB without them (8.6). The plate rest stays as the
   parameter runs give it (65.3 fF at tt), so the fit of 45 to 55 fF in 8.6
   had taken up the sampling gain. The remaining differences at tt follow
   the bow of the held value (10.10): where the transistors hold 0.4 to
   0.7 mV more than the line (0.22 to 0.81 V on either side), their codes
   lie one further from mid-scale, and 12 of the 16 codes differ. At ss 2
   codes differ. At ff all 8 differences have the same sign (the model one
   code above), so about half an LSB of offset adds to the bow there. The
   model's full scale in the ``model`` runs is 1.181 V at tt, against
   1.1804 V from the ramp5 record of 10.10.

   The ``model`` bench with five samples at each corner (2026-12-25) gives
   59.19 to 60.40 dB in all 15 runs, the lowest at ff_1v98_125C sample 5,
   and ss_1v62_m40C samples 1 and 3 now give figures (10.8). The nominal
   runs give 60.12, 60.39 and 59.58 dB at tt, ss and ff. The weight slip of
   8.4, applied to a copy of the project with this model, gives 26.8 dB at
   each corner (nominal).

9 Calibration logic
===================

9.1 A plain search left residuals up to a step and more
   Each trim bit of the first ``beisar_cal`` kept its trial when most of the
   45 signs of nine cal conversions were ones, so the search ends on the
   highest code whose trip point is below zero and leaves up to one step.
   Noise near the trip point adds to that, because a trial that trips just
   below zero can lose its vote. Over the 192 runs of ``cal_tb`` (parameter
   run at tt_1v80_27C, 2026-12-25) that search left up to 1.15 mV, in the
   cases with 1 mV steps and 0.5 mV rms of noise, against the 1.2 mV limit.
   The search now ends with conversions at the found code c and at c + 1 in
   turn. Noise dithers both, and their ones pass half of the signs exactly
   when the trip points of c and c + 1 straddle zero nearer c + 1, which is
   then kept. With nine conversions at each code the worst residual fell to
   0.67 mV, but the two comparators still differed by up to 1.13 mV, since
   a wrong rounding vote costs a whole step. With 18 at each the same runs
   give 0.57 mV and 0.87 mV. Without noise the count ties and c is kept.

9.2 Icarus reports a known concatenation of ports as unknown
   ``$isunknown({cal, busy, done, fail, trima, trimb})`` returned 1 in
   Icarus while every bit was 0 or 1, so the first reset test counted 244
   unknown outputs. The test now reduces the outputs with XOR and compares
   the result with ``1'bx``. Dropping the reset of one trim register gives
   96 unknown outputs in the same test, so the check still works.

9.3 The stock flow drops the clock waveform at global route
   ``clks`` is high for a quarter of the period. The global route step of
   ORFS (``write_ref_sdc.tcl``) creates the clock again with its period
   alone, so from ``5_1_grt.sdc`` on the falling edge sat at half the
   period and the port delays that counted from it moved by 50 ns. Every
   port delay now counts from the rising edge, and the slack report reads
   the project's own SDC.

9.4 eoc taken at the end of the window failed setup
   The first constraints let ``eoc`` and ``q`` change up to 5 ns before
   ``clks`` rises. The path from ``q`` through the vote adders to the trim
   registers takes about 9 ns at ss_100C_1v60, which gave -4.1 ns of setup
   slack. The longest cal conversion measured on transistors ended 18.5 ns
   before ``clks`` rose at 5 MS/s, so the latest change is now 15 ns before
   the edge, and the slow corner has 4.6 ns of slack.

9.5 The calibration logic in ramp5mm cost too much
   ``ramp5mm`` was rebuilt with ``beisar_cal`` through ``d_cosim`` (one
   conversion a trim bit, no rounding, the ramp after the eight cal
   conversions) in place of its bench loop. At ss_1v62_m40C (two seeds,
   2026-12-25) neither run had finished after 17 CPU-minutes, against 6.7 for
   a seed of the bench loop, because a conversion with the bridges and the
   logic attached takes about 41 s against 15 s (``make cal-cosim``). Five
   seeds would have cost at least 85 CPU-minutes, so the change was dropped,
   ``ramp5mm`` keeps its bench loop, and ``make cal-cosim`` runs the logic on
   the transistors outside CI.

9.6 A search beyond the trim range ended like a good one
   A search whose offset lies beyond the trim range ends at code 0 or 63 and
   raises ``done`` as any other, with a residual of several mV. At
   ss_1v62_m40C the parameter file of sample 1 gives steps of about 0.45 mV
   and a span of about 28 mV, so the +-15 mV edge seeds of ``cal_tb`` lie
   beyond it there. ``beisar_cal`` now raises ``range_limit`` with ``done``
   when either code ends at 0 or 63. ``cal_tb`` checks the flag against the
   codes in every case, and a case whose offsets lie beyond the range of its
   parameter file must end at an end code with the flag raised. A copy of the
   logic with the flag tied low failed 4 checks of an edge seed 40 mV out,
   and one with the flag tied high 4 checks of a drawn seed (``cal_tb`` on
   the file of sample 1 at ss_1v62_m40C, 2026-12-25). With the flag the
   flow's setup slack is 3.28 ns and its hold slack 0.093 ns (``cal_flow``,
   2026-12-25), against 4.63 ns and 0.099 ns before.

10 Model parameters
===================

10.1 Charge meters parked at kilovolts
   The array deck meters each plate's charge as ``cdac.sp`` does, with the
   meter returned to ground through 1e15 ohm. With the switches, the short
   and the comparators on the plates, about 1.3 pA of junction leakage put
   the meter at 1,260 V in the operating point, and the six digits that
   ngspice prints left the weights at three (435 fF, 217.5 fF) at
   ss_1v62_m40C. A 1e12 ohm return mended the weights at tt and ss, but at
   ff_1v98_125C the leakage is far larger, and the nominal run of
   2026-12-25 gave the unit as 4.30833 fF against 550.925 fF for 128 units
   (0.1% off). A current source on each meter now takes away the leakage
   that the operating point shows, and the unit at ff is 4.30408 fF, 128.000
   units to the half of bit 9.

10.2 Weight reads too soon after the step
   With the driver inputs 6 ns apart and the charge read 4.5 ns after each
   step, half b of bit 9 read 0.28% below half a at ss_1v62_m40C, and reads
   just before the next step still left the units 0.04% apart. With steps
   10 ns apart and reads just before the next one, both halves of every
   weight are equal to within 1e-5 without mismatch.

10.3 Plate capacitance from a fast step
   A 1 mV step of a plate read over 0.2 ns caught 1.94 pF of the 3.53 pF
   that an AC run gives at ss_1v62_m40C, because the bottom plates settle
   through their drivers. Read over 5.65 ns with comparator A fired, the
   same step took the kickback of the decision and gave 8.07 pF. The plates
   are read by an AC run (10.9).

10.4 Decision time from a node that never crossed
   The decision time interpolates the last crossing of the losing latch
   node. At 10 mV and 100 mV that node never fell below vdd/2, and the
   interpolation between its first two samples divided by zero and printed
   9e11 ns. A node that stays above vdd/2 now adds no time.

10.5 Start-up file missing from hand runs
   Decks copied out of a run folder and run by hand took 17 to 30 s at
   ss_1v62_m40C, most of it in subcircuit expansion, which grows with the
   square of the kit devices without ``set ngbehavior=hsa`` (400 inverters
   expand in 12 s, 1.8 s with it). Runs under ``signoff`` get its start-up
   file through ``SPICE_USERINIT_DIR``, and a hand run must point there too.

10.6 Timing follows the step limit
   One conversion of the timing deck at ss_1v62_m40C raised ``eoc`` at
   111.1 ns with a 0.5 ns step limit, 116.6 ns with 0.2 ns and 115.6 ns
   with 0.1 ns after the sample clock fell at 20 ns, because the starved
   stages charge their MIM loads slowly and the truncation control lets
   errors build up along the chain. The deck keeps the converter benches'
   0.2 ns, so that the model's delays are those of the ramps.

10.7 The cmp bench's trip sits above the latch's at ss
   The first check of the parameter file against ``cmp`` at ss_1v62_m40C
   (nominal, extracted pair, 2026-12-25) failed: ``cmp`` gave -0.094 mV for
   comparator A at code 32 and the parameter runs -0.264 mV. ``cmp`` reads
   ``outpa`` 2.7 ns after the clock, and at ss a decision within about
   0.2 mV of the trip has not finished then, so it counts as below. With a
   10 ns window the decision is 0 at -0.30 mV and 1 at -0.25 mV, and ``outpa``
   is still at 0.70 V at 3 ns for -0.10 mV. The parameter runs take the sign
   of the latch nodes, which has settled by then. At tt_1v80_27C the two are
   0.04 mV apart, and the check now holds the trips to 0.25 mV.

10.8 Mode-1 t_set longer than the timing run
   In two of five mismatch samples at ss_1v62_m40C (2026-12-25) the
   mode-1 generator's clkb had not risen when the 125 ns run ended, because
   its write came at 60 ns and t_set in mode 1 reached 65.5 ns in sample 1
   against 59.8 ns without mismatch. The failed measure was caught by its
   error line, though the reused vector still held the previous event. The
   mode-1 generator now has its own sample clock falling at 5 ns and its
   write at 45 ns, after its first clka, and every event has a vector of
   its own.

10.9 Plate rest taken while a comparator decides
   The rest of each plate was first read while comparator A integrates (the
   AC reading in reset plus the change of the comparator inputs from 1 mV
   steps), which gave 78.1 fF at tt_1v80_27C. A bench of both plates as in
   the core (nominal, tt, 2026-12-25) tracked +-0.5 V, held, and switched
   bit 9 with both comparators in reset: the plate difference moved by
   587.5 mV, which is 2,847.1 fF of plate for 696.96 fF halves, equal to the
   AC reading in reset (2,847.7 fF), and the held difference was 1.002 times
   the input. The DAC steps come while both comparators are in reset, and a
   comparator that fires scales the sampled input and the steps alike, so
   the thresholds follow the plate in reset. The rest is now read there
   (65.3 fF at tt), and the sampling gain of 1.002 is not in the file.


10.10 Sampling gain from ideal clock edges
   The sampling check of 10.9 drove ``trk`` and ``trkb`` from 0.1 ns PWL
   sources and read a held difference 1.002 times the input. In the ramp5
   record of the CI run of 121130f (tt_1v80_27C, drawn pair), the plate
   difference where the first ``clka`` starts to rise is 0.99519 times the
   input at ``clks`` falling (least squares over the 32 conversions), so the
   model sampled about 0.5% more than the transistors. The switches open on
   the edges that ``clkgen`` makes from ``clks``, and their charge
   injection and clock feedthrough take part of the held difference.
   ``sampling.sp`` now joins both switches, the short, both arrays and the
   comparator pair as in the core, with ``clkgen`` making ``trk``, ``trkb``,
   the short's gates and ``clka`` from a sample clock with 100 ps edges, and
   reads the plates where ``clka`` starts to rise at -1.1, -0.55, +0.55 and
   +1.1 V. A least-squares line through the four held values gives
   ``sample_gain`` and ``sample_offset_mv``. A first version of the run
   at -1, 0 and +1 V gave 0.99487 at tt, and the ramp record gives 0.99487
   and 0.99488 at -0.99561 and +0.99561 V. The table gives the run's
   figures in the ``agree`` runs of 2026-12-25 (nominal).

   .. list-table::
      :header-rows: 1

      * - Corner
        - sample_gain
        - sample_offset_mv
      * - tt_1v80_27C
        - 0.994909
        - -0.0055
      * - ss_1v62_m40C
        - 0.997059
        - 0.0025
      * - ff_1v98_125C
        - 0.991869
        - -0.0273

   The held difference is not a straight line. In the same ramp record its
   ratio to the input is 0.9969 near 0 V and falls to 0.9944 at 1.14 V on
   both sides. The cause of the bow was not isolated. The line through the
   four levels misses them by up to 0.72 mV at tt, and a cubic through the
   same points departs from the line by about 0.8 mV (0.34 LSB) at the ends
   of the range. The fit fails above one LSB.

   The four counted samples each track for 20 ns and hold for 40 ns after
   one uncounted sample that charges the bootstrap capacitors. At
   ss_1v62_m40C the held values are within 0.021 mV of those with the
   ramps' 50 ns of track and 150 ns of hold (hand runs of the deck,
   2026-12-25). Steps are held to 0.05 ns through each switch edge, as in
   the ramps, and to 0.2 ns until ``clka``. The ramps' 0.2 ns through the
   start of each track phase moved no held value by more than 0.01 mV and
   was dropped. The deck takes 5.4 s of CPU at ss_1v62_m40C, and the whole
   parameter run 29.5 s (bench ``params`` of ``model/params/plots.toml``,
   nominal, 2026-12-25).

10.11 Parameter decks drew other mismatch than the converter
   ngspice draws mismatch in the order it builds devices, so a block gets
   the same draw in two decks of the same seed only when the same instances
   come before it. The array deck built both arrays before the switches, the
   short and the pair, the sampling deck the switches first, and
   ``beisar_core`` the switches, the short and the arrays before the pair.
   At ss_1v62_m40C the model's trims for samples 1 to 4 were 37/28, 30/40,
   20/57 and 27/25 against 27/38, 16/26, 45/49 and 23/46 from the search of
   ``ramp5mm`` on the transistors. ``beisar_core`` now builds comppair, cdac
   P, cdac N, bootsw P, bootsw N and calshort first, and every parameter deck
   builds the same instances first, up to the last of them that it needs.
   ``timing.sp`` builds all six on held nodes of their own, because clkgen,
   sarreg and outreg follow them in the core, and that doubles its CPU time
   (8.0 s to 14 to 17 s at ss_1v62_m40C). ``model_params.py`` refuses a deck
   whose instances open otherwise, and ``agree`` reads back ``delvto`` of
   the first FET of comppair and the capacitance of one unit of cdac P in
   its converter deck and fails when they differ from the parameter decks'.
   Both were equal to all printed digits at samples 1 and 2 (``agree``,
   ss_1v62_m40C, drawn pair, 2026-12-25). The comparator deck had always
   built the pair first, so the model's trims stay 37/28, 30/40, 20/57 and
   27/25 (``model``, same corner and date), and the converter's draw moved
   to them: the search of ``ramp5mm`` now ends at 37/27, 29/39, 19/56, 26/24
   and 28/37 at samples 1 to 5, and ``beisar_cal`` on the model takes the
   code above wherever its rounding step finds the crossing nearer to it.
   ``ramp5mm`` still meets its rows at all five samples (0.48 to 0.75 LSB
   after trim, 47.2 ns of slack at least, no cal conversion without
   ``done``). With the search of ``ramp5mm``
   moved into ``ramp_search.inc``, ``agree`` at a mismatch sample takes the
   codes that the transistors found (37/27 and 29/39) and gives 1 LSB at
   both samples, with 1 and 2 of 16 codes different.

10.12 Trip points from ideal clocks at 0.9 V
   With the order of 10.11 the file of sample 1 at ss_1v62_m40C put the
   zero crossing of comparator B's trip at code 28.13, while the search of
   ``ramp5mm`` ended at 27 and read B low at 28 in all five votes. The
   comparator deck clocked the pair from ideal 0.1 ns ramps and held the
   plates at 0.9 V. In the converter the clocks come from the last inverter
   of clkgen (``gate_inv4``), and the plates sit at 889 to 891 mV when a
   comparator fires (ramp of ``agree``, sample 1). Ideal 0.3 ns ramps moved
   both trips of sample 1 by 0.13 and 0.16 mV, so the edge matters. The deck
   now clocks the pair through the same inverter with the core's 8 fF wiring
   estimate, and holds the plates at ``plate_common``, the common mode that
   the sampling run reads where ``clka`` starts. A search ends at the code
   below the crossing, so each file's crossing must lie within a tenth of a
   step of the interval from the code found to the next one (``make
   params-search``). The table gives the crossings against the codes of
   ``ramp5mm`` (ss_1v62_m40C, samples 1 and 2, drawn pair, 2026-12-25).

   .. list-table::
      :header-rows: 1

      * - Sample, comparator
        - ramp5mm code
        - Crossing, ideal clock at 0.9 V
        - Crossing now
      * - 1, A
        - 37
        - 37.257
        - 37.121
      * - 1, B
        - 27
        - 28.134
        - 27.926
      * - 2, A
        - 29
        - 29.897
        - 29.777
      * - 2, B
        - 39
        - 40.090
        - 39.887

   The check of the nominal files against ``cmp`` (``make params-sign``,
   2026-12-25) still holds, with the trips 0.075, 0.066 and 0.129 mV apart
   at tt_1v80_27C, ss_1v62_m40C and ff_1v98_125C. The decision sweep and
   trim sweep of the datasheet's plots keep ideal clocks at 0.9 V.
