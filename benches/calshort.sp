BEISAR calshort testbench
* ------------------------------------------------------------------------------
* calshort.sp  residue of the calibration top-plate short
* ------------------------------------------------------------------------------

* ==============================================================================
* Stimulus
* ==============================================================================
* clkgen runs in cal at 5 MS/s (mode 0, the shorter wait) and drives both
* bootsw cells and calshort, so the residue is read at the first clka of each
* conversion, after exactly the wait that clkgen gives at the corner. The
* comparator outputs, written and done stay low, so clka rises once a
* conversion and stays high until clks rises. The run opens on a hold phase,
* because the bootstrap capacitors charge only while holding.
*
*   track phase   vip     vin     plates meet near
*   0             1.5 V   0.3 V   0.9 V
*   1             0.3 V   1.5 V   0.9 V
*   2             0.9 V   0.3 V   0.6 V
*   3             1.5 V   0.9 V   1.2 V

.param period = 200n

vdd     vdd     0      {vdd}
vclks   clks    0      pulse(0 {vdd} 150n 100p 100p 49.9n {period})
vmode   mode    0      0
vcal    cal     0      {vdd}

vsourcep sourcep 0     pwl(0 1.5  210n 1.5  211n 0.3  410n 0.3  411n 0.9  610n 0.9  611n 1.5)
vsourcen sourcen 0     pwl(0 0.3  210n 0.3  211n 1.5  410n 1.5  411n 0.3  610n 0.3  611n 0.9)
rsourcep sourcep vip   50
rsourcen sourcen vin   50

xclk     clks mode cal vss vss vss vss vss vss
+        trk trkb shrt shrtb clka clkb rst vdd vss  clkgen
vss      vss     0      0

xswitchp vip  topp trk trkb vdd vss bootsw
xswitchn vin  topn trk trkb vdd vss bootsw
xdut     topp topn shrt shrtb vdd vss calshort

* Plate loads
xarrayp topp    0      sky130_fd_pr__cap_mim_m3_1 w=36.5 l=36.5
xarrayn topn    0      sky130_fd_pr__cap_mim_m3_1 w=36.5 l=36.5
cwirep  topp    0      30f
cwiren  topn    0      30f

* Clock loads, estimated gates of the comparator pair and sarreg
cclka   clka    0      40f
cclkb   clkb    0      40f
crst    rst     0      20f

.tran 50p 1030n
.save v(topp) v(topn) v(shrt) v(clka) v(vdd)

.control
run

* ==============================================================================
* Residue at the first clka of each conversion
* ==============================================================================

let half   = v(vdd)[0] / 2
let plates = v(topp) - v(topn)
let middle = (v(topp) + v(topn)) / 2

meas tran short0 when v(shrt)=$&half rise=1 td=200n
meas tran short1 when v(shrt)=$&half rise=1 td=400n
meas tran short2 when v(shrt)=$&half rise=1 td=600n
meas tran short3 when v(shrt)=$&half rise=1 td=800n
meas tran first0 when v(clka)=$&half rise=1 td=200n
meas tran first1 when v(clka)=$&half rise=1 td=400n
meas tran first2 when v(clka)=$&half rise=1 td=600n
meas tran first3 when v(clka)=$&half rise=1 td=800n

meas tran resid0 find plates at=$&first0
meas tran resid1 find plates at=$&first1
meas tran resid2 find plates at=$&first2
meas tran resid3 find plates at=$&first3
meas tran cm_v   find middle at=$&first0

let resid    = vector(4)
let resid[0] = abs(resid0)
let resid[1] = abs(resid1)
let resid[2] = abs(resid2)
let resid[3] = abs(resid3)
let resid_uv = vecmax(resid) * 1e6

let wait    = vector(4)
let wait[0] = first0 - short0
let wait[1] = first1 - short1
let wait[2] = first2 - short2
let wait[3] = first3 - short3
let wait_ns = vecmin(wait) * 1e9

* ==============================================================================
* Figures
* ==============================================================================

print resid_uv wait_ns cm_v
.endc
.end
