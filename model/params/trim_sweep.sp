BEISAR trim transfer of both comparators, codes 0 to 63
* ------------------------------------------------------------------------------
* trim_sweep.sp  trip point against trim code, both comparators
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

define trimbit(tcode, tweight) floor(tcode/tweight) - 2*floor(tcode/(2*tweight))

let vsup      = 0
let vhalf     = 0
let side      = 0
let code      = 0
let trimcode  = 0
let bitweight = 0
let lo        = 0
let hi        = 0
let mid       = 0
let step      = 0
let steps     = 0
let above     = 0
let vpos      = 0
let vneg      = 0
let trip      = 0
let center    = 0
let width     = 0
let resolution = 12e-6
let clipped   = 0
let retry     = 0
let value     = 0

op
let vsup  = v(vdd)
let vhalf = vsup/2
destroy all
save xdut.latch_p_a xdut.latch_n_a xdut.latch_p_b xdut.latch_n_b

* ==============================================================================
* Trip at every code
* ==============================================================================
* Code 0 is searched over +-64 mV, each later code from 1 mV below to 3 mV
* above the code before it. A trip on a window edge is searched again over
* +-64 mV.

let side = 0
while side < 2
  if side = 0
    set sidename = a
    alter @vclka[pulse] = [ 0 $&vsup 0.3n 100p 100p 20n 40n ]
    alter @vclkb[pulse] = [ 0 0 0.3n 100p 100p 20n 40n ]
  else
    set sidename = b
    alter @vclka[pulse] = [ 0 0 0.3n 100p 100p 20n 40n ]
    alter @vclkb[pulse] = [ 0 $&vsup 0.3n 100p 100p 20n 40n ]
  end
  let code = 0
  while code < 64
    if code = 0
      let center = 0
      let width  = 0.064
    else
      let center = trip + 0.001
      let width  = 0.002
    end
    let retry = 0
    while retry < 2
      let lo = center - width
      let hi = center + width
      let steps = ceil(log(2*width/resolution)/log(2))
      let trimcode = code
      foreach tbit 5 4 3 2 1 0
        let bitweight = 2^$tbit
        alter vt{$sidename}{$tbit} dc = trimbit(trimcode, bitweight)*vsup
      end
      let step = 0
      while step < steps
        let mid  = (lo + hi)/2
        let vpos = 0.9 + mid/2
        let vneg = 0.9 - mid/2
        alter vsp dc = vpos
        alter vsn dc = vneg
        tran 100p 2.3n
        let above = v(xdut.latch_n_{$sidename})[length(time)-1] gt v(xdut.latch_p_{$sidename})[length(time)-1]
        destroy all
        if above = 1
          let hi = mid
        else
          let lo = mid
        end
        let step = step + 1
      end
      let trip = (lo + hi)/2
      let clipped = abs(trip - center) gt (width - 2*resolution)
      let retry = retry + 1
      if clipped = 1
        let center = 0
        let width  = 0.064
      else
        let retry = 2
      end
    end
    if clipped = 1
      echo "no trip point found at code $&code"
    else
      let value = trip*1000
      echo "trim_code_{$sidename} = $&code"
      echo "trip_{$sidename}_mv = $&value"
    end
    let code = code + 1
  end
  let side = side + 1
end
.endc

.end
