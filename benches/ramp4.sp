BEISAR ramp, 4 conversions at 5 MS/s, each code printed as it ends
* ------------------------------------------------------------------------------
* ramp4.sp  short ramp of the main job
* ------------------------------------------------------------------------------

.include ../cells/beisar_core.spice
.include ../tests/cases/ramp4_input.spice
.param vdd=1.8 vref=1.2 mode=0
.include ramp_body.inc
.include ramp_steps.inc

* ==============================================================================
* Ramp with a stop after each conversion
* ==============================================================================
* The transient stops where each sample period ends, while eoc is still high,
* prints the code that outreg holds and resumes. The first conversion is not
* counted, as in every ramp. A stop must test time for equality, because
* ngspice tests the condition again at every step after a resume.

.tran 0.2n {period * (conversions + 1) + 5n} 0 {idle_limit}

.control
let period = 0
let conversions = 0
let half = 0
let at = 0
let code = 0
let index = 0
let eoc_high = 0

op
let period = v(probe_period) * 1e-9
let conversions = v(probe_count)
let half = v(vdd) / 2
destroy all

let index = 1
while index le conversions
  let at = (index + 1) * period
  stop when time = $&at
  let index = index + 1
end

run
let index = 1
while index le conversions
  let at = length(time) - 1
  let code = 512 * (v(q9)[at] gt half) + 256 * (v(q8)[at] gt half) + 128 * (v(q7)[at] gt half) + 64 * (v(q6)[at] gt half) + 32 * (v(q5)[at] gt half) + 16 * (v(q4)[at] gt half) + 8 * (v(q3)[at] gt half) + 4 * (v(q2)[at] gt half) + 2 * (v(q1)[at] gt half) + (v(q0)[at] gt half)
  let eoc_high = v(eoc)[at] gt half
  echo conversion $&index of $&conversions: code $&code, eoc $&eoc_high
  resume
  let index = index + 1
end

wrdata ramp.txt $record
rusage all
.endc
.end
