BEISAR comparator parameters: trip, trim steps and decision time
* ------------------------------------------------------------------------------
* comparators.sp  trip, trim steps and decision time of the pair
* ------------------------------------------------------------------------------

* ==============================================================================
* Supplies and held top plates
* ==============================================================================

vdd     vdd     0       {vdd}

* The 10 kohm feed gives 27 ns with the plate, so the plate is held during a
* decision and the kickback stays on it as it would on the array. The plates
* sit at plate_common, the common mode that the sampling run holds, which
* the script that runs this deck passes. It is about 10 mV below 0.9 V at
* ss, and the trips move by up to 0.13 mV with it.
vsp     srcp    0       {plate_common}
vsn     srcn    0       {plate_common}
rsp     srcp    inp     10k
rsn     srcn    inn     10k
cplp    inp     0       2.7p
cpln    inn     0       2.7p

* ==============================================================================
* Clocks and trim codes
* ==============================================================================

* Each clock reaches the pair through the last inverter of clkgen's clock
* chain with the core's wiring estimate, so its edge is the converter's
* (about 0.3 ns from 10% to 90% at ss). The trip follows the edge: ideal
* 0.3 ns ramps moved it by about 0.15 mV at ss from ideal 0.1 ns ones.
vclka   clkain  0       pulse({vdd} 0 0.3n 100p 100p 20n 40n)
vclkb   clkbin  0       pulse({vdd} {vdd} 0.3n 100p 100p 20n 40n)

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

xdrva   clkain  clka    vdd 0   gate_inv4
xdrvb   clkbin  clkb    vdd 0   gate_inv4
cwclka  clka    0       8f
cwclkb  clkb    0       8f

cpa     outpa   0       15f
cna     outna   0       15f
cpb     outpb   0       15f
cnb     outnb   0       15f

.control
set num_threads=1

* ==============================================================================
* Working vectors
* ==============================================================================
* Vectors live in the const plot so that they outlive each transient. Inputs,
* trims and clocks change by alter, which keeps the sample's mismatch.

define trimbit(tcode, tweight) floor(tcode/tweight) - 2*floor(tcode/(2*tweight))

let vsup      = 0
let vcm       = 0
let vhalf     = 0
let side      = 0
let code      = 32
let trimcode  = 32
let bitweight = 0
let bit       = 0
let lo        = 0
let hi        = 0
let mid       = 0
let step      = 0
let steps     = 0
let width     = 0
let above     = 0
let vpos      = 0
let vneg      = 0
let trip      = 0
let trip32    = 0
let estimate  = 0
let center    = 0
let retry     = 0
let job       = 0
let stepa     = vector(6)
let resolution = 12e-6
let rtrip     = 40e-6
let rbit      = 60e-6
let fend      = vector(4)
let flo       = vector(4)
let fhi       = vector(4)
let k         = 0
let readtimes = vector(4)
let readtimes[0] = 1.0e-9
let readtimes[1] = 1.4e-9
let readtimes[2] = 1.8e-9
let readtimes[3] = 2.3e-9
let haslo     = 0
let hashi     = 0
let interpolated = 0
let clipped   = 0
let failures  = 0
let value     = 0
let polarity  = 0
let level     = 0
let tclk      = 0
let twin      = 0
let tother    = 0
let tdone     = 0
let worst     = 0
let settled   = 0
let shift     = 0
let last      = 0
let tint      = 0
compose levels values 0.001 0.01 0.1

op
let vsup  = v(vdd)
let vhalf = vsup/2
let vcm   = v(srcp)
destroy all

* ==============================================================================
* Trip point and trim steps of each comparator
* ==============================================================================
* Each search bisects the input on the sign of the latch nodes at the end of
* a 2 ns window, so that a slow decision near the trip still counts on its
* own side, down to 40 uV (60 uV for a trim bit), and then interpolates the
* last bracket. Code 32 is searched over +-48 mV. Comparator A's bits are
* then searched from bit 0 up, each about twice the step below it, and B's
* about A's steps. A trip that lands on a window edge is searched again
* over +-48 mV about the code-32 trip. Against searches down to 1.5 uV the
* trips and steps are within 20 uV at the three corners.

save xdut.latch_p_a xdut.latch_n_a xdut.latch_p_b xdut.latch_n_b

