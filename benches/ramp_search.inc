* ------------------------------------------------------------------------------
* ramp_search.inc  trim search by cal-mode conversions, then the ramp
* ------------------------------------------------------------------------------
* The including deck gives the stimulus, ramp_body.inc and ramp_steps.inc.

* ==============================================================================
* Calibration, then the ramp
* ==============================================================================
* The trims are searched from the top bit down, one cal conversion a bit, with
* a majority of the five signs of each comparator. Every cal conversion carries
* a near-full-scale input, alternating in sign, because calshort must null it.
* Each step starts in track, so its second conversion is the one read.

* A cal_fixed within +-1.5 V holds calin there for every step, as the input
* sweep of the calibration does. The default selects +-1.1 V in turn.
.param cal_fixed=9
vfixed probe_fixed 0 {cal_fixed}
rfixed probe_fixed 0 1meg

.control

* working vectors live in the const plot, so they outlive each transient
let period = 0
let idle_limit = 0
let conversions = 0
let cal_stop = 0
let ramp_stop = 0
let half = 0
let at = 0
let done_seen = 0
let votes_a = 0
let votes_b = 0
let code_a = 0
let code_b = 0
let trial_a = 0
let trial_b = 0
let value_a = 0
let value_b = 0
let place = 0
let cal_input = 0
let cal_missed = 0
let cal_margin_ns = 0
let margins = 0
let level = 0
let alternate = 0
let bit = 5
let sign = 1

save v(probe_fixed) v(probe_idle_limit)
op
let period = v(probe_period) * 1e-9
let idle_limit = v(probe_idle_limit) * 1e-9
let conversions = v(probe_count)
let level = 1.1
let alternate = 1
if abs(v(probe_fixed)) le 1.5
  let level = v(probe_fixed)
  let alternate = 0
end
let half = v(vdd) / 2
let cal_stop = 2 * period - 5e-9
let ramp_stop = period * (conversions + 1) + 5e-9
destroy all
alterparam calmode = 1

* bit -1 applies the codes found
while bit ge -1
  let trial_a = code_a
  let trial_b = code_b
  if bit ge 0
    let trial_a = code_a + 2^bit
    let trial_b = code_b + 2^bit
  end
  let place = 5
  while place ge 0
    let value_a = floor(trial_a / 2^place) - 2 * floor(trial_a / 2^(place + 1))
    let value_b = floor(trial_b / 2^place) - 2 * floor(trial_b / 2^(place + 1))
    alterparam ta$&place = $&value_a
    alterparam tb$&place = $&value_b
    let place = place - 1
  end
  if bit lt 0
    break
  end
  let cal_input = sign * level
  alterparam calin = $&cal_input
  reset
  tran 0.2n $&cal_stop 0 $&idle_limit

  * signs of the second conversion, read just before clks rises again
  let at = length(time) - 1
  let done_seen = v(xdut.done)[at] gt half
  let votes_a = (v(xdut.d9)[at] gt half) + (v(xdut.d7)[at] gt half) + (v(xdut.d5)[at] gt half) + (v(xdut.d3)[at] gt half) + (v(xdut.d1)[at] gt half)
  let votes_b = (v(xdut.d8)[at] gt half) + (v(xdut.d6)[at] gt half) + (v(xdut.d4)[at] gt half) + (v(xdut.d2)[at] gt half) + (v(xdut.d0)[at] gt half)
  let cal_missed = cal_missed + 1 - done_seen

  * A done that never rose leaves the end at 1 s, so the margin goes far
  * negative rather than keeping the last step's value.
  let done_end = 1
  meas tran done_end when v(xdut.done)=$&half rise=1 from=$&period
  let margin = (cal_stop - done_end) * 1e9
  echo cal end $&done_end margin $&margin ns
  if margins eq 0
    let cal_margin_ns = margin
  end
  if margin lt cal_margin_ns
    let cal_margin_ns = margin
  end
  let margins = margins + 1
  destroy all

  * a comparator that still reads high at zero input wants a higher trip point
  if votes_a ge 3
    let code_a = trial_a
  end
  if votes_b ge 3
    let code_b = trial_b
  end
  echo trim bit $&bit votes $&votes_a $&votes_b codes $&code_a $&code_b
  if alternate gt 0.5
    let sign = -sign
  end
  let bit = bit - 1
end

alterparam calmode = 0
alterparam calin = 0
reset
tran 0.2n $&ramp_stop 0 $&idle_limit
wrdata ramp.txt $record
print code_a code_b cal_missed cal_margin_ns
rusage all
.endc
