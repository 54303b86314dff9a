comparator pair offset, trim and decision time

* ------------------------------------------------------------------------------
* cmp.sp  comparator pair offset, trim and decision time
* ------------------------------------------------------------------------------

* ==============================================================================
* Supplies and held top plates
* ==============================================================================

vdd     vdd     0       {vdd}

* The 10 kohm feed gives 27 ns with the plate, so the plate is held during a
* decision and the kickback stays on it as it would on the array.
vsp     srcp    0       0.9
vsn     srcn    0       0.9
rsp     srcp    inp     10k
rsn     srcn    inn     10k
cplp    inp     0       2.7p
cpln    inn     0       2.7p

* The kit's mismatch switch, read back so that a mismatch sample can skip the
* trim characterisation, which the nominal runs of each corner make.
vmismatch mismatch 0     {MC_MM_SWITCH}

* ==============================================================================
* Clocks and trim codes
* ==============================================================================

vclka   clka    0       pulse(0 {vdd} 0.3n 100p 100p 20n 40n)
vclkb   clkb    0       pulse(0 0 0.3n 100p 100p 20n 40n)

vta5    ta5     0       {vdd}
vta4    ta4     0       0
vta3    ta3     0       0
vta2    ta2     0       0
vta1    ta1     0       0
vta0    ta0     0       0
vtb5    tb5     0       {vdd}
vtb4    tb4     0       0
vtb3    tb3     0       0
vtb2    tb2     0       0
vtb1    tb1     0       0
vtb0    tb0     0       0

* ==============================================================================
* Comparator pair and loads
* ==============================================================================

xdut inp inn clka clkb outpa outna outpb outnb ta5 ta4 ta3 ta2 ta1 ta0
+    tb5 tb4 tb3 tb2 tb1 tb0 vdd 0 comppair

cpa     outpa   0       15f
cna     outna   0       15f
cpb     outpb   0       15f
cnb     outnb   0       15f

.control
set num_threads=1

* ==============================================================================
* Working vectors
* ==============================================================================
* Every vector is made here, in the const plot, so that it outlives the
* transient plots, which are destroyed after each step. Inputs, trims and
* clocks are changed with alter, which keeps the parsed circuit and so the
* sample's mismatch, and costs no reparse.

define trimbit(tcode, tweight) floor(tcode/tweight) - 2*floor(tcode/(2*tweight))

let vsup       = 0
let vhalf      = 0
let side       = 0
let code       = 32
let span       = 0.064
let steps      = 12
let resolution = 0
let lo         = 0
let hi         = 0
let mid        = 0
let step       = 0
let weight     = 0
let bitweight  = 0
let trimcode   = 0
let vpos       = 0
let vneg       = 0
let above      = 0
let job        = 0
let trial      = 0
let tclk       = 0
let tdone      = 0
let tother     = 0
let twin       = 0
let polarity   = 0
let settled    = 0
let worst      = 0
let sampled    = 0
let jobs       = 10
let decided    = 1

compose jobside  values 0 1 0 1 0 1 0 0 1 1
compose jobspan  values 0.048 0.048 0.008 0.008 0.008 0.008 0.064 0.064 0.064 0.064
compose jobsteps values 9 9 10 10 10 10 9 9 9 9
let jobcode    = vector(10)
let jobtrip    = vector(10)
let jobclip    = vector(10)
let found      = vector(2)
let tdec       = vector(2)

op
let vsup       = v(vdd)
let vhalf      = vsup/2
let sampled    = v(mismatch)
if sampled > 0.5
  let jobs = 4
end
destroy all

save outpa outna outpb outnb

* ==============================================================================
* Pre-trim offsets, then residual, neighbour and end codes
* ==============================================================================
* Jobs 0-1 run at code 32. The trim search between them fills in the codes of
* jobs 2-9: found code, its neighbour, then codes 0 and 63 of each comparator.
* A mismatch sample stops after job 3, because only the nominal runs are held
* to the trim step, range and span.

