BEISAR ramp with mismatch, trim search then 16 conversions at 5 MS/s
* ------------------------------------------------------------------------------
* ramp5mm.sp  calibration by cal-mode conversions, then a ramp
* ------------------------------------------------------------------------------

.include ../cells/beisar_core.spice
.include ../tests/cases/ramp5mm_input.spice
.param vdd=1.8 vref=1.2 mode=0
.include ramp_body.inc
.include ramp_steps.inc
.include ramp_search.inc
.end
