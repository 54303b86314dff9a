* ------------------------------------------------------------------------------
* cdac.sp  weight ratios and MSB settling of the array
* ------------------------------------------------------------------------------

.param rsource   = 10
.param cdecouple = 40p
.param ctop      = 30f
.param vcm       = 0.9

* ==============================================================================
* Supplies
* ==============================================================================

vdd     vdd      0 {vdd}
vrefr   vrefr_in 0 {vref}
rrefr   vrefr_in vrefr {rsource}
crefr   vrefr    0 {cdecouple}
vrefs   vrefs_in 0 {vref}
rrefs   vrefs_in vrefs {rsource}
crefs   vrefs    0 {cdecouple}

* ==============================================================================
* Weight ratios
* ==============================================================================
* Top plate held at the common mode. Each driver input rises in turn, 20 ns
* apart, MSB first. The charge meter mirrors the current of vtop into an
* ideal 1 pF, so it is integrated by the same companion model as the MIMs.
* Integrating the saved current instead lost up to 3% around the edges.

vtop    top      0 {vcm}
fmeter  0 charge vtop 1
cmeter  charge 0 1p
rmeter  charge 0 1e15

vp9     rp9      0 pulse(0 {vdd}  10n 100p 100p 1 2)
vn9     rn9      0 pulse(0 {vdd}  30n 100p 100p 1 2)
vp8     rp8      0 pulse(0 {vdd}  50n 100p 100p 1 2)
vn8     rn8      0 pulse(0 {vdd}  70n 100p 100p 1 2)
vp7     rp7      0 pulse(0 {vdd}  90n 100p 100p 1 2)
vn7     rn7      0 pulse(0 {vdd} 110n 100p 100p 1 2)
vp6     rp6      0 pulse(0 {vdd} 130n 100p 100p 1 2)
vn6     rn6      0 pulse(0 {vdd} 150n 100p 100p 1 2)
vp5     rp5      0 pulse(0 {vdd} 170n 100p 100p 1 2)
vn5     rn5      0 pulse(0 {vdd} 190n 100p 100p 1 2)
vp4     rp4      0 pulse(0 {vdd} 210n 100p 100p 1 2)
vn4     rn4      0 pulse(0 {vdd} 230n 100p 100p 1 2)
vp3     rp3      0 pulse(0 {vdd} 250n 100p 100p 1 2)
vn3     rn3      0 pulse(0 {vdd} 270n 100p 100p 1 2)
vp2     rp2      0 pulse(0 {vdd} 290n 100p 100p 1 2)
vn2     rn2      0 pulse(0 {vdd} 310n 100p 100p 1 2)
vp1     rp1      0 pulse(0 {vdd} 330n 100p 100p 1 2)

xratio  top rp9 rp8 rp7 rp6 rp5 rp4 rp3 rp2 rp1 rn9 rn8 rn7 rn6 rn5 rn4 rn3 rn2 0
+       vrefr vdd 0 cdac

* ==============================================================================
* MSB settling
* ==============================================================================
* A P and N pair as in the converter: the N side gets dp and dn swapped. The
* top plates track the common mode until 5 ns, then float with 30 fF of
* parasitic each, and bit 9 resolves at 10 ns.

vtrack  track    0 pwl(0 1 5n 1 5.1n 0)
vcm     cm       0 {vcm}
strackp cm topp  track 0 trackswitch
strackn cm topn  track 0 trackswitch
.model trackswitch sw(vt=0.5 vh=0.1 ron=10 roff=1e15)
ctopp   topp     0 {ctop}
ctopn   topn     0 {ctop}

vmsb    msb      0 pulse(0 {vdd} 10n 100p 100p 1 2)

xside_p topp msb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vrefs vdd 0 cdac
xside_n topn 0 0 0 0 0 0 0 0 0 msb 0 0 0 0 0 0 0 0 vrefs vdd 0 cdac

.tran 50p 350n
.save i(vrefr) v(charge) v(topp) v(topn) v(vrefs)

.control
run

* Charge per step
let start = 9n
foreach half 9a 9b 8a 8b 7a 7b 6a 6b 5a 5b 4a 4b 3a 3b 2a 2b 1
  let stop = start + 19n
  meas tran before_$half find v(charge) at=$&start
  meas tran after_$half find v(charge) at=$&stop
  let charge_$half = (after_$half - before_$half) * 1p
  let start = start + 20n
end

* Ratios to the unit
let unit = abs(charge_1)
let ratio_1 = abs(charge_1) / unit
compose ideal values 128 128 64 64 32 32 16 16 8 8 4 4 2 2 1 1
let worst = 0
let i = 0
foreach half 9a 9b 8a 8b 7a 7b 6a 6b 5a 5b 4a 4b 3a 3b 2a 2b
  let ratio_$half = abs(charge_$half) / unit
  let error = abs(ratio_$half / ideal[i] - 1) * 100
  if error > worst
    let worst = error
  end
  let i = i + 1
  print ratio_$half
end
print ratio_1
let ratio_err_pct = worst
print ratio_err_pct

* Crowbar charge of the MSB half a
meas tran vref_charge integ i(vrefr) from=9n to=28n
let crowbar_fc = abs(vref_charge) * 1e15
print crowbar_fc

* Differential settling 3.5 ns after the bit-9 input edge, inside the 3.78 ns
* from write to the next decision at ss devices with low passives
let difference = v(topp) - v(topn)
meas tran step_early find difference at=13.55n
meas tran step_final find difference at=60n
meas tran vref_idle find v(vrefs) at=9n
meas tran vref_min min v(vrefs) from=10n to=20n
let settle_err_mv = abs(step_early - step_final) * 1000
let msb_step_mv = abs(step_final) * 1000
let vref_dip_mv = (vref_idle - vref_min) * 1000
print msb_step_mv
print settle_err_mv
print vref_dip_mv
.endc

.end
