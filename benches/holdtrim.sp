comparator pair trimmed at the corner temperature, residuals held over temperature

* ------------------------------------------------------------------------------
* holdtrim.sp  trims found at 27 C, residuals from -40 C to 125 C
* ------------------------------------------------------------------------------

* ==============================================================================
* Supplies and held top plates
* ==============================================================================

vdd     vdd     0       {vdd}

* Same plates and feed as cmp.sp, so the kickback stays on the plate
vsp     srcp    0       0.9
vsn     srcn    0       0.9
rsp     srcp    inp     10k
rsn     srcn    inn     10k
cplp    inp     0       2.7p
cpln    inn     0       2.7p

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
* Every vector lives in the const plot, so it outlives the transient plots.
* The temperature is changed with option temp, which ngspice applies to the
* next analysis while the parsed circuit, and so the sample's mismatch, stays.

define trimbit(tcode, tweight) floor(tcode/tweight) - 2*floor(tcode/(2*tweight))

let vsup     = 0
let vhalf    = 0
let side     = 0
let code     = 0
let weight   = 0
let trial    = 0
let trimcode = 0
let bitweight = 0
let above    = 0
let span     = 0
let steps    = 0
let lo       = 0
let hi       = 0
let mid      = 0
let vpos     = 0
let vneg     = 0
let step     = 0
let job      = 0
let place    = 0
let tnow     = 0
let clipped  = 0
let trimtemp = 27
let resid_a  = 0
let resid_b  = 0

compose temps values (-40) (-15) 0 27 50 75 100 125
let found = vector(2)
let pre   = vector(2)
let held  = vector(16)
let clip  = vector(16)

option temp = $&trimtemp
op
let vsup  = v(vdd)
let vhalf = vsup/2
destroy all
save outpa outpb

* ==============================================================================
* Trim search at 27 C, then the trip point of each comparator
* ==============================================================================
* Job 0-1: pre-trim trip point of A and B at code 32 and 27 C. Job 2 onwards:
* the trip point of A and B at the found codes, one pair of jobs for each
* temperature in temps.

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
    tran 40p 3n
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

let job = 0
while job < 18
  let side = job - 2*floor(job/2)
  if job < 2
    let code = 32
    let tnow = trimtemp
    let span = 0.048
    let steps = 12
  else
    let code = found[side]
    let place = floor((job - 2)/2)
    let tnow = temps[place]
    let span = 0.016
    let steps = 12
  end
  option temp = $&tnow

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
  let lo = -span
  let hi = span
  let step = 0
  while step < steps
    let mid = (lo + hi)/2
    let vpos = 0.9 + mid/2
    let vneg = 0.9 - mid/2
    alter vsp dc = vpos
    alter vsn dc = vneg
    tran 40p 3n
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
  let clipped = abs((lo + hi)/2) gt span - 2*span/2^steps
  if job < 2
    let pre[side] = (lo + hi)/2*1000
    if clipped
      let pre[side] = 1e3
    end
  else
    let held[job - 2] = (lo + hi)/2*1000
    let clip[job - 2] = clipped
  end
  let job = job + 1
end

* ==============================================================================
* Figures
* ==============================================================================
* One "held" line a temperature, read by measure/holdtrim.py. A search that
* ran into its window edge has no trip point and prints the word clipped.

let pre_a  = pre[0]
let pre_b  = pre[1]
let code_a = found[0]
let code_b = found[1]
echo "trimmed at $&trimtemp"
if pre_a < 1e3
  echo "pre_a_mv = $&pre_a"
end
if pre_b < 1e3
  echo "pre_b_mv = $&pre_b"
end
echo "code_a = $&code_a"
echo "code_b = $&code_b"

let place = 0
while place < 8
  let tnow = temps[place]
  let resid_a = held[2*place]
  let resid_b = held[2*place + 1]
  if clip[2*place] + clip[2*place + 1] = 0
    echo "held $&tnow $&resid_a $&resid_b"
  else
    echo "held $&tnow clipped"
  end
  let place = place + 1
end
rusage all
.endc

.end
