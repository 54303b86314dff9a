* ------------------------------------------------------------------------------
* outreg.sp  output register timing over three conversions
* ------------------------------------------------------------------------------

* ==============================================================================
* Stimulus
* ==============================================================================
* Codes 1010101011, 0101010100 and 1010101011, so every bit toggles in the
* second and third conversions. Bits 9 to 1 settle 50 ns before done, and
* d[0] switches on the same edge as done.

vdd     vdd     0 {vdd}
vclks   clks    0 pulse(0 {vdd} 10n  100p 100p 49.9n 200n)
vdone   done    0 pulse(0 {vdd} 150n 100p 100p 69.9n 200n)

vd9     d9      0 pulse(0     {vdd} 100n 100p 100p 199.9n 400n)
vd8     d8      0 pulse({vdd} 0     100n 100p 100p 199.9n 400n)
vd7     d7      0 pulse(0     {vdd} 100n 100p 100p 199.9n 400n)
vd6     d6      0 pulse({vdd} 0     100n 100p 100p 199.9n 400n)
vd5     d5      0 pulse(0     {vdd} 100n 100p 100p 199.9n 400n)
vd4     d4      0 pulse({vdd} 0     100n 100p 100p 199.9n 400n)
vd3     d3      0 pulse(0     {vdd} 100n 100p 100p 199.9n 400n)
vd2     d2      0 pulse({vdd} 0     100n 100p 100p 199.9n 400n)
vd1     d1      0 pulse(0     {vdd} 100n 100p 100p 199.9n 400n)
vd0     d0      0 pulse(0     {vdd} 150n 100p 100p 199.9n 400n)

* ==============================================================================
* Register and loads
* ==============================================================================

xdut    d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done clks q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+       eoc vdd 0 outreg

cq9     q9      0 10f
cq8     q8      0 10f
cq7     q7      0 10f
cq6     q6      0 10f
cq5     q5      0 10f
cq4     q4      0 10f
cq3     q3      0 10f
cq2     q2      0 10f
cq1     q1      0 10f
cq0     q0      0 10f
ceoc    eoc     0 10f

.tran 100p 680n
.save v(vdd) v(clks) v(done) v(xdut.en) v(eoc)
+     v(d9) v(d8) v(d7) v(d6) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+     v(q9) v(q8) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)

.control
run
meas tran supply find v(vdd) at=1n
let half = supply / 2

let delay_ns = 1e9
let eoc_after_q_ns = 1e9
let mismatches = 0
let drops = 0

foreach n 1 2 3

* Clock delay
  meas tran done_{$n} when v(done)=$&half rise=$n
  meas tran clock_{$n} when v(xdut.en)=$&half rise=$n
  let delay = (clock_{$n} - done_{$n}) * 1e9
  if delay < delay_ns
    let delay_ns = delay
  end

* Code at the eoc edge
  meas tran eoc_{$n} when v(eoc)=$&half rise=$n
  let edge = eoc_{$n}
  foreach bit 9 8 7 6 5 4 3 2 1 0
    meas tran q_{$bit}_{$n} find v(q{$bit}) at=$&edge
    meas tran d_{$bit}_{$n} find v(d{$bit}) at=$&edge
    let difference = abs(q_{$bit}_{$n} - d_{$bit}_{$n})
    if difference > half
      let mismatches = mismatches + 1
    end
  end

* Hold until clks falls, then clear
  meas tran fall_{$n} when v(clks)=$&half fall=1 td=$&edge
  let hold_start = eoc_{$n} + 0.5n
  let hold_stop = fall_{$n}
  let cleared_at = fall_{$n} + 5n
  meas tran low_{$n} min v(eoc) from=$&hold_start to=$&hold_stop
  meas tran after_{$n} find v(eoc) at=$&cleared_at
  let low = low_{$n}
  let after = after_{$n}
  if low < 0.9 * supply
    let drops = drops + 1
  end
  if after > 0.1 * supply
    let drops = drops + 1
  end
end

* Last q change, where every bit toggles
foreach n 2 3
  let start = done_{$n}
  let last = 0
  foreach bit 9 8 7 6 5 4 3 2 1 0
    meas tran change_{$bit}_{$n} when v(q{$bit})=$&half cross=1 td=$&start
    let change = change_{$bit}_{$n}
    if change > last
      let last = change
    end
  end
  let margin = (eoc_{$n} - last) * 1e9
  if margin < eoc_after_q_ns
    let eoc_after_q_ns = margin
  end
end

let q_ok = mismatches eq 0
let eoc_hold_ok = drops eq 0
print delay_ns
print eoc_after_q_ns
print q_ok
print eoc_hold_ok
.endc

.end
