# BEISAR

BEISAR is a 10-bit asynchronous SAR ADC IP on SKY130 for the telemetry and
control loops of a power-management chip. It converts a differential input of
plus and minus 1.2 V around a 0.9 V common mode at 5 MS/s (mode = 0) or
1 MS/s (mode = 1), from one supply of 1.62 V to 1.98 V, over -40 C to 125 C.
The 1.2 V reference and the sample clock come from outside.

Two bootstrapped NMOS switches in deep n-wells sample the input onto the top
plates of two split binary arrays of cap_mim_m3_1 units. When the sample
clock falls, comparator A decides the MSB. Its decision is written into a
dual-rail register cell, which drives the bottom-plate inverters directly and
toggles `written`. A current-starved delay, loaded by MIM units so that it
follows the capacitor corner, then fires comparator B for the next bit while
A resets. The two StrongARM comparators alternate in this way for all ten
bits, so no fast clock exists. The last write raises `done`, the output
register loads the code 1 ns later and `eoc` rises.

```
 vip ─[bootsw]─┬─ topp ─┬─────────────┐        ┌──────────┐
               │ cdac P │  ┌──────────┴─┐ A/B  │  sarreg  │ d[9:0] ┌────────┐ q[9:0]
          [calshort]    ├──┤  comppair  ├─────►│ dual-rail├───────►│ outreg ├──────►
 vin ─[bootsw]─┴─ topn ─┘  │ A, B, trims│      │  cells   │  done  │        │ eoc
                 cdac N    └──▲─────────┘      └────┬─────┘  ────► └────────┘
      bottom plates ◄─────────┼─────────────────────┘ dp, dn
                              │ clka, clkb                │ written
 clks, mode, cal ──────►[ clkgen: ready detect, starved delay, track ]◄── outputs A, B
```

## 1 Results

The table below gives the figures of the specification's rows and of the
project's own rows. Every figure comes from `.ci/run` on a clean clone of
commit 4cd3488 (2026-12-25), in which every bench simulates the drawn comparator
pair (the project's own capacitance-only extraction, with the parallel units
of each trim bit merged) and the other six leaf cells as schematics. The
corner named is the worst one of that run. Rows marked open stand in
`signoff/pending`.

| Row | Limit | Figure | Worst corner | Status |
|---|---|---|---|---|
| ramp5 code error (function_tt, three corners) | 2 LSB | 0.63 LSB | tt_1v80_27C | met |
| ramp5 slack | 0 ns | 48.9 ns | ss_1v62_m40C | met |
| ramp1 code error | 2 LSB | 0.39 LSB | ff_1v98_125C | met |
| ramp1 slack | 0 ns | 212.2 ns | ss_1v62_m40C | met |
| Code error with mismatch after trim, 5 seeds | 2 LSB | 0.69 LSB | ss_1v62_m40C sample 5 | met |
| Slack with mismatch, 5 seeds | 0 ns | 41.0 ns | ss_1v62_m40C sample 1 | met |
| Cal-mode conversions without done, 5 seeds (project row) | 0 | 0, least margin 6.95 ns | ss_1v62_m40C sample 4 | met |
| Supply at 5 MS/s | 500 uA | 64.8 uA | tt_1v80_27C | met |
| Supply at 1 MS/s | 150 uA | 20.9 uA | tt_1v80_27C | met |
| Supply budget at 5 MS/s and 1 MS/s (project rows) | 68 uA, 22 uA | 64.8 uA, 20.9 uA | tt_1v80_27C | met |
| Comparator decision time | 2.5 ns | 2.335 ns | ss_1v62_m40C | met |
| Comparator residual offset, 40 seeds | 1.2 mV | 0.52 mV | ss_1v62_m40C sample 8 | met |
| Comparator pair yield, 40 seeds | 0.975 | 1.0 | ss_1v62_m40C | met |
| Pre-trim offset sigma, A and B (reported) | none | 4.42 mV, 3.97 mV | ss_1v62_m40C | measured |
| Trim step (project row) | 1 mV | 0.72 mV | ff_1v98_125C | met |
| Trim direction, span from code 0 to 63 (project row) | above 0 | 25.75 mV | ss_1v62_m40C | met |
| Trim span (project row) | 31 mV | 25.75 mV | ss_1v62_m40C | open |
| Pair current while reset, code 32 (project row) | 0.5 uA | 3.27 uA | ff_1v98_125C | open |
| Systematic trip at code 32 (project row) | 1 mV | 0.094 mV | every corner | met |
| Switch on-resistance flatness | 15% | 3.00% | ss_1v62_m40C | met |
| Thin-oxide device voltage of bootsw (project row) | 1.98 V | 1.879 V | ff_1v98_125C | met |
| Thick-oxide device voltage of bootsw (project row) | 5 V | 2.343 V | ss_1v62_m40C | met |
| Switch open after trk falls, gate boosted after trk rises (project rows) | 2 ns, 31.25 ns | 0.97 ns, 11.25 ns | ss_1v62_m40C | met |
| calshort residue at the first clka (project row) | 100 uV | 0.43 uV | ss_1v62_m40C | met |
| Weight ratio error (project row) | 0.01% | 7e-5% | ff_1v98_125C | met |
| MSB settling error, block and converter (project rows) | 1.17 mV, 0.5 LSB | 0.10 mV, 0.020 LSB | ss_1v62_m40C | met |
| Double-rail writes at the trip point (project row) | 0 | 0 | every corner | met |
| outreg code and eoc hold checks (project rows) | 1 | 1 | every corner | met |
| Full scale, fitted (project row) | 1.2 V | 1.164 V (up to 1.176 V) | ff_1v98_125C | open |
| 8 MS/s slack (stretch) | 0 ns | conversions unfinished | ss_1v62_m40C | unmet |

