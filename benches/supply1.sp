BEISAR supply current by block, 3 conversions at 1 MS/s
* ------------------------------------------------------------------------------
* supply1.sp  supply current of each block at 1 MS/s
* ------------------------------------------------------------------------------

.include ../build/supply/beisar_core_probed.spice
.include ../tests/cases/supply1_input.spice
.param vdd=1.8 vref=1.2 mode=1
.include ramp_body.inc
.include supply_save.inc
.include ramp_run.inc
.include supply_blocks.inc
.end
