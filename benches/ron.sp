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
* Largest voltage between any two terminals of each device, over the whole
* run. The thin-oxide devices are held to 1.98 V. The g5v0d10v5 devices are
* held to 5 V on every pair, the tighter of their gate and drain ratings.

let vin        = v(vin)
let vout       = v(vout)
let trk        = v(trk)
let trkb       = v(trkb)
let vdd        = v(vdd)
let vss        = 0 * v(vdd)
let gate       = v(xdut.gate)
let cap_top    = v(xdut.cap_top)
let cap_bottom = v(xdut.cap_bottom)
let pmos_gate  = v(xdut.pmos_gate)
let pwell      = v(xdut.pwell)
let cascode    = v(xdut.cascode)

* Thin-oxide devices
let m1 = vector(6)
let m1[0]    = vecmax(abs(vout - gate))
let m1[1]    = vecmax(abs(vout - vin))
let m1[2]    = vecmax(abs(vout - pwell))
let m1[3]    = vecmax(abs(gate - vin))
let m1[4]    = vecmax(abs(gate - pwell))
let m1[5]    = vecmax(abs(vin - pwell))

let m2 = vector(3)
let m2[0]    = vecmax(abs(pwell - gate))
let m2[1]    = vecmax(abs(pwell - vin))
let m2[2]    = vecmax(abs(gate - vin))

let m4 = vector(3)
let m4[0]    = vecmax(abs(vin - gate))
let m4[1]    = vecmax(abs(vin - cap_bottom))
let m4[2]    = vecmax(abs(gate - cap_bottom))

let m6 = vector(3)
let m6[0]    = vecmax(abs(vin - trk))
let m6[1]    = vecmax(abs(vin - cap_bottom))
let m6[2]    = vecmax(abs(trk - cap_bottom))

let thin = vector(4)
let thin[0]    = vecmax(m1)
let thin[1]    = vecmax(m2)
let thin[2]    = vecmax(m4)
let thin[3]    = vecmax(m6)

* Thick-oxide devices
let m3 = vector(3)
let m3[0]    = vecmax(abs(pwell - trkb))
let m3[1]    = vecmax(abs(pwell - vss))
let m3[2]    = vecmax(abs(trkb - vss))

let m5 = vector(3)
let m5[0]    = vecmax(abs(cap_bottom - trkb))
let m5[1]    = vecmax(abs(cap_bottom - vss))
let m5[2]    = vecmax(abs(trkb - vss))

let m7 = vector(3)
let m7[0]    = vecmax(abs(cap_top - gate))
let m7[1]    = vecmax(abs(cap_top - vdd))
let m7[2]    = vecmax(abs(gate - vdd))

let m8 = vector(3)
let m8[0]    = vecmax(abs(gate - pmos_gate))
let m8[1]    = vecmax(abs(gate - cap_top))
let m8[2]    = vecmax(abs(pmos_gate - cap_top))

let m9 = vector(3)
let m9[0]    = vecmax(abs(pmos_gate - trk))
let m9[1]    = vecmax(abs(pmos_gate - cap_bottom))
let m9[2]    = vecmax(abs(trk - cap_bottom))

let m10 = vector(3)
let m10[0]   = vecmax(abs(pmos_gate - gate))
let m10[1]   = vecmax(abs(pmos_gate - cap_bottom))
let m10[2]   = vecmax(abs(gate - cap_bottom))

let m11 = vector(3)
let m11[0]   = vecmax(abs(pmos_gate - trk))
let m11[1]   = vecmax(abs(pmos_gate - vdd))
let m11[2]   = vecmax(abs(trk - vdd))

let m12 = vector(3)
let m12[0]   = vecmax(abs(gate - vdd))
let m12[1]   = vecmax(abs(gate - cascode))
let m12[2]   = vecmax(abs(vdd - cascode))

let m13 = vector(3)
let m13[0]   = vecmax(abs(cascode - trkb))
let m13[1]   = vecmax(abs(cascode - vss))
let m13[2]   = vecmax(abs(trkb - vss))

let m14 = vector(3)
let m14[0]   = vecmax(abs(cascode - trkb))
let m14[1]   = vecmax(abs(cascode - vdd))
let m14[2]   = vecmax(abs(trkb - vdd))

let thick = vector(10)
let thick[0]   = vecmax(m3)
let thick[1]   = vecmax(m5)
let thick[2]   = vecmax(m7)
let thick[3]   = vecmax(m8)
let thick[4]   = vecmax(m9)
let thick[5]   = vecmax(m10)
let thick[6]   = vecmax(m11)
let thick[7]   = vecmax(m12)
let thick[8]   = vecmax(m13)
let thick[9]   = vecmax(m14)

let vmax_dev_v   = vecmax(thin)
let vmax_thick_v = vecmax(thick)

* ==============================================================================
* Switch timing
* ==============================================================================
* Opening: from trk falling through vdd/2 until the gate is below vin, so M1
* has no gate drive left. Boost: from trk rising through vdd/2 until the gate
* is within 10 mV of its level at the end of that track phase. A failed
* measure keeps its preset, so the figure then fails its row.

let drive    = gate - vin
let t_open   = vector(10)
let t_boost  = vector(10)
let index    = 0
while index < 10
  let rise_edge = 150.075n + index * 200n
  let fall_edge = rise_edge + 49.85n + 150p
  let open      = 1
  let reach     = 1
  let level     = 10
  let settled   = fall_edge - 2n
  let ending    = fall_edge - 0.5n
  meas tran level avg drive from=$&settled to=$&ending
  let target = level - 0.01
  meas tran reach when drive=$&target rise=1 td=$&rise_edge
  meas tran open when drive=0 fall=1 td=$&fall_edge
  let t_boost[index] = reach - rise_edge
  let t_open[index]  = open - fall_edge
  let index = index + 1
end
let t_open_ns  = vecmax(t_open) * 1e9
let t_boost_ns = vecmax(t_boost) * 1e9

* ==============================================================================
* Figures
* ==============================================================================

echo thin M1 M2 M4 M6: $&thin
echo thick M3 M5 M7 M8 M9 M10 M11 M12 M13 M14: $&thick
echo open: $&t_open
echo boost: $&t_boost
print ron_var_pct ron_max_ohm ron_min_ohm vmax_dev_v vmax_thick_v t_open_ns t_boost_ns
.endc
.end
