BEISAR ramp, 32 conversions at 5 MS/s
* ------------------------------------------------------------------------------
* ramp5.sp  full-scale ramp at 5 MS/s on the whole converter
* ------------------------------------------------------------------------------

.include ../cells/beisar_core.spice
.include ../tests/cases/ramp5_input.spice
.param vdd=1.8 vref=1.2 mode=0

* ==============================================================================
* Sources
* ==============================================================================

vdd   vdd    0 {vdd}
vss   vss    0 0
vrefs vrefs  0 {vref}
rref  vrefs  vref 10
rip   vips   vip  50
rin   vins   vin  50

* First edge after one hold phase, so the bootstrap capacitors are charged
vclks clks 0 pulse(0 {vdd} {hold} 100p 100p {track - 100p} {period})
vmode mode 0 {mode * vdd}
vcal  cal  0 0

* Trims at the centre code 32
vta5 trima5 0 {vdd}
vtb5 trimb5 0 {vdd}
vtz  trimz  0 0

* ==============================================================================
* Converter and loads
* ==============================================================================

xdut vip vin vref vdd vss clks mode cal
+ trima5 trimz trimz trimz trimz trimz
+ trimb5 trimz trimz trimz trimz trimz
+ q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 eoc beisar_core

cq9 q9 vss 10f
cq8 q8 vss 10f
cq7 q7 vss 10f
cq6 q6 vss 10f
cq5 q5 vss 10f
cq4 q4 vss 10f
cq3 q3 vss 10f
cq2 q2 vss 10f
cq1 q1 vss 10f
cq0 q0 vss 10f
ceoc eoc vss 10f

* ==============================================================================
* Run
* ==============================================================================

.save v(clks) v(eoc) v(vip) v(vin) v(q9) v(q8) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)
+ v(xdut.d9) v(xdut.d8) v(xdut.d7) v(xdut.d6) v(xdut.d5) v(xdut.d4) v(xdut.d3) v(xdut.d2) v(xdut.d1) v(xdut.d0)
+ v(xdut.topp) v(xdut.topn) v(xdut.clka) v(xdut.clkb) v(xdut.written) i(vdd) i(vrefs)
.tran 0.5n {hold + period * (conversions + 1) + hold + 5n}

* Counted window: every conversion but the first
.meas tran i_vdd  avg i(vdd)   from={hold + period} to={hold + period * (conversions + 1)}
.meas tran i_vref avg i(vrefs) from={hold + period} to={hold + period * (conversions + 1)}

.control
run
set wr_vecnames
set wr_singlescale
option numdgt=7
wrdata ramp.txt v(clks) v(eoc) v(vip) v(vin) v(q9) v(q8) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0) v(xdut.d9) v(xdut.d8) v(xdut.d7) v(xdut.d6) v(xdut.d5) v(xdut.d4) v(xdut.d3) v(xdut.d2) v(xdut.d1) v(xdut.d0) v(xdut.topp) v(xdut.topn) v(xdut.clkb) v(xdut.written)
let i_total_ua = -(i_vdd + i_vref) * 1e6
print i_total_ua
rusage totcputime
.endc
.end