let job = 0
while job < jobs

  if job = 2
    let side = 0
    while side < 2
      let code = 0
      let weight = 32
      while weight >= 1
        let trial = code + weight

        * trim code on the comparator under test
        let trimcode = trial
        if side = 0
          set sidename = a
          alter @vclka[pulse] = [ 0 $&vsup 0.3n 100p 100p 20n 40n ]
          alter @vclkb[pulse] = [ 0 0 0.3n 100p 100p 20n 40n ]
        else
          set sidename = b
          alter @vclka[pulse] = [ 0 0 0.3n 100p 100p 20n 40n ]
          alter @vclkb[pulse] = [ 0 $&vsup 0.3n 100p 100p 20n 40n ]
        end
        foreach bit 5 4 3 2 1 0
          let bitweight = 2^$bit
          alter vt{$sidename}{$bit} dc = trimbit(trimcode, bitweight)*vsup
        end

        * one decision at zero differential input
        alter vsp dc = 0.9
        alter vsn dc = 0.9
        tran 40p 5n
        if side = 0
          let above = v(outpa)[length(time)-1] gt vhalf
        else
          let above = v(outpb)[length(time)-1] gt vhalf
        end
        destroy all
        if above = 1
          let code = trial
        end
        let weight = weight/2
      end
      let found[side] = code
      let side = side + 1
    end

    let jobcode[2] = found[0]
    let jobcode[3] = found[1]
    let jobcode[4] = found[0] + 1
    if found[0] = 63
      let jobcode[4] = 62
    end
    let jobcode[5] = found[1] + 1
    if found[1] = 63
      let jobcode[5] = 62
    end
    let jobcode[6] = 0
    let jobcode[7] = 63
    let jobcode[8] = 0
    let jobcode[9] = 63
  end

  if job < 2
    let jobcode[job] = 32
  end
  let side = jobside[job]
  let code = jobcode[job]
  let span = jobspan[job]
  let steps = jobsteps[job]

  * trim code on the comparator under test
  let trimcode = code
  if side = 0
    set sidename = a
    alter @vclka[pulse] = [ 0 $&vsup 0.3n 100p 100p 20n 40n ]
    alter @vclkb[pulse] = [ 0 0 0.3n 100p 100p 20n 40n ]
  else
    set sidename = b
    alter @vclka[pulse] = [ 0 0 0.3n 100p 100p 20n 40n ]
    alter @vclkb[pulse] = [ 0 $&vsup 0.3n 100p 100p 20n 40n ]
  end
  foreach bit 5 4 3 2 1 0
    let bitweight = 2^$bit
    alter vt{$sidename}{$bit} dc = trimbit(trimcode, bitweight)*vsup
  end

  * binary search of the trip point
  * Each decision is read 4.7 ns after its clock. At 2.7 ns a decision within
  * 0.2 mV of the trip had not finished at ss, which put the trip 0.19 mV high.
  let lo = -span
  let hi = span
  let step = 0
  while step < steps
    let mid = (lo + hi)/2
    let vpos = 0.9 + mid/2
    let vneg = 0.9 - mid/2
    alter vsp dc = vpos
    alter vsn dc = vneg
    tran 40p 5n
    if side = 0
      let above = v(outpa)[length(time)-1] gt vhalf
    else
      let above = v(outpb)[length(time)-1] gt vhalf
    end
    destroy all
    if above = 1
      let hi = mid
    else
      let lo = mid
    end
    let step = step + 1
  end
  let jobtrip[job] = (lo + hi)/2
  let jobclip[job] = 0
  let resolution = 2*span/2^steps
  if abs(jobtrip[job]) > span - resolution
    let jobclip[job] = 1
  end
  let job = job + 1
end

* ==============================================================================
* Decision time at 1 mV beyond the trimmed trip point
* ==============================================================================
* The decision ends when the winning output stays above vdd/2 and the other
* latch node stays above vdd/2, whichever comes last. Taking the last time
* either is low skips a common dip of both latch nodes. A decision that has
* not completed when the window ends gives no decision time.

save clka clkb outpa outna outpb outnb xdut.latch_p_a xdut.latch_n_a xdut.latch_p_b xdut.latch_n_b

let side = 0
while side < 2
  * trim code on the comparator under test
  let trimcode = found[side]
  if side = 0
    set sidename = a
    alter @vclka[pulse] = [ 0 $&vsup 0.3n 100p 100p 20n 40n ]
    alter @vclkb[pulse] = [ 0 0 0.3n 100p 100p 20n 40n ]
  else
    set sidename = b
    alter @vclka[pulse] = [ 0 0 0.3n 100p 100p 20n 40n ]
    alter @vclkb[pulse] = [ 0 $&vsup 0.3n 100p 100p 20n 40n ]
  end
  foreach bit 5 4 3 2 1 0
    let bitweight = 2^$bit
    alter vt{$sidename}{$bit} dc = trimbit(trimcode, bitweight)*vsup
  end

  let worst = 0
  let polarity = 1
  while polarity > -2
    let mid = jobtrip[2 + side] + polarity*0.001
    let vpos = 0.9 + mid/2
    let vneg = 0.9 - mid/2
    alter vsp dc = vpos
    alter vsn dc = vneg
    tran 5p 3n
    if side = 0
      let tclk = vecmax(time*(v(clka) lt vhalf))
      if polarity = 1
        let twin = vecmax(time*(v(outpa) lt vhalf))
        let tother = vecmax(time*(v(xdut.latch_n_a) lt vhalf))
        let settled = (v(outpa)[length(time)-1] gt vhalf) * (v(xdut.latch_n_a)[length(time)-1] gt vhalf)
      else
        let twin = vecmax(time*(v(outna) lt vhalf))
        let tother = vecmax(time*(v(xdut.latch_p_a) lt vhalf))
        let settled = (v(outna)[length(time)-1] gt vhalf) * (v(xdut.latch_p_a)[length(time)-1] gt vhalf)
      end
    else
      let tclk = vecmax(time*(v(clkb) lt vhalf))
      if polarity = 1
        let twin = vecmax(time*(v(outpb) lt vhalf))
        let tother = vecmax(time*(v(xdut.latch_n_b) lt vhalf))
        let settled = (v(outpb)[length(time)-1] gt vhalf) * (v(xdut.latch_n_b)[length(time)-1] gt vhalf)
      else
        let twin = vecmax(time*(v(outnb) lt vhalf))
        let tother = vecmax(time*(v(xdut.latch_p_b) lt vhalf))
        let settled = (v(outnb)[length(time)-1] gt vhalf) * (v(xdut.latch_p_b)[length(time)-1] gt vhalf)
      end
    end
    destroy all
    if settled = 0
      let decided = 0
    end
    let tdone = twin
    if tother > tdone
      let tdone = tother
    end
    if tdone - tclk > worst
      let worst = tdone - tclk
    end
    let polarity = polarity - 2
  end
  let tdec[side] = worst*1e9
  let side = side + 1
