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

## 1 Ports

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

## 2 Operation

While `clks` is high both switches track, every register cell is precharged,
both comparators are reset and the arrays sit in their tracking state (half a
of each weight on vref, half b on vss). When `clks` falls the switches open,
and one starved stage (about 2 ns, loaded by two MIM units) later `clka`
fires. Each decision writes one dual-rail cell of `sarreg`. A cell's rails
discharge through each other's node, so the first rail down locks the other
out, and a near-trip decision can never write both. The cell drives its two
bottom-plate drivers directly and toggles `written`. After t_set (two starved
stages) the other comparator fires, once the one that just decided is idle.
The tenth write raises `done`. `outreg`, ten static latches of kit
transistors, opens 0.7 to 1.4 ns later and `eoc` rises 0.3 to 0.4 ns after
the code has settled. `eoc` stays high until `clks` falls, so a
block clocked on the rising edge of `clks` always sees it.

With `mode` = 1 each bias copy of the starved stages carries an eighth of the
current, and t_set grows to about 40 ns for 1 MS/s. With `cal` = 1, `calshort`
joins the top plates after the switches open, `clkgen` waits seven starved
stages more before the first decision, and `sarreg` holds the drivers in their
tracking state, so every decision is the sign of a comparator's own offset.

The top-plate parasitic scales every DAC step by C/(C+Cp), so the full scale
is below the 1.2 V of the specification for any parasitic. The bootstrapped
switches also hold 0.992 to 0.997 times the input. The ramps on the drawn
pair give plus and minus 1.177 V to 1.183 V over the corners, a shortfall of
1.4% to 1.9%.

At start-up `beisar_cal` holds `cal` high, ignores two conversions and
searches both trims from the top bit down, nine conversions a bit, then
rounds each code to the one that trips nearer zero. `beisar_model` is the
real-number model of `beisar_core` for chip simulation, with parameters from
block runs of the corner and mismatch sample that it stands for. The
datasheet, doc/datasheet.rst, gives both modes side by side.

## 3 Results

The table below gives the figures of the specification's rows and of the
project's own rows. The schematic column comes from the CI run of the
previous release of the converter (standard-cell output register, the earlier
bootstrap tie), except the rows marked (s), which come from `signoff sim`
runs of 2026-12-24 on the present schematics. The extracted column comes from
`.ci/run` on a clean clone of commit 22f08c9 (2026-12-25), where every bench
simulates the drawn comparator pair (the project's own capacitance-only
extraction, with the parallel units of each trim bit merged) with the other
blocks as schematics. The corner named is the worst one of that run. Rows
marked open stand in `signoff/pending`.

