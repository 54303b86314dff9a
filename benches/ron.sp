BEISAR bootsw on-resistance testbench
* ------------------------------------------------------------------------------
* ron.sp  on-resistance flatness and device stress of bootsw
* ------------------------------------------------------------------------------

* ==============================================================================
* Stimulus
* ==============================================================================
* The run opens on a hold phase, because the bootstrap capacitor charges only
* while holding. Periods 0 to 6 step vin from 0.3 V to 1.5 V and draw 20 uA
* through the switch while it tracks. Periods 7 to 10 swing vin rail to rail.

.param period = 200n

vdd     vdd    0     {vdd}
vtrk    trk    0     pulse(0 {vdd} 150n 150p 150p 49.85n {period})
vtrkb   trkb   0     pulse({vdd} 0 150n 150p 150p 49.85n {period})

vsource source 0     pwl(0     0.3   210n  0.3   211n  0.5   410n  0.5
+                        411n  0.7   610n  0.7   611n  0.9   810n  0.9
+                        811n  1.1   1010n 1.1   1011n 1.3   1210n 1.3
+                        1211n 1.5   1410n 1.5   1411n 0.3   1610n 0.3
+                        1611n 1.5   1810n 1.5   1811n 0.3   2010n 0.3
+                        2011n 1.5)
rsource source vin   50

iprobe  vout   0     pulse(0 20u 152n 100p 100p 46n {period})
cload   vout   0     2.76p

xdut    vin vout trk trkb vdd 0 bootsw

.tran 50p 2.2u
.save v(vin) v(vout) v(trk) v(trkb) v(vdd) v(xdut.gate) v(xdut.cap_top)
+     v(xdut.cap_bottom) v(xdut.pmos_gate) v(xdut.pwell) v(xdut.cascode)

.control
run

* ==============================================================================
* On-resistance
* ==============================================================================
* Each level is read over the last 10 ns of its track phase, some 80 time
* constants after the step from the previous level.

let probe = 20u
let drop  = v(vin) - v(vout)
meas tran drop0 avg drop from=186n  to=196n
meas tran drop1 avg drop from=386n  to=396n
meas tran drop2 avg drop from=586n  to=596n
meas tran drop3 avg drop from=786n  to=796n
meas tran drop4 avg drop from=986n  to=996n
meas tran drop5 avg drop from=1186n to=1196n
meas tran drop6 avg drop from=1386n to=1396n

let ron    = vector(7)
let ron[0] = drop0 / probe
let ron[1] = drop1 / probe
let ron[2] = drop2 / probe
let ron[3] = drop3 / probe
let ron[4] = drop4 / probe
let ron[5] = drop5 / probe
let ron[6] = drop6 / probe

let ron_max_ohm = vecmax(ron)
let ron_min_ohm = vecmin(ron)
let ron_var_pct = (ron_max_ohm - ron_min_ohm) / ron_min_ohm * 100

* ==============================================================================
* Device stress
* ==============================================================================
* Every node pair that some MOS or C1 spans, over the whole run.

let gate       = v(xdut.gate)
let cap_top    = v(xdut.cap_top)
let cap_bottom = v(xdut.cap_bottom)
let pmos_gate  = v(xdut.pmos_gate)
let pwell      = v(xdut.pwell)
let cascode    = v(xdut.cascode)

let stress     = vector(30)
let stress[0]  = vecmax(abs(cap_top    - cap_bottom))
let stress[1]  = vecmax(abs(gate       - cap_bottom))
let stress[2]  = vecmax(abs(pmos_gate  - cap_bottom))
let stress[3]  = vecmax(abs(v(trk)     - cap_bottom))
let stress[4]  = vecmax(abs(v(trkb)    - cap_bottom))
let stress[5]  = vecmax(abs(v(vin)     - cap_bottom))
let stress[6]  = vecmax(abs(cap_bottom))
let stress[7]  = vecmax(abs(cap_top    - gate))
let stress[8]  = vecmax(abs(cap_top    - pmos_gate))
let stress[9]  = vecmax(abs(cap_top    - v(vdd)))
let stress[10] = vecmax(abs(gate       - cascode))
let stress[11] = vecmax(abs(v(trkb)    - cascode))
let stress[12] = vecmax(abs(v(vdd)     - cascode))
let stress[13] = vecmax(abs(cascode))
let stress[14] = vecmax(abs(gate       - pmos_gate))
let stress[15] = vecmax(abs(gate       - pwell))
let stress[16] = vecmax(abs(gate       - v(vdd)))
let stress[17] = vecmax(abs(gate       - v(vin)))
let stress[18] = vecmax(abs(gate       - v(vout)))
let stress[19] = vecmax(abs(v(trk)     - pmos_gate))
let stress[20] = vecmax(abs(v(vdd)     - pmos_gate))
let stress[21] = vecmax(abs(v(trkb)    - pwell))
let stress[22] = vecmax(abs(v(vin)     - pwell))
let stress[23] = vecmax(abs(v(vout)    - pwell))
let stress[24] = vecmax(abs(pwell))
let stress[25] = vecmax(abs(v(vdd)     - v(trk)))
let stress[26] = vecmax(abs(v(vdd)     - v(trkb)))
let stress[27] = vecmax(abs(v(trkb)))
let stress[28] = vecmax(abs(v(vin)     - v(vout)))
let stress[29] = vecmax(abs(v(trk)     - v(vin)))
let vmax_dev_v = vecmax(stress)

* ==============================================================================
* Figures
* ==============================================================================

print ron stress
print ron_var_pct ron_max_ohm ron_min_ohm vmax_dev_v
.endc
.end
