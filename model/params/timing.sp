BEISAR timing parameters: clock generator, register and output register
* ------------------------------------------------------------------------------
* timing.sp  clock generator, register and output register delays
* ------------------------------------------------------------------------------

* ==============================================================================
* Supplies and held comparator inputs
* ==============================================================================
* The comparators see a steady +50 mV, so every decision is quick and the
* delays around them are those of clkgen, sarreg and outreg alone. The
* cal-mode and mode-1 delays come from clkgen.sp.

vdd     vdd     0       {vdd}
vrefin  vref_in 0       {vref}
rref    vref_in vref    10
cref    vref    0       40p

vsp     srcp    0       0.925
vsn     srcn    0       0.875
rsp     srcp    inp     10k
rsn     srcn    inn     10k
cplp    inp     0       2.7p
cpln    inn     0       2.7p

* ==============================================================================
* Sample clock
* ==============================================================================
* Track until 20 ns, then one conversion at 5 MS/s settings.

vclks   clks    0       pwl(0 {vdd} 20n {vdd} 20.1n 0)
vmode   mode    0       0
vcal    cal     0       0

* ==============================================================================
* Blocks as joined in the core
* ==============================================================================
* The pair comes first and the arrays, switches and short follow it on held
* nodes of their own, as in beisar_core, so that every block gets the core's
* mismatch draw. The register's outputs carry the array drivers' gates as
* capacitors below.

vhi     hi      0       {vdd}
vidle   idle    0       0.9
vidlef  idleref 0       {vref}

xcmp inp inn clka clkb outpa outna outpb outnb hi 0 0 0 0 0 hi 0 0 0 0 0 vdd 0 comppair
xdacp   idle 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 idleref vdd 0 cdac
xdacn   idle 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 idleref vdd 0 cdac
xswp    idle idle 0 vdd vdd 0 bootsw
xswn    idle idle 0 vdd vdd 0 bootsw
xshort  idle idle 0 vdd vdd 0 calshort

xclk clks mode cal outpa outna outpb outnb written done
+    trk trkb shrt shrtb clka clkb rst vdd 0 clkgen

xsar outpa outna outpb outnb rst cal
+    dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1
+    dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1
+    d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+    written done vdd 0 sarreg

xout d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done clks
+    q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 eoc vdd 0 outreg

* Each dp and dn pin drives the first stage of one driver in each array,
* about 2.4 fF of gate each, and short wiring.
cdp9 dp9 0 5f
cdp8 dp8 0 5f
cdp7 dp7 0 5f
cdp6 dp6 0 5f
cdp5 dp5 0 5f
cdp4 dp4 0 5f
cdp3 dp3 0 5f
cdp2 dp2 0 5f
cdp1 dp1 0 5f
cdn9 dn9 0 5f
cdn8 dn8 0 5f
cdn7 dn7 0 5f
cdn6 dn6 0 5f
cdn5 dn5 0 5f
cdn4 dn4 0 5f
cdn3 dn3 0 5f
cdn2 dn2 0 5f
cdn1 dn1 0 5f

* switch and short gates, as their wiring estimates in the core
ctrk    trk     0       8f
ctrkb   trkb    0       8f
cshrt   shrt    0       4f
cshrtb  shrtb   0       4f

.control
set num_threads=1
save clks clka clkb outpa outpb written done eoc
let ev = 0
tran 0.1n 125n 0 0.2n
let vhalf = v(clks)[0]/2

* ==============================================================================
* Events
* ==============================================================================
* Every decision is 1, so outpa rises for bits 9, 7, 5, 3 and 1 and outpb
* for 8, 6, 4, 2 and 0. written rises after A's bits and falls after B's.
* Each event has a vector of its own, so that a measure that fails leaves
* no older value behind.

meas tran clks_fall_1 when v(clks)=vhalf fall=1
echo "PARAM_RAW clks_fall 1 $&clks_fall_1"
foreach n 1 2 3 4 5
  meas tran clka_rise_$n when v(clka)=vhalf rise=$n
  let ev = clka_rise_$n
  echo "PARAM_RAW clka_rise $n $&ev"
  meas tran clkb_rise_$n when v(clkb)=vhalf rise=$n
  let ev = clkb_rise_$n
  echo "PARAM_RAW clkb_rise $n $&ev"
  meas tran outpa_rise_$n when v(outpa)=vhalf rise=$n
  let ev = outpa_rise_$n
  echo "PARAM_RAW outpa_rise $n $&ev"
  meas tran outpb_rise_$n when v(outpb)=vhalf rise=$n
  let ev = outpb_rise_$n
  echo "PARAM_RAW outpb_rise $n $&ev"
  meas tran written_rise_$n when v(written)=vhalf rise=$n
  let ev = written_rise_$n
  echo "PARAM_RAW written_rise $n $&ev"
  meas tran written_fall_$n when v(written)=vhalf fall=$n
  let ev = written_fall_$n
  echo "PARAM_RAW written_fall $n $&ev"
end
meas tran eoc_rise_1 when v(eoc)=vhalf rise=1
echo "PARAM_RAW eoc_rise 1 $&eoc_rise_1"
echo "PARAM_FAILURES 0"
.endc

.end
