BEISAR start-up calibration by beisar_cal on the transistor converter
* ------------------------------------------------------------------------------
* calcosim.sp  beisar_cal through d_cosim on beisar_core
* ------------------------------------------------------------------------------
* Run by make cal-cosim, which compiles build/cosim/calcosim.vvp first. The
* search takes 2 + 6 x 9 + 2 x 18 conversions, so the run holds 96.

.include ../cells/beisar_core.spice
.param vdd=1.8 vref=1.2 mode=0
.param conversions=96 period=200n track=50n hold=150n
.param input_amplitude=1.1 input_frequency=97k
.include ramp_steps.inc

* ==============================================================================
* Sources
* ==============================================================================

vdd   vdd    0 {vdd}
vss   vss    0 0
vrefs vrefs  0 {vref}
rref  vrefs  vref 10

* a slow full-scale sine, which calshort must null in every cal conversion
vips  vipd   0 sin(0.9 {input_amplitude / 2} {input_frequency})
vins  vind   0 sin(0.9 {-input_amplitude / 2} {input_frequency})
rip   vipd   vip  50
rin   vind   vin  50

vclks clks   0 pulse({vdd} 0 {track} 100p 100p {hold - 100p} {period})
vmode mode   0 {mode * vdd}

* reset released while clks is low, far from its rising edge
vrstn rstn   0 pwl(0 0 100n 0 100.1n {vdd})

* ==============================================================================
* Converter and loads
* ==============================================================================

xdut vip vin vref vdd vss clks mode cal
+ trima5 trima4 trima3 trima2 trima1 trima0
+ trimb5 trimb4 trimb3 trimb2 trimb1 trimb0
+ q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 eoc beisar_core

cq9  q9  vss 10f
cq8  q8  vss 10f
cq7  q7  vss 10f
cq6  q6  vss 10f
cq5  q5  vss 10f
cq4  q4  vss 10f
cq3  q3  vss 10f
cq2  q2  vss 10f
cq1  q1  vss 10f
cq0  q0  vss 10f
ceoc eoc vss 10f

* ==============================================================================
* Calibration logic
* ==============================================================================
* The bridges stand where the logic's standard cells would be: the inputs
* switch at vdd/2, and the outputs drive the converter with 100 ps edges.

.model bridge_in  adc_bridge in_low={vdd / 2} in_high={vdd / 2}
.model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p
.model calibration d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/calcosim.vvp"]

abridgein [clks rstn eoc q9 q8 q7 q6 q5 q4 q3 q2 q1 q0]
+ [dclks drstn deoc dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0] bridge_in
acal [dclks drstn deoc dq9 dq8 dq7 dq6 dq5 dq4 dq3 dq2 dq1 dq0]
+ [dcal dta5 dta4 dta3 dta2 dta1 dta0 dtb5 dtb4 dtb3 dtb2 dtb1 dtb0 dbusy ddone dfail]
+ calibration
abridgeout [dcal dta5 dta4 dta3 dta2 dta1 dta0 dtb5 dtb4 dtb3 dtb2 dtb1 dtb0 dbusy ddone dfail]
+ [cal trima5 trima4 trima3 trima2 trima1 trima0 trimb5 trimb4 trimb3 trimb2 trimb1 trimb0 busy done fail]
+ bridge_out

* ==============================================================================
* Run
* ==============================================================================

.tran 0.2n {period * (conversions + 1) + 5n} 0 {idle_limit}

.control
save v(vdd) v(clks) v(eoc) v(cal) v(done) v(fail) v(busy)
+ v(trima5) v(trima4) v(trima3) v(trima2) v(trima1) v(trima0)
+ v(trimb5) v(trimb4) v(trimb3) v(trimb2) v(trimb1) v(trimb0)
+ v(q9) v(q8) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)
option klu pivrel=1e-2
run
set wr_vecnames
set wr_singlescale
option numdgt=7
wrdata calcosim.txt v(clks) v(eoc) v(cal) v(done) v(fail) v(trima5) v(trima4) v(trima3) v(trima2) v(trima1) v(trima0) v(trimb5) v(trimb4) v(trimb3) v(trimb2) v(trimb1) v(trimb0) v(q9) v(q8) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0)

* codes held at the end of the run
let last = length(time) - 1
let half = v(vdd)[0] / 2
let code_a = 32 * (v(trima5)[last] gt half) + 16 * (v(trima4)[last] gt half) + 8 * (v(trima3)[last] gt half) + 4 * (v(trima2)[last] gt half) + 2 * (v(trima1)[last] gt half) + (v(trima0)[last] gt half)
let code_b = 32 * (v(trimb5)[last] gt half) + 16 * (v(trimb4)[last] gt half) + 8 * (v(trimb3)[last] gt half) + 4 * (v(trimb2)[last] gt half) + 2 * (v(trimb1)[last] gt half) + (v(trimb0)[last] gt half)
let cal_done = v(done)[last] gt half
let cal_fail = v(fail)[last] gt half
meas tran done_time when v(done)=$&half rise=1
let cal_time_us = done_time * 1e6
print code_a code_b cal_done cal_fail cal_time_us
rusage all
.endc