The rows of the model and the calibration logic are given below, from the
same run. The model takes its parameters from block runs of the drawn pair
and the other schematics at the corner and mismatch sample of each run.

| Row | Limit | Figure | Worst case | Status |
|---|---|---|---|---|
| Model SNDR, near-Nyquist sine at 5 MS/s, 5 seeds at three corners | 56 dB | 59.11 dB (up to 60.47 dB) | ff_1v98_125C sample 1 | met |
| Model SNDR without mismatch at tt (project row, CI of fdf26da) | 56 dB | 59.54 dB | tt_1v80_27C | met |
| Model against transistors, 16-conversion ramp | 1 LSB | 1 LSB | every corner | met |
| The same after the transistor trim search, 2 seeds (project row) | 1 LSB | 1 LSB | ss_1v62_m40C, both samples | met |
| Failed checks of the calibration testbench, tt and ss, ff (project row) | 0 | 0 | | met |
| Unknown outputs after reset, Icarus | 0 | 0 | | met |
| Setup slack of `beisar_cal`, slow and fast, 5% derate | 0 ns | 3.281 ns | | met |
| Hold slack of `beisar_cal` | 0 ns | 0.093 ns | | met |
| Violations after detailed routing | 0 | 0 | | met |

Every planted fault was caught in that run: the bootstrap slip by
`switch_ron_flatness` (22,972%), the reversed trim by `trim_direction`
(-45.25 mV), the weight slip by the model's SNDR (26.8 dB), the vote sign
slip by `calibration_bench` (2,272 failed checks), and in the `comppair`
configuration the floating dummy by LVS and the clock track beside one drain
by `systematic_trip` (1.03 to 1.78 mV). The `comppair` configuration ended
SIGNOFF PASS with no DRC error and an LVS match, and `beisar` SIGNOFF OPEN on
`full_scale`, `trim_span` and `pair_reset_current` alone.

The supply current of each block at 5 MS/s comes from `make supply-table`,
which runs four conversions with one supply source a block (drawn pair,
tt_1v80_27C, commit fdf26da, 2026-12-25, every conversion but the first
counted). Its total is within 0.7% of the ramp's figure. The trims sit at
code 32, where the trim bank carries no current. The 1 MS/s run of the same
target stopped with a time step too small in a p-well diode of `bootsw` 2 us
into the run (Design failures, 6.12), so no 1 MS/s column is given.

| Block | 5 MS/s, uA |
|---|---|
| clkgen | 20.9 |
| comppair | 19.5 |
| sarreg | 5.8 |
| cdac drivers | 1.8 |
| outreg | 1.0 |
| bootsw, both | 0.76 |
| calshort | 0.0001 |
| vref | 15.5 |
| Total | 65.3 |

The comparator pair draws only its two bias branches while reset at code 32.
Each code away from 32 adds about 0.23 uA at tt to its comparator, so a die
with typical offsets draws about 3.5 uA more than the table. The plot below
shows the 32 codes of the typical-corner ramp against their input, and one
conversion of the same run.

![codes](doc/img/ramp5_codes_tt.png)
![conversion](doc/img/conversion_tt.png)

The drawn comparator pair is shown below (metal 1 and 2, diffusion and
poly), comparator A on the left and B on the right, each drawn about its own
axis.

