BEISAR calshort testbench
* ------------------------------------------------------------------------------
* calshort.sp  residue of the calibration top-plate short
* ------------------------------------------------------------------------------

* ==============================================================================
* Stimulus
* ==============================================================================
* Both bootsw cells track from 50 ohm sources and open, and 2 ns later calshort
* joins the plates until the next track phase. The run opens on a hold phase,
* because the bootstrap capacitors charge only while holding.
*
*   track phase   vip     vin     plates meet near
*   0             1.5 V   0.3 V   0.9 V
*   1             0.3 V   1.5 V   0.9 V
*   2             0.9 V   0.3 V   0.6 V
*   3             1.5 V   0.9 V   1.2 V

.param period = 200n

vdd     vdd     0      {vdd}
vtrk    trk     0      pulse(0 {vdd} 150n 150p 150p 49.85n {period})
vtrkb   trkb    0      pulse({vdd} 0 150n 150p 150p 49.85n {period})
vshrt   shrt    0      pulse(0 {vdd} 202n 150p 150p 137.85n {period})
vshrtb  shrtb   0      pulse({vdd} 0 202n 150p 150p 137.85n {period})

vsourcep sourcep 0     pwl(0 1.5  210n 1.5  211n 0.3  410n 0.3  411n 0.9  610n 0.9  611n 1.5)
vsourcen sourcen 0     pwl(0 0.3  210n 0.3  211n 1.5  410n 1.5  411n 0.3  610n 0.3  611n 0.9)
rsourcep sourcep vip   50
rsourcen sourcen vin   50

xswitchp vip  topp trk trkb vdd 0 bootsw
xswitchn vin  topn trk trkb vdd 0 bootsw
xdut     topp topn shrt shrtb vdd 0 calshort

* Plate loads
xarrayp topp    0      sky130_fd_pr__cap_mim_m3_1 w=36.5 l=36.5
xarrayn topn    0      sky130_fd_pr__cap_mim_m3_1 w=36.5 l=36.5
cwirep  topp    0      30f
cwiren  topn    0      30f

.tran 50p 1030n
.save v(topp) v(topn) v(shrt) v(vip) v(vin)

.control
run

* ==============================================================================
* Residue 20 ns after shrt rises
* ==============================================================================

let plates = v(topp) - v(topn)
let middle = (v(topp) + v(topn)) / 2
meas tran resid0 find plates at=222.075n
meas tran resid1 find plates at=422.075n
meas tran resid2 find plates at=622.075n
meas tran resid3 find plates at=822.075n
meas tran cm_v   find middle at=222.075n

let resid    = vector(4)
let resid[0] = abs(resid0)
let resid[1] = abs(resid1)
let resid[2] = abs(resid2)
let resid[3] = abs(resid3)
let resid_uv = vecmax(resid) * 1e6

* ==============================================================================
* Figures
* ==============================================================================

print resid_uv cm_v
.endc
.end
