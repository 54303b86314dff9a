* ------------------------------------------------------------------------------
* beisar_core.spice  BEISAR converter core, leaf cells joined
* ------------------------------------------------------------------------------

.subckt beisar_core vip vin vref vdd vss clks mode cal
+ trima5 trima4 trima3 trima2 trima1 trima0
+ trimb5 trimb4 trimb3 trimb2 trimb1 trimb0
+ q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 eoc

* ==============================================================================
* Measured blocks
* ==============================================================================
* These six instances must stay first and in this order. ngspice draws
* mismatch in the order it builds devices, and the model's parameter decks
* build the same six first, so each block gets the draw it has here.

xcmp topp topn clka clkb outpa outna outpb outnb
+ trima5 trima4 trima3 trima2 trima1 trima0
+ trimb5 trimb4 trimb3 trimb2 trimb1 trimb0
+ vdd vss  comppair

* The N array is the same cell with its rails swapped, so a P decision lowers
* topp and raises topn by the same weight.
xdacp topp
+ dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1
+ dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1
+ vref vdd vss  cdac
xdacn topn
+ dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1
+ dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1
+ vref vdd vss  cdac

xswp   vip topp trk trkb vdd vss  bootsw
xswn   vin topn trk trkb vdd vss  bootsw
xshort topp topn shrt shrtb vdd vss  calshort

* ==============================================================================
* Timing
* ==============================================================================

xclk clks mode cal outpa outna outpb outnb written done
+ trk trkb shrt shrtb clka clkb rst vdd vss  clkgen

* ==============================================================================
* Registers
* ==============================================================================

xsar outpa outna outpb outnb rst cal
+ dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1
+ dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1
+ d9 d8 d7 d6 d5 d4 d3 d2 d1 d0
+ written done vdd vss  sarreg

xout d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 done clks
+ q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 eoc vdd vss  outreg

* ==============================================================================
* Reference decoupling
* ==============================================================================
* 22 MIM plates of 30 um by 30 um, about 40 pF, hold vref through the 0.6 pC
* that the MSB step draws.

xdec1  vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdec2  vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdec3  vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdec4  vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdec5  vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdec6  vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdec7  vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdec8  vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdec9  vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdec10 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdec11 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdec12 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdec13 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdec14 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdec15 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdec16 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdec17 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdec18 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdec19 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdec20 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdec21 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdec22 vref vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* ==============================================================================
* Estimated wiring
* ==============================================================================
* Routing estimates for a floorplan with the comparators between the arrays.
* The top-plate figure is added to the switch, short and comparator input
* junctions that the cells carry, keeping the total near 1% of the array.

cwtopp  topp  vss 10f
cwtopn  topn  vss 10f
cwoutpa outpa vss 6f
cwoutna outna vss 6f
cwoutpb outpb vss 6f
cwoutnb outnb vss 6f
cwclka  clka  vss 8f
cwclkb  clkb  vss 8f
cwwr    written vss 5f
cwdone  done  vss 5f
cwtrk   trk   vss 8f
cwtrkb  trkb  vss 8f
cwshrt  shrt  vss 4f
cwshrtb shrtb vss 4f

.ends beisar_core
