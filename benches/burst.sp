comparator A fired in bursts of five decisions, trip point of each bit position

* ------------------------------------------------------------------------------
* burst.sp  trip point of five decisions at 10 ns and 40 ns spacing
* ------------------------------------------------------------------------------

* ==============================================================================
* Supplies and floating top plates
* ==============================================================================

vdd     vdd     0       {vdd}

* The plates float during a conversion, so the feed is 10 Mohm (27 us with the
* plate) and the kickback of every decision in a burst stays on them.
vsp     srcp    0       0.9
vsn     srcn    0       0.9
rsp     srcp    inp     10meg
rsn     srcn    inn     10meg
cplp    inp     0       2.7p
cpln    inn     0       2.7p

* ==============================================================================
* Clocks and trim codes
* ==============================================================================

vclka   clka    0       pulse(0 {vdd} 0.3n 100p 100p 20n 40n)
vclkb   clkb    0       0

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

define trimbit(tcode, tweight) floor(tcode/tweight) - 2*floor(tcode/(2*tweight))

let vsup      = 0
let vhalf     = 0
let bias_rest = 0
let code      = 0
let weight    = 0
let trial     = 0
let trimcode  = 0
let bitweight = 0
let above     = 0
let lo        = 0
let hi        = 0
let mid       = 0
let vpos      = 0
let vneg      = 0
let step      = 0
let trip      = 0
let spacing   = 0
let high      = 0
let tstop     = 0
let tread     = 0
let place     = 0
let pass      = 0
let polarity  = 0
let wrong     = 0
let dip       = 0
let clipped   = 0
let value     = 0
let shift     = 0

* spacing and clock high time of the 5 MS/s and the 1 MS/s burst
compose spacings values 10e-9 40e-9
compose highs    values 5e-9 35e-9
let bursttrip = vector(10)
let burstclip = vector(10)
let burstdip  = vector(2)
let platemove = vector(10)
let tstart    = 0
let burstbad  = vector(2)

* codes held away from 32, so that each rail has idle and active units
compose forced values 20 44
let forcetrip = vector(2)
let forcedip   = vector(4)
let forceshift = vector(4)
let forceclip  = vector(4)
let slot      = 0

op
let vsup      = v(vdd)
let vhalf     = vsup/2
let bias_rest = v(xdut.bias_a)
destroy all
save outpa

* ==============================================================================
* Trim search and trimmed trip point, one decision
* ==============================================================================

let code = 0
let weight = 32
while weight >= 1
  let trial = code + weight
  let trimcode = trial
  foreach bit 5 4 3 2 1 0
    let bitweight = 2^$bit
    alter vta{$bit} dc = trimbit(trimcode, bitweight)*vsup
  end
  alter vsp dc = 0.9
  alter vsn dc = 0.9
  tran 40p 3n
  let above = v(outpa)[length(time)-1] gt vhalf
  destroy all
  if above = 1
    let code = trial
  end
  let weight = weight/2
end

let trimcode = code
foreach bit 5 4 3 2 1 0
  let bitweight = 2^$bit
  alter vta{$bit} dc = trimbit(trimcode, bitweight)*vsup
end

let lo = -0.008
let hi = 0.008
let step = 0
while step < 12
  let mid = (lo + hi)/2
  let vpos = 0.9 + mid/2
  let vneg = 0.9 - mid/2
  alter vsp dc = vpos
  alter vsn dc = vneg
  tran 40p 3n
  let above = v(outpa)[length(time)-1] gt vhalf
  destroy all
  if above = 1
    let hi = mid
  else
    let lo = mid
  end
  let step = step + 1
end
let trip = (lo + hi)/2

* ==============================================================================
* Bursts at 1 mV beyond the trip point, both signs
* ==============================================================================
* Every decision of the burst must follow the sign of the overdrive. The bias
* dip is the lowest bias_a against its value at rest, and the plate move is
* the change of the plate difference before each decision from the first,
* which shows the kickback left on the floating plates. Each transient stops
* 0.1 ns before a falling clock edge, because a stop time on the edge aborted
* with a time step too small. Each decision is read between 0.3 ns and 0.2 ns
* before its falling edge.

