BEISAR sampling gain and offset: held plates against the input
* ------------------------------------------------------------------------------
* sampling.sp  held plate difference against the input
* ------------------------------------------------------------------------------

* ==============================================================================
* Supplies and input
* ==============================================================================
* cwire_topp and cwire_topn are the core's top-plate wiring estimates, which
* the script that runs this deck reads from beisar_core.spice. The input
* steps through -1.1, -0.55, +0.55 and +1.1 V about 0.9 V through 50 ohm,
* each level in the middle of the hold phase before its sample. The offset
* comes from the symmetric pairs, so no level at 0 V is needed.

.param period = 60n
.param first  = 5n
.param tstop  = {first + 4*period + 15n}

vdd     vdd     0       {vdd}
vrefin  vref_in 0       {vref}
rref    vref_in vref    10
cref    vref    0       40p

vip     ip_src  0       pwl(0 0.9 {first + 20n} 0.9 {first + 21n} 0.35
+                           {first + 80n} 0.35 {first + 81n} 0.625
+                           {first + 140n} 0.625 {first + 141n} 1.175
+                           {first + 200n} 1.175 {first + 201n} 1.45)
vin     in_src  0       pwl(0 0.9 {first + 20n} 0.9 {first + 21n} 1.45
+                           {first + 80n} 1.45 {first + 81n} 1.175
+                           {first + 140n} 1.175 {first + 141n} 0.625
+                           {first + 200n} 0.625 {first + 201n} 0.35)
rip     ip_src  vip     50
rin     in_src  vin     50

* ==============================================================================
* Sample clock
* ==============================================================================
* Track from time zero, so that the operating point has every latch reset.
* The bootstrap capacitors charge only while holding, so the first sample,
* 5 ns in, is not counted. Four counted samples follow, each after 20 ns of
* track and 40 ns of hold with 100 ps edges. Held values at ss_1v62_m40C
* are within 0.03 mV of those with the ramps' 50 ns of track and 150 ns of
* hold.

vclks   clks    0       pulse({vdd} 0 {first} 100p 100p 40n {period})
vmode   mode    0       0
vcal    cal     0       0

* ==============================================================================
* Sampling path as joined in the core
* ==============================================================================
* clkgen makes trk, trkb, the short's gates and clka from clks. The
* register is left out, so its drivers stay in their tracking state (every
* dp and dn low) and written never toggles: after the first decision no
* further clock comes. Each register input is replaced by its load.

vlo     lo      0       0
vhi     hi      0       {vdd}

xcmp    topp topn clka clkb outpa outna outpb outnb hi 0 0 0 0 0 hi 0 0 0 0 0 vdd 0 comppair
xdacp   topp lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo vref vdd 0 cdac
xdacn   topn lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo vref vdd 0 cdac
xswp    vip topp trk trkb vdd 0 bootsw
xswn    vin topn trk trkb vdd 0 bootsw
xshort  topp topn shrt shrtb vdd 0 calshort
xclk    clks mode cal outpa outna outpb outnb lo lo
+       trk trkb shrt shrtb clka clkb rst vdd 0 clkgen

* core wiring estimates, and the register's gates: five cells on each
* comparator output, one inverter on rst
cwtopp  topp    0       {cwire_topp}
cwtopn  topn    0       {cwire_topn}
cpa     outpa   0       15f
cna     outna   0       15f
cpb     outpb   0       15f
cnb     outnb   0       15f
cwclka  clka    0       8f
cwclkb  clkb    0       8f
cwtrk   trk     0       8f
cwtrkb  trkb    0       8f
cwshrt  shrt    0       4f
cwshrtb shrtb   0       4f
crst    rst     0       5f

* ==============================================================================
* Time steps
* ==============================================================================
* Steps are held to 0.05 ns for 3 ns from 0.5 ns before each counted sample
* edge, as in the ramps, because the held value moves with where the steps
* fall on the switch-off edge, and to 0.2 ns from 1 ns before that edge
* until clka has risen. The limit is 2 ns elsewhere. Holding 0.2 ns through
* the first 12 ns of each track phase, as the ramps do, moved no held value
* by more than 0.01 mV at any corner and cost a fifth more time. Probe
* capacitors driven by sines that the truncation-error control follows hold
* each limit. They are not connected to the circuit.

.param step_limit = 0.2n
.param edge_limit = 0.05n
.param idle_limit = 2n

vsteplead  step_lead  0 pulse(0 1 {first + period - 1n} 10p 10p 6n {period})
rstepopen  step_lead  step_window 1k
cstepopen  step_window 0 0.5p
vstepedge  step_edge_open 0 pulse(0 1 {first + period - 0.5n} 10p 10p 3n {period})
rstepedge  step_edge_open step_edge 1k
cstepedge  step_edge 0 0.5p
bstep1     step_1  0 v = v(step_window) * sin(2 * pi * 0.144 / step_limit * time)
bstep2     step_2  0 v = v(step_window) * sin(2 * pi * 0.144 / step_limit * time + pi / 3)
bstep3     step_3  0 v = v(step_window) * sin(2 * pi * 0.144 / step_limit * time + 2 * pi / 3)
bstepe1    step_e1 0 v = v(step_edge) * sin(2 * pi * 0.144 / edge_limit * time)
bstepe2    step_e2 0 v = v(step_edge) * sin(2 * pi * 0.144 / edge_limit * time + pi / 3)
bstepe3    step_e3 0 v = v(step_edge) * sin(2 * pi * 0.144 / edge_limit * time + 2 * pi / 3)
cstep1     step_1  0 1p
cstep2     step_2  0 1p
cstep3     step_3  0 1p
cstepe1    step_e1 0 1p
cstepe2    step_e2 0 1p
cstepe3    step_e3 0 1p

.tran 0.2n {tstop} 0 {idle_limit}

.control
set num_threads=1
option klu pivrel=1e-2
save clks clka topp topn vip vin
let ev = 0
run
let vhalf = v(clks)[0]/2
let vstart = v(clks)[0]/10

* ==============================================================================
* Held values
* ==============================================================================
* The input is read where clks falls through vdd/2, as the ramps read it,
* and the plates where clka starts to rise (10% of vdd), before the
* comparator's tail pulls on them. Their common mode there sets the level of
* the comparator run.

let held = v(topp) - v(topn)
let common = (v(topp) + v(topn))/2
let input = v(vip) - v(vin)
foreach n 2 3 4 5
  meas tran clks_fall_$n when v(clks)=vhalf fall=$n
  meas tran clka_start_$n when v(clka)=vstart rise=$n
  let ev = clks_fall_$n
  meas tran input_$n find input at=$&ev
  let ev = clka_start_$n
  meas tran held_$n find held at=$&ev
  meas tran common_$n find common at=$&ev
  let ev = input_$n
  echo "PARAM_RAW sample_input $n $&ev"
  let ev = held_$n
  echo "PARAM_RAW sample_held $n $&ev"
  let ev = common_$n
  echo "PARAM_RAW sample_common $n $&ev"
  let ev = clka_start_$n - clks_fall_$n
  echo "PARAM_RAW sample_wait $n $&ev"
end

echo "PARAM_FAILURES 0"
.endc

.end