| Row | Limit | Schematic | Extracted | Worst corner | Status |
|---|---|---|---|---|---|
| ramp5 code error (function_tt, three corners) | 2 LSB | 0.73 LSB | 0.91 LSB | tt_1v80_27C | met |
| ramp5 slack | 0 ns | 55.8 ns | 48.6 ns | ss_1v62_m40C | met |
| ramp1 code error | 2 LSB | 0.46 LSB | 0.82 LSB | tt_1v80_27C | met |
| ramp1 slack | 0 ns | 236.7 ns | 206.3 ns | ss_1v62_m40C | met |
| Code error with mismatch after trim, 5 seeds | 2 LSB | 0.85 LSB | 0.75 LSB | ss_1v62_m40C sample 3 | met |
| Slack with mismatch, 5 seeds | 0 ns | 53.0 ns | 47.1 ns | ss_1v62_m40C sample 2 | met |
| Cal-mode conversions without done, 5 seeds (project row) | 0 | 0 | 0 | ss_1v62_m40C | met |
| Supply at 5 MS/s | 500 uA | 75.7 uA | 78.1 uA | tt_1v80_27C | met |
| Supply at 1 MS/s | 150 uA | 35.4 uA | 35.5 uA | tt_1v80_27C | met |
| Comparator decision time | 2.5 ns | 1.71 ns | 2.36 ns | ss_1v62_m40C | met |
| Comparator residual offset, 40 seeds | 1.2 mV | 0.57 mV | 0.51 mV | ss_1v62_m40C sample 13 | met |
| Comparator pair yield, 40 seeds | 0.975 | 1.0 | 1.0 | ss_1v62_m40C | met |
| Pre-trim offset sigma, A and B (reported) | none | 4.0 mV, 3.5 mV | 3.38 mV, 3.87 mV | ss_1v62_m40C | measured |
| Trim step (project row) | 1 mV | 0.93 mV | 0.81 mV | ff_1v98_125C | met |
| Trim direction, span from code 0 to 63 (project row, s) | above 0 | 32.3 mV | 28.8 mV | ss_1v62_m40C | met |
| Switch on-resistance flatness (s) | 15% | 1.55% | | ss_1v62_m40C | met |
| Bootstrap device voltage (project row, s) | 1.98 V | 2.05 V | | ff_1v98_125C | open |
| calshort residue at the first clka (project row, s) | 100 uV | 1.3 uV | | ff_1v98_125C | met |
| Weight ratio error (project row) | 0.01% | 7e-5% | | ff_1v98_125C | met |
| Trip point, double-rail writes (project row) | 0 | 0 | 0 | tt_1v80_27C | met |
| MSB settling error before bit 8 (project row) | 0.5 LSB | 0.21 LSB | 0.021 LSB | ss_1v62_m40C | met |
| outreg code and eoc hold checks (project rows, s) | 1 | 1 | | all | met |
| 8 MS/s slack (stretch) | 0 ns | conversions unfinished | conversions unfinished | ss_1v62_m40C | unmet |

The rows of the model and the calibration logic are given below, from the
same CI run. The model takes its parameters from block runs of the drawn pair
and the other schematics at the corner and sample of each run.

| Row | Limit | Figure | Worst case | Status |
|---|---|---|---|---|
| Model SNDR, near-Nyquist sine at 5 MS/s, 5 seeds at three corners | 56 dB | 59.19 dB (up to 60.40 dB) | ff_1v98_125C sample 5 | met |
| Model against transistors, 16-conversion ramp | 1 LSB | 1 LSB | every corner | met |
| Failed checks of the calibration testbench, 208 cases | 0 | 0 (worst residual 0.57 mV) | | met |
| Unknown outputs after reset, Icarus | 0 | 0 | | met |
| Setup slack of `beisar_cal`, slow and fast, 5% derate | 0 ns | 4.63 ns | | met |
| Hold slack of `beisar_cal` | 0 ns | 0.099 ns | | met |
| Violations after detailed routing | 0 | 0 | | met |

Every planted fault was caught in that run: the bootstrap slip by
`switch_ron_flatness`, the reversed trim by `trim_direction`, the weight slip
by `model_sndr` (26.8 dB) and the vote sign slip by `calibration_bench`
(2,366 failed checks), and the layout slip of `comppair` by its own
configuration.

Each rail's trim bank is one row of 63 vertical unit stripes whose drain bus
runs next to the core, so each integrating node carries 16 to 17 fF of wiring
(doc/failures.rst, 5.4). The extracted pair decides in 1.68 ns at tt and 1.32
ns at ff. A cal-mode conversion waits seven starved stages for `calshort`
before its first decision, and the longest one at ss took 131.5 ns of the 145
ns before the next sample (doc/failures.rst, 5.8 and 5.9). Trims found at 27 C
and held drift past 1.2 mV at 125 C, so the datasheet asks for a new
calibration after a temperature change of 10 C (doc/runs.rst, section 1.1,
and doc/datasheet.rst, section 8.4). `beisar_cal` itself ran on the
transistor converter through `d_cosim` outside CI, and found codes within one
step of the bench search (doc/runs.rst, section 2). The crossing corners are in doc/crossings.rst,
the comparator runs outside CI in doc/runs.rst, and the cost and accuracy of
the converter benches in doc/simulation.rst.