save outpa xdut.bias_a inp inn
let pass = 0
while pass < 2
  let spacing = spacings[pass]
  let high = highs[pass]
  let tstop = 0.3e-9 + 4*spacing + high - 0.1e-9
  alter @vclka[pulse] = [ 0 $&vsup 0.3n 100p 100p $&high $&spacing ]
  let dip = 0
  let wrong = 0
  let polarity = 1
  while polarity > -2
    let mid = trip + polarity*0.001
    let vpos = 0.9 + mid/2
    let vneg = 0.9 - mid/2
    alter vsp dc = vpos
    alter vsn dc = vneg
    tran 40p $&tstop
    if bias_rest - vecmin(v(xdut.bias_a)) gt dip
      let dip = bias_rest - vecmin(v(xdut.bias_a))
    end
    let place = 0
    while place < 5
      let tread = 0.3e-9 + place*spacing + high - 0.2e-9
      let above = vecmax((v(outpa) gt vhalf) * (time gt tread - 0.1e-9) * (time le tread))
      if above ne (polarity gt 0)
        let wrong = wrong + 1
      end
      if polarity > 0
        let tstart = 0.3e-9 + place*spacing - 0.05e-9
        let platemove[5*pass + place] = mean((v(inp) - v(inn))*(time gt tstart - 0.1e-9)*(time le tstart))/mean((time gt tstart - 0.1e-9)*(time le tstart))
      end
      let place = place + 1
    end
    destroy all
    let polarity = polarity - 2
  end
  let burstdip[pass] = dip*1000
  let burstbad[pass] = wrong
  let pass = pass + 1
end

* ==============================================================================
* Trip point of each bit position
* ==============================================================================
* A search of +-1 mV around the single-decision trip point for each of the
* five decisions. A position whose search reaches the window edge has moved
* by 1 mV or more and is printed as clipped.

save outpa
let pass = 0
while pass < 2
  let spacing = spacings[pass]
  let high = highs[pass]
  alter @vclka[pulse] = [ 0 $&vsup 0.3n 100p 100p $&high $&spacing ]
  let place = 0
  while place < 5
    let tstop = 0.3e-9 + place*spacing + high - 0.1e-9
    let tread = tstop - 0.1e-9
    let lo = trip - 0.001
    let hi = trip + 0.001
    let step = 0
    while step < 10
      let mid = (lo + hi)/2
      let vpos = 0.9 + mid/2
      let vneg = 0.9 - mid/2
      alter vsp dc = vpos
      alter vsn dc = vneg
      tran 40p $&tstop
      let above = vecmax((v(outpa) gt vhalf) * (time gt tread - 0.1e-9) * (time le tread))
      destroy all
      if above = 1
        let hi = mid
      else
        let lo = mid
      end
      let step = step + 1
    end
    let bursttrip[5*pass + place] = (lo + hi)/2
    let burstclip[5*pass + place] = abs((lo + hi)/2 - trip) gt 0.001 - 2*0.002/2^10
    let place = place + 1
  end
  let pass = pass + 1
end

* ==============================================================================
* Bursts at held codes
* ==============================================================================
* At each held code the single-decision trip is searched over +-16 mV. One
* burst at that trip gives the bias dip, and then the trip of each position
* is searched within +-2 mV of it. The figure is the largest distance of a
* position's trip from the single decision, to be compared with one step.

save outpa xdut.bias_a
let slot = 0
while slot < 2
  let trimcode = forced[slot]
  foreach bit 5 4 3 2 1 0
    let bitweight = 2^$bit
    alter vta{$bit} dc = trimbit(trimcode, bitweight)*vsup
  end
  alter @vclka[pulse] = [ 0 $&vsup 0.3n 100p 100p 20n 40n ]
  let lo = -0.016
  let hi = 0.016
  let step = 0
  while step < 13
    let mid = (lo + hi)/2
    let vpos = 0.9 + mid/2
    let vneg = 0.9 - mid/2
    alter vsp dc = vpos
    alter vsn dc = vneg
    tran 40p 3n
    let above = v(outpa)[length(time)-1] gt vhalf
    destroy all
    if above = 1
      let hi = mid
    else
      let lo = mid
    end
    let step = step + 1
  end
  let forcetrip[slot] = (lo + hi)/2

  let pass = 0
  while pass < 2
    let spacing = spacings[pass]
    let high = highs[pass]
    let tstop = 0.3e-9 + 4*spacing + high - 0.1e-9
    alter @vclka[pulse] = [ 0 $&vsup 0.3n 100p 100p $&high $&spacing ]
    let vpos = 0.9 + forcetrip[slot]/2
    let vneg = 0.9 - forcetrip[slot]/2
    alter vsp dc = vpos
    alter vsn dc = vneg
    tran 40p $&tstop
    let forcedip[2*slot + pass] = (bias_rest - vecmin(v(xdut.bias_a)))*1000
    destroy all

    let shift = 0
    let clipped = 0
    let place = 0
    while place < 5
      let tstop = 0.3e-9 + place*spacing + high - 0.1e-9
      let tread = tstop - 0.1e-9
      let lo = forcetrip[slot] - 0.002
      let hi = forcetrip[slot] + 0.002
      let step = 0
      while step < 9
        let mid = (lo + hi)/2
        let vpos = 0.9 + mid/2
        let vneg = 0.9 - mid/2
        alter vsp dc = vpos
        alter vsn dc = vneg
        tran 40p $&tstop
        let above = vecmax((v(outpa) gt vhalf) * (time gt tread - 0.1e-9) * (time le tread))
        destroy all
        if above = 1
          let hi = mid
        else
          let lo = mid
        end
        let step = step + 1
      end
      let value = (lo + hi)/2 - forcetrip[slot]
      if abs(value) gt shift
        let shift = abs(value)
      end
      let clipped = clipped + (abs(value) gt 0.002 - 2*0.004/2^9)
      let place = place + 1
    end
    let forceshift[2*slot + pass] = shift*1e6
    let forceclip[2*slot + pass] = clipped
    let pass = pass + 1
  end
  let slot = slot + 1