![comppair layout](doc/img/comppair_layout.png)

## 2 Ports

The ports of `beisar_core` are listed in the following table.

| Port | Direction | Description |
|---|---|---|
| vip, vin | analog in | Input, 0.9 V common mode, 0.3 V to 1.5 V each |
| vref | analog in | 1.2 V reference, also the supply of the bottom-plate drivers |
| vdd, vss | supply | 1.62 V to 1.98 V |
| clks | in | Sample clock, high = track, conversion starts on its falling edge |
| mode | in | 0 = 5 MS/s settling delay, 1 = 1 MS/s settling delay |
| cal | in | 1 = input plates shorted after sampling and DAC held, for calibration |
| trima5 to trima0, trimb5 to trimb0 | in | Comparator trims, offset binary, 32 is the centre |
| q9 to q0 | out | Code, offset binary, 512 at 0 V differential |
| eoc | out | Rises when q is updated, falls when clks falls |

## 3 Operation

While `clks` is high both switches track, every register cell is precharged,
both comparators are reset and the arrays sit in their tracking state (half a
of each weight on vref, half b on vss). When `clks` falls the switches open,
and one starved stage (about 2 ns, loaded by two MIM units) later `clka`
fires. Each decision writes one dual-rail cell of `sarreg`. A cell's rails
discharge through each other's node, so the first rail down locks the other
out, and a near-trip decision can never write both. A weak keeper holds the
written rail low until the next track phase, so it cannot drift up over the
long wait of the 1 MS/s mode. The cell drives its two bottom-plate drivers
directly and toggles `written`. After t_set (two starved stages) the other
comparator fires, once the one that just decided is idle. The tenth write
raises `done`. `outreg`, ten static latches of kit transistors, opens 0.7 to
1.4 ns later and `eoc` rises 0.3 to 0.4 ns after the code has settled. `eoc`
stays high until `clks` falls, so a block clocked on the rising edge of
`clks` always sees it.

Each comparator's trim is sign and magnitude. Bit 5 picks the integrating
node that gets the trim current, and each code away from 32 switches two unit
sinks (nfet 0.5/4 um on a static bias) onto it. The gates never move with the
comparator clock, so the trim reverses at no corner. The switch and gate
drivers of `bootsw` that face both rails are thick-oxide g5v0d10v5 devices,
so no thin-oxide device sees more than 1.98 V.

With `mode` = 1 each bias copy of the starved stages carries an eighth of the
current, and t_set grows to about 40 ns for 1 MS/s. With `cal` = 1, `calshort`
joins the top plates after the switches open, `clkgen` waits seven starved
stages more before the first decision, and `sarreg` holds the drivers in their
tracking state, so every decision is the sign of a comparator's own offset.

The top-plate parasitic scales every DAC step by C/(C+Cp), so the full scale
is below the 1.2 V of the specification for any parasitic. The ramps give
plus and minus 1.164 V to 1.176 V over the corners (CI of 4cd3488).

At start-up `beisar_cal` holds `cal` high, ignores two conversions and
searches both trims from the top bit down, nine conversions a bit, then
rounds each code to the one that trips nearer zero. It raises `range_limit`
when a trim ends at code 0 or 63. `beisar_model` is the real-number model of
`beisar_core` for chip simulation, with parameters from block runs of the
corner and mismatch sample that it stands for: the measured blocks are the
first instances of the core and of every parameter run, so parameter file N
draws the mismatch of converter sample N. The datasheet gives both modes side
by side.

## 4 Simulation time

Each ramp is one single-thread ngspice run with KLU. Its steps are held to
0.2 ns while the plates settle at the start of track, from 5 ns before each
sample edge until `eoc` rises, and to 0.05 ns through the switch-off edge, but
they may grow to 2 ns between `eoc` and the next track phase and in the middle
of a long track phase (`benches/ramp_steps.inc`, Simulation cost, section 1).
The comparator pair is simulated from the project's own extraction, in which
the parallel units of each trim bit are one device (154 devices).

