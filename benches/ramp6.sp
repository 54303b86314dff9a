BEISAR ramp, 6 conversions at 5 MS/s
* ------------------------------------------------------------------------------
* ramp6.sp  full-scale ramp, 6 conversions at 5 MS/s
* ------------------------------------------------------------------------------

.include ../cells/beisar_core.spice
.include ../tests/cases/ramp6_input.spice
.param vdd=1.8 vref=1.2 mode=0
.include ramp_body.inc
.include ramp_run.inc
.end
