BEISAR ramp, 8 conversions at 1 MS/s
* ------------------------------------------------------------------------------
* ramp1.sp  full-scale ramp, 8 conversions at 1 MS/s
* ------------------------------------------------------------------------------

.include ../cells/beisar_core.spice
.include ../tests/cases/ramp1_input.spice
.param vdd=1.8 vref=1.2 mode=1
.include ramp_body.inc
.include ramp_run.inc
.end