The table below is what `.ci/run` printed for the clean clone of commit
32c5d9c on 2026-12-25, on a machine of 8 cores. Each time runs from a run's deck
(or a command bench's start) to its log. The planted faults' reruns are not in
the table but are in the whole-run figure, which `.ci/run` takes from the
shell's own `times`. `cal_flow` runs OpenROAD on two cores, so its CPU time is
up to twice the time in the table.

| Bench | Runs | Longest run, s | CPU minutes |
|---|---|---|---|
| ramp5mm | 5 | 722 | 53.2 |
| agree | 5 | 767 | 45.8 |
| ramp5 | 3 | 688 | 29.9 |
| ramp1 | 3 | 526 | 17.9 |
| model | 16 | 76 | 17.2 |
| ramp8 | 1 | 714 | 11.9 |
| cmp | 43 | 21 | 9.8 |
| trip | 3 | 121 | 5.8 |
| cal_tb | 3 | 87 | 3.3 |
| cal_flow | 1 | 193 | 3.2 |
| calshort | 3 | 24 | 1.1 |
| comppair/cmp | 3 | 21 | 1.0 |
| cdac | 3 | 18 | 0.8 |
| outreg | 3 | 6 | 0.3 |
| ron | 3 | 4 | 0.2 |
| Total | 98 | | 201.5 |

The whole run took 201.7 CPU-minutes and 32 minutes on 8 cores, so on 2
cores it needs about 101 minutes, within the 120 minutes that CI allows. That
is 61.7 CPU-minutes over the budget of 140 for this phase, which stands open
in `signoff/pending`. The same benches took 151.0 CPU-minutes on a clean clone
of fdf26da and 173.0 on one of 4cd3488: the cost of a conversion on this
machine varies with the load of its host (Simulation cost, section 7).

## 5 Use

The project needs the sign-off tool `signoff`, installed on the machine, with
ngspice, xschem, Magic, Icarus Verilog, Yosys, OpenROAD with
OpenROAD-flow-scripts under `FLOW_HOME`, KLayout and the SKY130 kit under
`PDK_ROOT`. Its last line is its verdict: only SIGNOFF PASS is signed off;
SIGNOFF OPEN means that every failure stands in `signoff/pending`. The
scripts need three Python packages:

    python3 -m pip install numpy pytest matplotlib

The main job builds the netlists and the drawn pair, runs a four-conversion
ramp at 5 MS/s at the typical corner, prints each code as its conversion
ends, then the ramp's figures, two plots and the paths of what it wrote
(about 90 s on one core):

    make main

The tests: the measurement scripts' tests, then `signoff run` on every
configuration (`make unit` runs the quick tests alone):

    make test

`make layout` draws the comparator pair in Magic and `make layout-png` its
picture. `make cal-tb` runs the calibration bench on the model at three
corners, `make cal-flow` takes `beisar_cal` through the OpenROAD flow, and
`make cal-cosim` runs `beisar_cal` through `d_cosim` on the transistor
converter (Recorded runs, section 2). `make model-plots` and `make
params-plots` remake the model's and the comparator's plots of the
datasheet, `make params-search` compares the model's trip points with the
converter's trim search, and `make model-lint` reads the model with
Verilator. `make crossings`, `make compare-step` and `make calibration-sweep`
run the crossing corners, the step comparison and the calibration input sweep
outside CI. `make hold-trim`, `make cmp-burst` and `make
calibration-sweep-mismatch` run the comparator runs of Recorded runs, and
`make supply-table` the supply current of each block. `make sweep-corners`,
`make sweep-mismatch` and `make sweep-cmp` run the longer sweeps. `.ci/run`
installs what it needs, rebuilds every netlist, runs the tests and `signoff
run` on each configuration in `signoff/`, and prints `signoff/pending`.

## 6 Files

The following table lists where each part lives.

| Path | Contents |
|---|---|
| cells/*.sch | Leaf cells in xschem; cdac, comppair and sarreg are typed out by their *_sch.py scripts, the gates by gates/gates.py |
| cells/beisar_core.spice | The converter core joining the leaf cells, measured blocks first |
| layout/ | The Magic script that draws `comppair`, its extraction with merged units, the check of its matched nets, and the script of its picture |
| rtl/ | `beisar_cal`, the start-up calibration, in SystemVerilog |
| model/ | `beisar_model`, the real-number model, its parameter runs (model/params/) and the script that runs them |
| benches/ | ngspice benches of the blocks and the converter, the main job's ramp, and the model's and the calibration's testbenches and command benches |
| flow/ | The OpenROAD flow script of `beisar_cal`, its settings and constraints |
| measure/ | Measurement of the ramp records, and plots |
| signoff/ | Sign-off configurations (`beisar`, `comppair`), locked limits and the pending list |
| crossings/ | Configuration of the crossing corners, run by `make crossings` outside CI |
| runs/ | Configuration of the comparator runs and the co-simulation outside CI |
| tests/faults/ | Planted faults, each a patch applied to a copy |
| doc/ | Datasheet, design review, design failures, simulation cost, crossings, recorded runs and plots |
