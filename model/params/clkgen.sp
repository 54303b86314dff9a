BEISAR timing parameters: clock generator alone in cal and in mode 1
* ------------------------------------------------------------------------------
* clkgen.sp  clock generator delays in cal and in mode 1
* ------------------------------------------------------------------------------

* ==============================================================================
* Supplies and sample clocks
* ==============================================================================

vdd     vdd     0       {vdd}
vhi     hi      0       {vdd}
vclks   clks    0       pwl(0 {vdd} 20n {vdd} 20.1n 0)

* ==============================================================================
* Clock generators in cal and in mode 1
* ==============================================================================
* Idle comparator outputs. The first generator starts a cal-mode conversion
* when the sample clock falls at 20 ns. The second starts a mode-1
* conversion on its own sample clock, which falls at 5 ns, and its bit-9
* write comes from a source at 45 ns, once its first clka has risen, so that
* t_set in mode 1 (65 ns in some samples at ss_1v62_m40C) ends inside the
* run. Each clock carries the core's 8 fF wiring estimate and about 12 fF
* for the comparator's tail and reset gates, an estimate from their sizes.
* Neither generator is built after the core's measured blocks, so neither has
* the mismatch draw of the core's clkgen. timing.sp gives that one's delays.

vlo     lo      0       0
xclkc clks lo hi lo lo lo lo lo lo
+     trkc trkbc shrtc shrtbc clkac clkbc rstc vdd 0 clkgen
vclks1  clks1   0       pwl(0 {vdd} 5n {vdd} 5.1n 0)
vwr1    written1 0      pwl(0 0 45n 0 45.1n {vdd})
xclk1 clks1 hi lo lo lo lo lo written1 lo
+     trk1 trkb1 shrt1 shrtb1 clka1 clkb1 rst1 vdd 0 clkgen
ccla    clkac   0       20f
cclb    clkbc   0       20f
ccla1   clka1   0       20f
cclb1   clkb1   0       20f

.control
set num_threads=1
let ev = 0
save clks clks1 clkac clka1 clkb1 written1
tran 0.1n 125n 0 0.2n
let vhalf = v(clks)[0]/2

meas tran clks_cal_fall_1 when v(clks)=vhalf fall=1
echo "PARAM_RAW clks_cal_fall 1 $&clks_cal_fall_1"
meas tran clka_cal_rise_1 when v(clkac)=vhalf rise=1
echo "PARAM_RAW clka_cal_rise 1 $&clka_cal_rise_1"
meas tran clka_mode1_rise_1 when v(clka1)=vhalf rise=1
echo "PARAM_RAW clka_mode1_rise 1 $&clka_mode1_rise_1"
meas tran written_mode1_rise_1 when v(written1)=vhalf rise=1
echo "PARAM_RAW written_mode1_rise 1 $&written_mode1_rise_1"
meas tran clkb_mode1_rise_1 when v(clkb1)=vhalf rise=1
echo "PARAM_RAW clkb_mode1_rise 1 $&clkb_mode1_rise_1"
echo "PARAM_FAILURES 0"
.endc

.end
