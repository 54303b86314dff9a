* ------------------------------------------------------------------------------
* ramp_body.inc  sources, converter and loads of the ramp benches
* ------------------------------------------------------------------------------
* The including deck gives conversions, period, track and hold (from its
* stimulus) and mode. Trims, cal and the calibration input are parameters, so
* a calibration loop can change them with alterparam.

.param ta5=1 ta4=0 ta3=0 ta2=0 ta1=0 ta0=0
.param tb5=1 tb4=0 tb3=0 tb2=0 tb1=0 tb0=0
.param calmode=0 calin=0

* ==============================================================================
* Sources
* ==============================================================================

vdd   vdd    0 {vdd}
vss   vss    0 0
vrefs vrefs  0 {vref}
rref  vrefs  vref 10

* In cal, the series sources replace the held first ramp level by calin
vcalp vipd   vips {calmode * (calin - first_input) / 2}
vcaln vind   vins {-calmode * (calin - first_input) / 2}
rip   vipd   vip  50
rin   vind   vin  50

* Track from time zero, so the operating point has every latch reset. The
* bootstrap capacitors charge only while holding, so the first conversion is
* invalid and never counted.
vclks clks 0 pulse({vdd} 0 {track} 100p 100p {hold - 100p} {period})
vmode mode 0 {mode * vdd}
vcal  cal  0 {calmode * vdd}

vta5 trima5 0 {ta5 * vdd}
vta4 trima4 0 {ta4 * vdd}
vta3 trima3 0 {ta3 * vdd}
vta2 trima2 0 {ta2 * vdd}
vta1 trima1 0 {ta1 * vdd}
vta0 trima0 0 {ta0 * vdd}
vtb5 trimb5 0 {tb5 * vdd}
vtb4 trimb4 0 {tb4 * vdd}
vtb3 trimb3 0 {tb3 * vdd}
vtb2 trimb2 0 {tb2 * vdd}
vtb1 trimb1 0 {tb1 * vdd}
vtb0 trimb0 0 {tb0 * vdd}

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

* Timing probes: the control language reads .param values only through nodes
vcount  probe_count  0 {conversions}
vperiod probe_period 0 {period * 1e9}
rcount  probe_count  0 1meg
rperiod probe_period 0 1meg

* ==============================================================================
* Record
* ==============================================================================
* One list serves the save and every wrdata of the including decks.

.control
set record = ( v(clks) v(eoc) v(vip) v(vin) v(q9) v(q8) v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0) v(xdut.d9) v(xdut.d8) v(xdut.d7) v(xdut.d6) v(xdut.d5) v(xdut.d4) v(xdut.d3) v(xdut.d2) v(xdut.d1) v(xdut.d0) v(xdut.topp) v(xdut.topn) v(xdut.clka) v(xdut.clkb) v(xdut.written) v(xdut.done) )
save v(probe_count) v(probe_period) v(vdd) i(vdd) i(vrefs) $record
set wr_vecnames
set wr_singlescale
option numdgt=7
option klu pivrel=1e-2
.endc
