BEISAR comparator decision time against overdrive
* ------------------------------------------------------------------------------
* decision_sweep.sp  decision time against input beyond the trip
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
let polarity = 0
let level    = 0
let worst    = 0
let settled  = 0
let tclk     = 0
let twin     = 0
let tother   = 0
let tdone    = 0
let last     = 0
let value    = 0
compose levels values 0.0001 0.0002 0.0005 0.001 0.002 0.005 0.01 0.02 0.05 0.1

op
let vsup  = v(vdd)
let vhalf = vsup/2
destroy all
save xdut.latch_p_a xdut.latch_n_a

* ==============================================================================
* Trip of comparator A at code 32
* ==============================================================================

let side = 0
  if side = 0
    set sidename = a
    alter @vclka[pulse] = [ 0 $&vsup 0.3n 100p 100p 20n 40n ]
    alter @vclkb[pulse] = [ 0 0 0.3n 100p 100p 20n 40n ]
  else
    set sidename = b
    alter @vclka[pulse] = [ 0 0 0.3n 100p 100p 20n 40n ]
    alter @vclkb[pulse] = [ 0 $&vsup 0.3n 100p 100p 20n 40n ]
  end
let code   = 32
let center = 0
let width  = 0.064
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

* ==============================================================================
* Decision time at each overdrive, slower polarity
* ==============================================================================
* As in comparators.sp, with a 6 ns window for the smallest inputs.

save clka outpa outna xdut.latch_p_a xdut.latch_n_a
let level = 0
while level < 10
  let worst = 0
  let polarity = 1
  while polarity > -2
    let mid  = trip + polarity*levels[level]
    let vpos = 0.9 + mid/2
    let vneg = 0.9 - mid/2
    alter vsp dc = vpos
    alter vsn dc = vneg
    tran 25p 6.3n
    let index = vector(length(time))
    let wave  = v(clka)
    let last  = vecmax(index*(wave lt vhalf))
    let tclk  = time[last] + (vhalf - wave[last])*(time[last+1] - time[last])/(wave[last+1] - wave[last])
    if polarity = 1
      let wave  = v(outpa)
      let other = v(xdut.latch_n_a)
    else
      let wave  = v(outna)
      let other = v(xdut.latch_p_a)
    end
    let settled = (wave[length(time)-1] gt vhalf) * (other[length(time)-1] gt vhalf)
    let twin   = 0
    let tother = 0
    if settled = 1
      let last = vecmax(index*(wave lt vhalf))
      let twin = time[last] + (vhalf - wave[last])*(time[last+1] - time[last])/(wave[last+1] - wave[last])
      if vecmin(other) lt vhalf
        let last   = vecmax(index*(other lt vhalf))
        let tother = time[last] + (vhalf - other[last])*(time[last+1] - time[last])/(other[last+1] - other[last])
      end
    end
    destroy all
    if settled = 0
      let worst = 1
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
  let value = levels[level]*1000
  echo "overdrive_mv = $&value"
  if worst < 1
    let value = worst*1e9
    echo "tdec_ns = $&value"
  else
    echo "no decision within the window at $&value mV"
  end
  let level = level + 1
end
.endc

.end