The supply current of each block comes from `make supply-table`, which runs
four conversions at 5 MS/s and three at 1 MS/s with one supply source a block
(extracted pair, tt_1v80_27C, 2026-12-25, every conversion but the first
counted). Its totals are within 0.8% of the ramps' figures.

| Block | 5 MS/s, uA | 1 MS/s, uA |
|---|---|---|
| comppair | 33.4 | 20.1 |
| clkgen | 20.9 | 10.6 |
| sarreg | 4.8 | 0.95 |
| cdac drivers | 1.8 | 0.36 |
| outreg | 1.4 | 0.21 |
| bootsw, both | 0.86 | 0.17 |
| calshort | 0.0001 | 0.00004 |
| vref | 15.6 | 3.1 |
| Total | 78.7 | 35.5 |

About 17 uA of the comparator pair's current flows while it is reset,
through trim units whose switches return to vss, and about 8 uA of the clock
generator's is its bias branch. Both are static, so they set most of the
current at 1 MS/s (doc/failures.rst, 5.7).

In `ramp5mm` the trims are found by the bench's own search (one cal-mode
conversion of the whole converter a trim bit, with +-1.1 V on the input in
alternate steps), because the 92 conversions of `beisar_cal`'s search cost
about an hour a seed in ngspice. The comparators' input-referred noise,
estimated from `.noise` in the integration phase, is 242 uV rms at ss, 305
uV at tt and 388 uV at ff.

The plot below shows the 32 codes of the typical-corner ramp against their
input, and one conversion of the same run.

![codes](doc/img/ramp5_codes_tt.png)
![conversion](doc/img/conversion_tt.png)

The drawn comparator pair is shown below (metal 1 and 2, diffusion and
poly), with comparator A on the left and B on the right of its axis.

![comppair layout](doc/img/comppair_layout.png)

## 4 Simulation time