let side = 0
while side < 2
  if side = 0
    set sidename = a
    alter @vclka[pulse] = [ $&vsup 0 0.3n 100p 100p 20n 40n ]
    alter @vclkb[pulse] = [ $&vsup $&vsup 0.3n 100p 100p 20n 40n ]
  else
    set sidename = b
    alter @vclka[pulse] = [ $&vsup $&vsup 0.3n 100p 100p 20n 40n ]
    alter @vclkb[pulse] = [ $&vsup 0 0.3n 100p 100p 20n 40n ]
  end

  let job = -1
  while job < 6
    * trim code and window of this job
    if job < 0
      let code       = 32
      let center     = 0
      let width      = 0.048
      let resolution = rtrip
    else
      let bit = job
      let bitweight = 2^bit
      let code = 32 + bitweight
      if bit = 5
        let code = 0
      end
      let resolution = rbit
      if side = 0
        if bit = 0
          let estimate = 0.00085
          let width    = 0.00065
        else
          let estimate = 2*stepa[bit - 1]
          let width    = 0.15*abs(estimate) + 0.0001
        end
      else
        let estimate = stepa[bit]
        let width    = 0.1*abs(estimate) + 0.0001
      end
      let center = trip32 + estimate
      if bit = 5
        let center = trip32 - estimate
      end
    end
    let retry = 0
    while retry < 2
      let lo = center - width
      let hi = center + width
      let steps = ceil(log(2*width/resolution)/log(2))
      let haslo = 0
      let hashi = 0

      let trimcode = code
      foreach tbit 5 4 3 2 1 0
        let bitweight = 2^$tbit
        alter vt{$sidename}{$tbit} dc = trimbit(trimcode, bitweight)*vsup
      end

      * bisection on the sign of the latch
      let step = 0
      while step < steps
        let mid  = (lo + hi)/2
        let vpos = vcm + mid/2
        let vneg = vcm - mid/2
        alter vsp dc = vpos
        alter vsn dc = vneg
        tran 100p 2.3n
        let fdiff = v(xdut.latch_n_{$sidename}) - v(xdut.latch_p_{$sidename})
        let above = fdiff[length(time)-1] gt 0
        let k = 0
        while k < 4
          let fend[k] = fdiff[vecmax(vector(length(time))*(time le readtimes[k]))]
          let k = k + 1
        end
        destroy all
        if above = 1
          let hi  = mid
          let fhi = fend
          let hashi = 1
        else
          let lo  = mid
          let flo = fend
          let haslo = 1
        end
        let step = step + 1
      end

      * Near the trip the latch difference grows in proportion to the input
      * until it nears a rail, so the last bracket is interpolated at the
      * latest read time where both its ends are still short of the rails.
      let trip = (lo + hi)/2
      if haslo*hashi = 1
        let k = 3
        while k >= 0
          if (flo[k] lt 0)*(fhi[k] gt 0)*(abs(flo[k]) lt 0.4*vsup)*(abs(fhi[k]) lt 0.4*vsup) = 1
            let trip = lo - flo[k]*(hi - lo)/(fhi[k] - flo[k])
            let interpolated = interpolated + 1
            let k = -1
          end
          let k = k - 1
        end
      end

      * a trip within two steps of a window edge was not bracketed
      let clipped = abs(trip - center) gt (width - 2*resolution)
      if clipped = 1
        let retry = retry + 1
        let center = trip32
        let width  = 0.048
        let resolution = rtrip
        if job < 0
          let retry = 2
        end
      else
        let retry = 2
      end
    end
    if clipped = 1
      let failures = failures + 1
      echo "PARAM_FAIL search side $sidename code $&code was not bracketed"
    end

    if job < 0
      let trip32 = trip
      let value = trip*1000
      echo "PARAM trip_{$sidename}_mv $&value"
    else
      if bit = 5
        let value = trip32 - trip
      else
        let value = trip - trip32
      end
      if side = 0
        let stepa[bit] = value
      end
      let value = value*1000
      echo "PARAM trim_{$sidename}_bit{$&bit}_mv $&value"
    end
    let job = job + 1
  end

* ==============================================================================
* Decision time beyond the trip, both polarities, at code 32
* ==============================================================================
* The decision ends when the winning output and the losing latch node both
* stay above vdd/2, whichever comes last. The slower polarity is kept. The
* integration window of the noise estimate runs from the clock to the first
* latch node falling below 0.9 vdd, at 1 mV.

  save clka clkb outpa outna outpb outnb xdut.latch_p_a xdut.latch_n_a xdut.latch_p_b xdut.latch_n_b
  let trimcode = 32
  foreach tbit 5 4 3 2 1 0
    let bitweight = 2^$tbit
    alter vt{$sidename}{$tbit} dc = trimbit(trimcode, bitweight)*vsup
  end

  let level = 0
  while level < 3
    let worst = 0
    let polarity = 1
    while polarity > -2
      let mid = trip32 + polarity*levels[level]
      let vpos = vcm + mid/2
      let vneg = vcm - mid/2
      alter vsp dc = vpos
      alter vsn dc = vneg
      tran 50p 3.3n
      let index = vector(length(time))
      let wave  = v(clk{$sidename})
      let last  = vecmax(index*(wave lt vhalf))
      let tclk  = time[last] + (vhalf - wave[last])*(time[last+1] - time[last])/(wave[last+1] - wave[last])
      if polarity = 1
        let wave  = v(outp{$sidename})
        let other = v(xdut.latch_n_{$sidename})
      else
        let wave  = v(outn{$sidename})
        let other = v(xdut.latch_p_{$sidename})
      end
      let settled = (wave[length(time)-1] gt vhalf) * (other[length(time)-1] gt vhalf)
      let twin   = 0
      let tother = 0
      if level = 0
        if polarity = 1
          let tint = vecmin(time + (v(xdut.latch_p_{$sidename}) gt 0.9*vsup)) - tclk
          echo "PARAM_RAW tint_{$sidename} $&tint"
        end
      end
      if settled = 1
        let last   = vecmax(index*(wave lt vhalf))
        let twin   = time[last] + (vhalf - wave[last])*(time[last+1] - time[last])/(wave[last+1] - wave[last])
        if vecmin(other) lt vhalf
          let last   = vecmax(index*(other lt vhalf))
          let tother = time[last] + (vhalf - other[last])*(time[last+1] - time[last])/(other[last+1] - other[last])
        end
      end
      destroy all
      if settled = 0
        let failures = failures + 1
        echo "PARAM_FAIL decision side $sidename did not complete in the window"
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
    let value = worst*1e9
    if level = 0
      echo "PARAM tdec_{$sidename}_1mv_ns $&value"
    end
    if level = 1
      echo "PARAM tdec_{$sidename}_10mv_ns $&value"
    end
    if level = 2
      echo "PARAM tdec_{$sidename}_100mv_ns $&value"
    end
    let level = level + 1
  end

  save xdut.latch_p_a xdut.latch_n_a xdut.latch_p_b xdut.latch_n_b
  let side = side + 1
end

echo "PARAM_RAW interpolated $&interpolated"
echo "PARAM_FAILURES $&failures"
.endc

.end
