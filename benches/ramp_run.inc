* ------------------------------------------------------------------------------
* ramp_run.inc  one ramp transient, record and supply current
* ------------------------------------------------------------------------------

.tran 0.2n {hold + period * (conversions + 1) + hold + 5n}

.control
run
set wr_vecnames
set wr_singlescale
option numdgt=7
wrdata ramp.txt v(clks) v(eoc) v(vip) v(vin) v(q9) v(q8) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)
+ v(xdut.d9) v(xdut.d8) v(xdut.d7) v(xdut.d6) v(xdut.d5) v(xdut.d4) v(xdut.d3) v(xdut.d2) v(xdut.d1) v(xdut.d0)
+ v(xdut.topp) v(xdut.topn) v(xdut.clka) v(xdut.clkb) v(xdut.written) v(xdut.done)

* counted window: every conversion but the first
let window_start = (v(probe_hold)[0] + v(probe_period)[0]) * 1e-9
let window_stop = (v(probe_hold)[0] + v(probe_period)[0] * (v(probe_count)[0] + 1)) * 1e-9
meas tran i_vdd  avg i(vdd)   from=$&window_start to=$&window_stop
meas tran i_vref avg i(vrefs) from=$&window_start to=$&window_stop
let i_total_ua = -(i_vdd + i_vref) * 1e6
print i_total_ua
rusage time
.endc