Each ramp is one single-thread ngspice run with KLU. Its steps are held to
0.2 ns while the plates settle at the start of track, from 5 ns before each
sample edge until `eoc` rises, and to 0.05 ns through the switch-off edge, but
they may grow to 2 ns between `eoc` and the next track phase and in the middle
of a long track phase (`benches/ramp_steps.inc`, doc/simulation.rst). The
comparator pair is simulated from the project's own extraction, in which the
parallel units of each trim bit are one device (174 devices against 698 in
Magic's netlist, doc/failures.rst, 6.7). A six-conversion ramp at tt then
takes 26,908 transient iterations and 99.7 s against 30,688 iterations and
284.8 s for the earlier deck on Magic's netlist, and a 1 MS/s ramp at tt
67,348 iterations against 135,021 for the earlier deck on the merged pair
(doc/simulation.rst, section 2). The codes equal those of a 0.05 ns run at
ss, and at tt except one conversion where comparator B decides within 0.24 mV
of its trip (`make compare-step` fails there, doc/failures.rst, 6.9).

The table below is what `.ci/run` printed for the clean clone of commit
bded252 on 2026-12-25, on a machine of 8 cores, whose figures equal those of
the run of 22f08c9 in every row. Each time runs from a run's deck (or a
command bench's start) to its log. The planted faults' reruns are not in the
table but are in the whole-run figure, which `.ci/run` takes from the shell's
own `times`. `cal_flow` runs OpenROAD on two cores, so its CPU time is up to
twice the time in the table.

| Bench | Runs | Longest run, s | CPU minutes |
|---|---|---|---|
| ramp5mm | 5 | 387 | 30.2 |
| ramp5 | 3 | 410 | 17.4 |
| ramp1 | 3 | 327 | 11.3 |
| agree | 3 | 238 | 10.9 |
| cmp | 43 | 20 | 8.4 |
| model | 15 | 34 | 8.0 |
| ramp8 | 1 | 305 | 5.1 |
| cal_flow | 1 | 133 | 2.2 |
| trip | 3 | 35 | 1.7 |
| calshort | 3 | 23 | 1.1 |
| comppair/cmp | 3 | 21 | 1.0 |
| cal_tb | 1 | 53 | 0.9 |
| cdac | 3 | 12 | 0.6 |
| outreg | 3 | 4 | 0.2 |
| ron | 3 | 3 | 0.1 |
| Total | 93 | | 98.9 |

The whole run took 109.3 CPU-minutes and 19 minutes on 8 cores, so on 2
cores it needs about an hour, within the 120 minutes that CI allows. The
model, agreement, calibration bench and flow take 22 CPU-minutes in the table,
and the reruns of their two faults about 9 more (the weight slip reruns the 15
model runs), within the 50 CPU-minutes that they may add. The whole run of
commit 121130f, before them, took 101.0 CPU-minutes on a more loaded machine.

## 5 Use

The project needs the sign-off tool `signoff`, installed on the machine, with
ngspice, xschem, Magic, Icarus Verilog, Yosys, OpenROAD with
OpenROAD-flow-scripts under `FLOW_HOME`, KLayout and the SKY130 kit under
`PDK_ROOT`. Its last line is its verdict: only SIGNOFF PASS is signed off;
SIGNOFF OPEN means that every failure stands in `signoff/pending`.

The main job netlists the cells, runs the 5 MS/s ramp at the typical corner,
prints its codes and figures and plots the codes:

    make main

The tests: the measurement scripts' tests, then `signoff run` on every
configuration (`make unit` runs the quick tests alone):

    make test

`make layout` draws the comparator pair in Magic and `make layout-png` its
picture. `make cal-tb` runs the calibration bench on the model, `make
cal-flow` takes `beisar_cal` through the OpenROAD flow, and `make cal-cosim`
runs `beisar_cal` through `d_cosim` on the transistor converter (doc/runs.rst,
section 2). `make model-plots` and `make params-plots` remake the model's and
the comparator's plots of the datasheet, and `make model-lint` reads the model
with Verilator. `make crossings`, `make compare-step` and `make
calibration-sweep` run the crossing corners, the step comparison and the
calibration input sweep outside CI. `make hold-trim`, `make cmp-burst` and
`make calibration-sweep-mismatch` run the comparator runs of doc/runs.rst,
and `make supply-table` the supply current of each block. `make
sweep-corners`, `make sweep-mismatch` and `make sweep-cmp` run the longer
sweeps. `.ci/run` installs what it needs, rebuilds every netlist, runs the
tests and `signoff run` on each configuration in `signoff/`, and prints
`signoff/pending`.

## 6 Files

The following table lists where each part lives.

| Path | Contents |
|---|---|
| cells/*.sch | Leaf cells in xschem; cdac, comppair and sarreg are typed out by their *_sch.py scripts, the gates by gates/gates.py |
| cells/beisar_core.spice | The converter core joining the leaf cells |
| layout/ | The Magic script that draws `comppair`, its extraction with merged units, and the script of its picture |
| rtl/ | `beisar_cal`, the start-up calibration, and `beisar_model`, the real-number model, in SystemVerilog |
| benches/ | ngspice benches of the blocks and the converter, the model's and the calibration's testbenches and command benches, and the model's parameter runs (benches/params/) |
| flow/ | The OpenROAD flow script of `beisar_cal`, its settings and constraints |
| measure/ | Measurement of the ramp records, and plots |
| signoff/ | Sign-off configurations (`beisar`, `comppair`), locked limits and the pending list |
| crossings/ | Configuration of the crossing corners, run by `make crossings` outside CI |
| runs/ | Configuration of the comparator runs and the co-simulation outside CI |
| tests/faults/ | Planted faults, each a patch applied to a copy |
| doc/ | Datasheet, design review, design failures, simulation cost, crossings, recorded runs and plots |