end

* ==============================================================================
* Current while reset
* ==============================================================================
* Two decisions of each comparator, then both clocks low. The supply current
* is averaged from 200 ns to 300 ns, in the nominal runs only.

let ireset = 0
if jobs = 10
  save vdd#branch
  alter vsp dc = 0.9
  alter vsn dc = 0.9
  alter @vclka[pulse] = [ 0 $&vsup 0.3n 100p 100p 2n 6n 2 ]
  alter @vclkb[pulse] = [ 0 $&vsup 3.3n 100p 100p 2n 6n 2 ]
  tran 1n 300n 200n
  let ireset = -mean(vdd#branch)*1e6
  destroy all
end

* ==============================================================================
* Figures
* ==============================================================================

let pre_a    = jobtrip[0]*1000
let pre_b    = jobtrip[1]*1000
let resid_a  = jobtrip[2]*1000
let resid_b  = jobtrip[3]*1000
let diff     = resid_a - resid_b
let step_a   = abs(jobtrip[4] - jobtrip[2])*1000
let step_b   = abs(jobtrip[5] - jobtrip[3])*1000
let span_a   = (jobtrip[7] - jobtrip[6])*1000
let span_b   = (jobtrip[9] - jobtrip[8])*1000
let step_max = step_a
if step_b > step_max
  let step_max = step_b
end
if span_a/63 > step_max
  let step_max = span_a/63
end
if span_b/63 > step_max
  let step_max = span_b/63
end
let range_lo = (jobtrip[6] - jobtrip[0])*1000
if (jobtrip[8] - jobtrip[1])*1000 > range_lo
  let range_lo = (jobtrip[8] - jobtrip[1])*1000
end
let range_hi = (jobtrip[7] - jobtrip[0])*1000
if (jobtrip[9] - jobtrip[1])*1000 < range_hi
  let range_hi = (jobtrip[9] - jobtrip[1])*1000
end
let span_min = span_a
if span_b < span_min
  let span_min = span_b
end
let abs_a    = abs(resid_a)
let abs_b    = abs(resid_b)
let code_a   = found[0]
let code_b   = found[1]
let tdec_a   = tdec[0]
let tdec_b   = tdec[1]

let pair_ok  = 0
if abs(diff) < 1.2
  if tdec_a <= 2.5
    if tdec_b <= 2.5
      let pair_ok = decided
    end
  end
end

* A search that ran into its window edge has no trip point, so its figure is
* left out and the row that needs it fails.
if jobclip[0] = 0
  echo "pre_a_mv = $&pre_a"
end
if jobclip[1] = 0
  echo "pre_b_mv = $&pre_b"
end
echo "code_a = $&code_a"
echo "code_b = $&code_b"
if jobclip[2] = 0
  echo "resid_mv = $&abs_a"
end
if jobclip[3] = 0
  echo "resid_mv = $&abs_b"
end
if decided = 1
  echo "t_dec_ns = $&tdec_a"
  echo "t_dec_ns = $&tdec_b"
else
  echo "a decision did not complete within the window"
end
if jobclip[2] + jobclip[3] = 0
  echo "pair_diff_mv = $&diff"
  echo "pair_ok = $&pair_ok"
end
if jobs = 10
  if jobclip[4] + jobclip[5] + jobclip[6] + jobclip[7] + jobclip[8] + jobclip[9] = 0
    echo "trim_step_mv = $&step_max"
    echo "trim_range_lo_mv = $&range_lo"
    echo "trim_range_hi_mv = $&range_hi"
  end
  if jobclip[6] + jobclip[7] + jobclip[8] + jobclip[9] = 0
    echo "trim_span_mv = $&span_min"
  end
  if jobclip[0] + jobclip[1] = 0
    let systrip = abs(pre_a)
    if abs(pre_b) > systrip
      let systrip = abs(pre_b)
    end
    echo "sys_trip_mv = $&systrip"
  end
  echo "i_reset_ua = $&ireset"
end
.endc

.end
