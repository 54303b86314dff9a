* ------------------------------------------------------------------------------
* ramp_run.inc  one ramp transient, record and supply current
* ------------------------------------------------------------------------------

.include ramp_steps.inc

* The print step sets the first step to a tenth of it. It stays 0.2 ns in the
* 0.05 ns reference too, because KLU stalled on a first step of 5 ps.
.tran 0.2n {period * (conversions + 1) + 5n} 0 {idle_limit}

.control
run
wrdata ramp.txt $record

* counted window: every conversion but the first
let window_start = v(probe_period)[0] * 1e-9
let window_stop = v(probe_period)[0] * (v(probe_count)[0] + 1) * 1e-9
meas tran i_vdd  avg i(vdd)   from=$&window_start to=$&window_stop
meas tran i_vref avg i(vrefs) from=$&window_start to=$&window_stop
let i_total_ua = -(i_vdd + i_vref) * 1e6
print i_total_ua
rusage all
.endc
