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

* ==============================================================================
* Decision and write times near the trip
* ==============================================================================
* Each offset gets the whole 20 ns that clka stays high. A time is read as the
* first step at which a node has crossed vdd/2, so it is late by at most one
* 40 ps step; a node that never crossed reads 1 us.

compose distances values 100e-6 30e-6 10e-6 3e-6 1e-6 0.3e-6 0
let t_clk = 2.05e-9
let t_write_max_ns = 0
let t_decide_at_max_ns = 0
let offset_at_max_uv = 0
let unwritten_20ns = 0
let writes = vector(13)
let case = 0
save outpa outna dp9 dn9

while case < 13
  if case < 7
    let offset = -distances[case]
  else
    let offset = distances[12 - case]
  end
  let mid = trip_mv / 1000 + offset
  let vpos = 0.9 + mid / 2
  let vneg = 0.9 - mid / 2
  alter vsp dc = vpos
  alter vsn dc = vneg
  tran 40p 22n

  let late = 1e-6 * (time lt t_clk)
  let t_pa = vecmin(time + late + 1e-6 * (v(outpa) lt vhalf))
  let t_na = vecmin(time + late + 1e-6 * (v(outna) lt vhalf))
  let t_dp = vecmin(time + late + 1e-6 * (v(dp9) lt vhalf))
  let t_dn = vecmin(time + late + 1e-6 * (v(dn9) lt vhalf))
  let t_decide = min(t_pa, t_na) - t_clk
  let t_write = min(t_dp, t_dn) - t_clk
  let writes[case] = t_write
  if t_write > 20e-9
    let unwritten_20ns = unwritten_20ns + 1
  end
  if t_write * 1e9 > t_write_max_ns
    let t_write_max_ns = t_write * 1e9
    let t_decide_at_max_ns = t_decide * 1e9
    let offset_at_max_uv = offset * 1e6
  end
  echo "near_trip offset = $&offset decide = $&t_decide write = $&t_write"
  destroy all
  let case = case + 1
end

* Regeneration time constant from the decade of 100 uV to 10 uV on each side
let tau_regen_ns = (writes[2] - writes[0] + writes[10] - writes[12]) / (2 * ln(10)) * 1e9

print trip_mv double_write both_outputs missed_writes
print tau_regen_ns t_write_max_ns t_decide_at_max_ns offset_at_max_uv unwritten_20ns
.endc
.end
