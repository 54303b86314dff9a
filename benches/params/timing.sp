BEISAR timing parameters: clock generator, register and output register
* ------------------------------------------------------------------------------
* timing.sp  clock generator, register and output register delays
* ------------------------------------------------------------------------------

* ==============================================================================
* Supplies and held comparator inputs
* ==============================================================================
* The comparators see a steady +50 mV, so every decision is quick and the
* delays around them are those of clkgen, sarreg and outreg alone.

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
* The arrays load the register's outputs as in the core, with their top
* plates held at the common mode.

vhi     hi      0       {vdd}
vtop    top     0       0.9

xcmp inp inn clka clkb outpa outna outpb outnb hi 0 0 0 0 0 hi 0 0 0 0 0 vdd 0 comppair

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

* ==============================================================================
* Clock generators alone, in cal and in mode 1
* ==============================================================================
* Idle comparator outputs. The second generator starts a cal-mode conversion,
* the third a mode-1 conversion whose bit-9 write comes from a source 40 ns
* after the sample clock falls, once its first clka has risen.

vlo     lo      0       0
xclkc clks lo hi lo lo lo lo lo lo
+     trkc trkbc shrtc shrtbc clkac clkbc rstc vdd 0 clkgen
vwr1    written1 0      pwl(0 0 60n 0 60.1n {vdd})
xclk1 clks hi lo lo lo lo lo written1 lo
+     trk1 trkb1 shrt1 shrtb1 clka1 clkb1 rst1 vdd 0 clkgen
ccla    clkac   0       8f
cclb    clkbc   0       8f
ccla1   clka1   0       8f
cclb1   clkb1   0       8f

.control
set num_threads=1
save clks clka clkb outpa outpb written done eoc clkac clka1 clkb1 written1
tran 0.1n 125n 0 0.2n
let vhalf = v(clks)[0]/2

* ==============================================================================
* Events
* ==============================================================================
* Every decision is 1, so outpa rises for bits 9, 7, 5, 3 and 1 and outpb
* for 8, 6, 4, 2 and 0. written rises after A's bits and falls after B's.

meas tran ev when v(clks)=vhalf fall=1
echo "PARAM_RAW clks_fall 1 $&ev"
foreach n 1 2 3 4 5
  meas tran ev when v(clka)=vhalf rise=$n
  echo "PARAM_RAW clka_rise $n $&ev"
  meas tran ev when v(clkb)=vhalf rise=$n
  echo "PARAM_RAW clkb_rise $n $&ev"
  meas tran ev when v(outpa)=vhalf rise=$n
  echo "PARAM_RAW outpa_rise $n $&ev"
  meas tran ev when v(outpb)=vhalf rise=$n
  echo "PARAM_RAW outpb_rise $n $&ev"
  meas tran ev when v(written)=vhalf rise=$n
  echo "PARAM_RAW written_rise $n $&ev"
  meas tran ev when v(written)=vhalf fall=$n
  echo "PARAM_RAW written_fall $n $&ev"
end
meas tran ev when v(eoc)=vhalf rise=1
echo "PARAM_RAW eoc_rise 1 $&ev"
meas tran ev when v(clkac)=vhalf rise=1
echo "PARAM_RAW clka_cal_rise 1 $&ev"
meas tran ev when v(clka1)=vhalf rise=1
echo "PARAM_RAW clka_mode1_rise 1 $&ev"
meas tran ev when v(written1)=vhalf rise=1
echo "PARAM_RAW written_mode1_rise 1 $&ev"
meas tran ev when v(clkb1)=vhalf rise=1
echo "PARAM_RAW clkb_mode1_rise 1 $&ev"
echo "PARAM_FAILURES 0"
.endc

.end
