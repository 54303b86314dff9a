BEISAR calibration trim search at three held inputs, one sample
* ------------------------------------------------------------------------------
* calsweep.sp  trim search at -1.2, 0 and +1.2 V held input
* ------------------------------------------------------------------------------

.include ../cells/beisar_core.spice
.param vdd=1.8 vref=1.2 mode=0

* Constant input at the common mode. In cal the series sources of the body
* move it to calin, and first_input = 0 keeps that offset exact.
.param conversions=2 period=200n track=50n hold=150n first_input=0
vvips vips 0 0.9
vvins vins 0 0.9
.include ramp_body.inc

* ==============================================================================
* Trim search at each held input
* ==============================================================================
* The search is the one of ramp5mm: one cal conversion a trim bit from the top
* bit down, each starting in track so that its second conversion is read, and
* a majority of the five signs of each comparator. All three searches run in
* one ngspice run, so they see the same mismatch sample.

.control

* working vectors live in the const plot, so they outlive each transient
let period = 0
let cal_stop = 0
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
let bit = 5
let level = 0
compose levels values (-1.2) 0 1.2
let found_a = vector(3)
let found_b = vector(3)

op
let period = v(probe_period) * 1e-9
let half = v(vdd) / 2
let cal_stop = 2 * period - 5e-9
destroy all
save v(xdut.done) v(xdut.d9) v(xdut.d8) v(xdut.d7) v(xdut.d6) v(xdut.d5) v(xdut.d4) v(xdut.d3) v(xdut.d2) v(xdut.d1) v(xdut.d0)
alterparam calmode = 1

let level = 0
while level lt 3
  let cal_input = levels[level]
  alterparam calin = $&cal_input
  let code_a = 0
  let code_b = 0
  let bit = 5
  while bit ge 0
    let trial_a = code_a + 2^bit
    let trial_b = code_b + 2^bit
    let place = 5
    while place ge 0
      let value_a = floor(trial_a / 2^place) - 2 * floor(trial_a / 2^(place + 1))
      let value_b = floor(trial_b / 2^place) - 2 * floor(trial_b / 2^(place + 1))
      alterparam ta$&place = $&value_a
      alterparam tb$&place = $&value_b
      let place = place - 1
    end
    reset
    tran 0.2n $&cal_stop

    * signs of the second conversion, read just before clks rises again
    let at = length(time) - 1
    let done_seen = v(xdut.done)[at] gt half
    let votes_a = (v(xdut.d9)[at] gt half) + (v(xdut.d7)[at] gt half) + (v(xdut.d5)[at] gt half) + (v(xdut.d3)[at] gt half) + (v(xdut.d1)[at] gt half)
    let votes_b = (v(xdut.d8)[at] gt half) + (v(xdut.d6)[at] gt half) + (v(xdut.d4)[at] gt half) + (v(xdut.d2)[at] gt half) + (v(xdut.d0)[at] gt half)
    let cal_missed = cal_missed + 1 - done_seen
    destroy all

    * a comparator that still reads high at zero input wants a higher trip point
    if votes_a ge 3
      let code_a = trial_a
    end
    if votes_b ge 3
      let code_b = trial_b
    end
    echo input $&cal_input trim bit $&bit votes $&votes_a $&votes_b codes $&code_a $&code_b
    let bit = bit - 1
  end
  let found_a[level] = code_a
  let found_b[level] = code_b
  let level = level + 1
end

* ==============================================================================
* Figures
* ==============================================================================

let code_a_neg  = found_a[0]
let code_a_zero = found_a[1]
let code_a_pos  = found_a[2]
let code_b_neg  = found_b[0]
let code_b_zero = found_b[1]
let code_b_pos  = found_b[2]
let spread_a    = vecmax(found_a) - vecmin(found_a)
let spread_b    = vecmax(found_b) - vecmin(found_b)
echo "code_a_neg = $&code_a_neg"
echo "code_a_zero = $&code_a_zero"
echo "code_a_pos = $&code_a_pos"
echo "code_b_neg = $&code_b_neg"
echo "code_b_zero = $&code_b_zero"
echo "code_b_pos = $&code_b_pos"
echo "trim_spread = $&spread_a"
echo "trim_spread = $&spread_b"
echo "cal_missed = $&cal_missed"
rusage all
.endc
.end
