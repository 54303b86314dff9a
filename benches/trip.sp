BEISAR decisions at the trip point into the SAR register
* ------------------------------------------------------------------------------
* trip.sp  comparator A and register cell 9 within microvolts of the trip
* ------------------------------------------------------------------------------

* ==============================================================================
* Supplies and held top plates
* ==============================================================================

vdd     vdd     0       {vdd}
vsp     srcp    0       0.9
vsn     srcn    0       0.9
rsp     srcp    inp     10k
rsn     srcn    inn     10k
cplp    inp     0       2.7p
cpln    inn     0       2.7p

* ==============================================================================
* Register reset, clocks and centre trims
* ==============================================================================

vrst    rst     0       pulse({vdd} 0 1n 100p 100p 20n 40n)
vclka   clka    0       pulse(0 {vdd} 2n 100p 100p 20n 40n)
vclkb   clkb    0       0
vcal    cal     0       0
vhi     hi      0       {vdd}
vlo     lo      0       0

* ==============================================================================
* Comparator pair, register and their next stages
* ==============================================================================

xcmp inp inn clka clkb outpa outna outpb outnb hi lo lo lo lo lo hi lo lo lo lo lo vdd 0 comppair
xsar outpa outna outpb outnb rst cal
+ dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 written done vdd 0 sarreg

* clkgen's ready gates and wiring on the outputs, the MSB drivers on the rails
cpa     outpa   0       8f
cna     outna   0       8f
cdp9    dp9     0       5f
cdn9    dn9     0       5f

.control

* ==============================================================================
* Trip point of comparator A
* ==============================================================================
* A binary search of the input over +-2 mV, 24 steps, ends within 0.3 uV of
* the trip. The decisions at the trip and 1 uV on either side then must each
* write exactly one rail of cell 9.

let lo = -0.002
let hi = 0.002
let step = 0
let vsup = 0
let vhalf = 0
let mid = 0
let vpos = 0
let vneg = 0
let above = 0
let trip_mv = 0
let double_write = 0
let both_outputs = 0
let missed_writes = 0
let offsets = vector(3)
let case = 0

op
let vsup = v(vdd)
let vhalf = vsup / 2
destroy all
save outpa outna dp9 dn9

while step < 24
  let mid = (lo + hi) / 2
  let vpos = 0.9 + mid / 2
  let vneg = 0.9 - mid / 2
  alter vsp dc = vpos
  alter vsn dc = vneg
  tran 40p 12n
  let above = v(outpa)[length(time) - 1] gt vhalf
  destroy all
  if above = 1
    let hi = mid
  else
    let lo = mid
  end
  let step = step + 1
end
let trip_mv = (lo + hi) / 2 * 1000

* ==============================================================================
* Decisions at the trip
* ==============================================================================

compose offsets values -1e-6 0 1e-6
while case < 3
  let mid = trip_mv / 1000 + offsets[case]
  let vpos = 0.9 + mid / 2
  let vneg = 0.9 - mid / 2
  alter vsp dc = vpos
  alter vsn dc = vneg
  tran 40p 12n
  let last = length(time) - 1
  let rails = (v(dp9)[last] gt vhalf) + (v(dn9)[last] gt vhalf)
  let overlap = vecmax((v(outpa) gt vhalf) * (v(outna) gt vhalf))
  if rails > 1
    let double_write = double_write + 1
  end
  if rails < 1
    let missed_writes = missed_writes + 1
  end
  let both_outputs = both_outputs + overlap
  destroy all
  let case = case + 1
end

print trip_mv double_write both_outputs missed_writes
.endc
.end
