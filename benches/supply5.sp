BEISAR supply current by block, 4 conversions at 5 MS/s
* ------------------------------------------------------------------------------
* supply5.sp  supply current of each block at 5 MS/s
* ------------------------------------------------------------------------------

.include ../build/supply/beisar_core_probed.spice
.include ../tests/cases/supply5_input.spice
.param vdd=1.8 vref=1.2 mode=0
.include ramp_body.inc
.include supply_save.inc
.include ramp_run.inc
.include supply_blocks.inc
.end
