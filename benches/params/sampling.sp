BEISAR sampling gain and plate capacitance seen by a DAC step
* ------------------------------------------------------------------------------
* sampling.sp  sampling gain and plate seen by bit 9
* ------------------------------------------------------------------------------

* ==============================================================================
* Supplies and input
* ==============================================================================
* The input is +0.5 V, then -0.5 V, about 0.9 V through 50 ohm. Track until
* 20 ns, hold until 50 ns with bit 9 switched at 35 ns, track again until
* 80 ns and hold.

vdd     vdd     0       {vdd}
vrefin  vref_in 0       {vref}
rref    vref_in vref    10
cref    vref    0       40p

vip     ip_src  0       pwl(0 1.15 60n 1.15 60.5n 0.65)
vin     in_src  0       pwl(0 0.65 60n 0.65 60.5n 1.15)
rip     ip_src  vip     50
rin     in_src  vin     50

vtrk    trk     0       pwl(0 {vdd} 20n {vdd} 20.1n 0 50n 0 50.1n {vdd} 80n {vdd} 80.1n 0)
vtrkb   trkb    0       pwl(0 0 20n 0 20.1n {vdd} 50n {vdd} 50.1n 0 80n 0 80.1n {vdd})
vbit9   bit9    0       pwl(0 0 35n 0 35.1n {vdd} 50n {vdd} 50.1n 0)
vlo     lo      0       0
vhi     hi      0       {vdd}

* ==============================================================================
* Plates as joined in the core, comparators in reset
* ==============================================================================

xswp    vip topp trk trkb vdd 0 bootsw
xswn    vin topn trk trkb vdd 0 bootsw
xshort  topp topn lo hi vdd 0 calshort
xdacp   topp bit9 lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo vref vdd 0 cdac
xdacn   topn lo lo lo lo lo lo lo lo lo bit9 lo lo lo lo lo lo lo lo vref vdd 0 cdac
xcmp    topp topn lo lo outpa outna outpb outnb hi 0 0 0 0 0 hi 0 0 0 0 0 vdd 0 comppair
* the core's top-plate wiring estimates
cwtopp  topp    0       10f
cwtopn  topn    0       10f

.control
set num_threads=1
save topp topn vip vin vref
tran 0.1n 110n 0 0.2n

* ==============================================================================
* Figures
* ==============================================================================
* The plate seen by the step is 2 vref C9 / bit9_step, with C9 the half of
* bit 9 from the parameter file of the same corner.

let held  = v(topp) - v(topn)
let input = v(vip) - v(vin)
meas tran held_pos find held at=30n
meas tran held_step find held at=45n
meas tran held_neg find held at=100n
meas tran input_pos find input at=19n
meas tran input_neg find input at=79n
meas tran vref_held find v(vref) at=34n
let sampling_gain = (held_neg - held_pos)/(input_neg - input_pos)
let bit9_step_mv = (held_pos - held_step)*1000
let offset_mv = (held_pos + held_neg)/2*1000
print sampling_gain bit9_step_mv offset_mv vref_held
.endc

.end