end

* ==============================================================================
* Figures
* ==============================================================================
* Trip points in mV, shifts from the first decision of the same burst in uV.

let trip_mv = trip*1000
echo "code_a = $&code"
echo "trip_single_mv = $&trip_mv"
let pass = 0
while pass < 2
  let spacing = spacings[pass]*1e9
  let dip = burstdip[pass]
  let wrong = burstbad[pass]
  echo "burst spacing $&spacing ns: bias dip $&dip mV, $&wrong wrong decisions at 1 mV"
  let place = 0
  while place < 5
    let value = bursttrip[5*pass + place]*1000
    let shift = (bursttrip[5*pass + place] - bursttrip[5*pass])*1e6
    let mid = (platemove[5*pass + place] - platemove[5*pass])*1e6
    let trial = place + 1
    if burstclip[5*pass + place] = 0
      echo "position $&trial at $&spacing ns: trip $&value mV, shift $&shift uV, plate moved $&mid uV"
    else
      echo "position $&trial at $&spacing ns: clipped"
    end
    let place = place + 1
  end
  let pass = pass + 1
end

* worst shift of positions 2 to 5 at each spacing
let pass = 0
while pass < 2
  let clipped = 0
  let shift = 0
  let place = 1
  while place < 5
    let clipped = clipped + burstclip[5*pass + place]
    if abs(bursttrip[5*pass + place] - bursttrip[5*pass]) gt shift
      let shift = abs(bursttrip[5*pass + place] - bursttrip[5*pass])
    end
    let place = place + 1
  end
  let shift = shift*1e6
  let dip = burstdip[pass]
  let wrong = burstbad[pass]
  if pass = 0
    if clipped + burstclip[0] = 0
      echo "shift_5ms_uv = $&shift"
    end
    echo "bias_dip_5ms_mv = $&dip"
    echo "wrong_5ms = $&wrong"
  else
    if clipped + burstclip[5] = 0
      echo "shift_1ms_uv = $&shift"
    end
    echo "bias_dip_1ms_mv = $&dip"
    echo "wrong_1ms = $&wrong"
  end
  let pass = pass + 1
end
* held codes, bias dip against rest and largest trip shift in a burst
let slot = 0
while slot < 2
  let value = forcetrip[slot]*1000
  let dip = forcedip[2*slot]
  let shift = forceshift[2*slot]
  let clipped = forceclip[2*slot]
  let high = forcedip[2*slot + 1]
  let spacing = forceshift[2*slot + 1]
  let wrong = forceclip[2*slot + 1]
  if slot = 0
    echo "trip_code20_mv = $&value"
    echo "bias_dip_5ms_code20_mv = $&dip"
    echo "bias_dip_1ms_code20_mv = $&high"
    if clipped + wrong = 0
      echo "shift_5ms_code20_uv = $&shift"
      echo "shift_1ms_code20_uv = $&spacing"
    else
      echo "code 20: a position's trip is 2 mV or more from the single decision"
    end
  else
    echo "trip_code44_mv = $&value"
    echo "bias_dip_5ms_code44_mv = $&dip"
    echo "bias_dip_1ms_code44_mv = $&high"
    if clipped + wrong = 0
      echo "shift_5ms_code44_uv = $&shift"
      echo "shift_1ms_code44_uv = $&spacing"
    else
      echo "code 44: a position's trip is 2 mV or more from the single decision"
    end
  end
  let slot = slot + 1
end
rusage all
.endc

.end
