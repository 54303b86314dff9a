v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
bootsw.sch  bootstrapped NMOS sampling switch in deep n-well
----------------------------------------------------------------} -400 -300 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=vin}
C {opin.sym} -400 50 0 0 {name=p2 lab=vout}
C {ipin.sym} -400 100 0 0 {name=p3 lab=trk}
C {ipin.sym} -400 150 0 0 {name=p4 lab=trkb}
C {iopin.sym} -400 200 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 250 0 0 {name=p6 lab=vss}
T {Switch and body ties, p-well on pwell} 0 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l7 lab=vout}
C {lab_pin.sym} 20 30 0 1 {name=l8 lab=vin}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=gate}
C {lab_pin.sym} 20 0 0 1 {name=l10 lab=pwell}
T {lvt 8/0.15: near 110 ohm at every corner,
0.45 ns with a 50 ohm source into 2.76 pF} 110 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l11 lab=pwell}
C {lab_pin.sym} 20 230 0 1 {name=l12 lab=vin}
C {lab_pin.sym} -20 200 0 0 {name=l13 lab=gate}
C {lab_pin.sym} 20 200 0 1 {name=l14 lab=pwell}
T {body to vin while tracking} 110 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 400 0 0 {name=M3 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l15 lab=pwell}
C {lab_pin.sym} 20 430 0 1 {name=l16 lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l17 lab=trkb}
C {lab_pin.sym} 20 400 0 1 {name=l18 lab=vss}
T {thick 0.42/0.5: a 1.2 V input fall in hold
pulls pwell 12 mV below vss} 110 380 0 0 0.2 0.2 {}
T {Bootstrap capacitor, p-well on cap_bottom} 700 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=C1 model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 1 {name=l19 lab=cap_top}
C {lab_pin.sym} 700 30 0 1 {name=l20 lab=cap_bottom}
T {16 x 16 um, 0.52 pF: about 11 times
the gate node's load} 810 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 200 0 0 {name=M4 L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 720 170 0 1 {name=l21 lab=vin}
C {lab_pin.sym} 720 230 0 1 {name=l22 lab=cap_bottom}
C {lab_pin.sym} 680 200 0 0 {name=l23 lab=gate}
C {lab_pin.sym} 720 200 0 1 {name=l24 lab=cap_bottom}
T {bottom plate follows vin} 810 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 400 0 0 {name=M5 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 370 0 1 {name=l25 lab=cap_bottom}
C {lab_pin.sym} 720 430 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 680 400 0 0 {name=l27 lab=trkb}
C {lab_pin.sym} 720 400 0 1 {name=l28 lab=vss}
T {thick 1/0.5: slower than M13, so the gate
is down before the bottom plate and M4
never sees vin + vdd} 810 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 600 0 0 {name=M6 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 570 0 1 {name=l29 lab=vin}
C {lab_pin.sym} 720 630 0 1 {name=l30 lab=cap_bottom}
C {lab_pin.sym} 680 600 0 0 {name=l31 lab=trk}
C {lab_pin.sym} 720 600 0 1 {name=l32 lab=cap_bottom}
T {Ties the bottom plate to vin on the track edge,
before M4 is on. Without it the plate
floats below vss while C1 charges the gate.
L 0.5: a faster rise lifts cap_top ahead
of the gate (2.09 V, now on thick M7, M8).} 810 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 700 800 0 0 {name=M7 L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 770 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 720 830 0 1 {name=l34 lab=cap_top}
C {lab_pin.sym} 680 800 0 0 {name=l35 lab=gate}
C {lab_pin.sym} 720 800 0 1 {name=l36 lab=cap_top}
T {thick 2/0.5, recharges C1 while holding.
The gate rests up to 41 mV below vss then.} 810 780 0 0 0.2 0.2 {}
T {Gate transfer} 1400 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 0 0 0 {name=M8 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=l37 lab=cap_top}
C {lab_pin.sym} 1420 30 0 1 {name=l38 lab=gate}
C {lab_pin.sym} 1380 0 0 0 {name=l39 lab=pmos_gate}
C {lab_pin.sym} 1420 0 0 1 {name=l40 lab=cap_top}
T {thick 0.42/0.5 slows the gate rise, so vout
keeps up and gate to vout stays near vdd} 1510 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 200 0 0 {name=M9 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=l41 lab=pmos_gate}
C {lab_pin.sym} 1420 230 0 1 {name=l42 lab=cap_bottom}
C {lab_pin.sym} 1380 200 0 0 {name=l43 lab=trk}
C {lab_pin.sym} 1420 200 0 1 {name=l44 lab=cap_bottom}
T {starts the transfer on the track edge. Thick:
trk kicks pmos_gate 51 mV above vdd while
the bottom plate still sits at vss} 1510 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 400 0 0 {name=M10 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 370 0 1 {name=l45 lab=pmos_gate}
C {lab_pin.sym} 1420 430 0 1 {name=l46 lab=cap_bottom}
C {lab_pin.sym} 1380 400 0 0 {name=l47 lab=gate}
C {lab_pin.sym} 1420 400 0 1 {name=l48 lab=cap_bottom}
T {thick, holds M8 on for the whole track phase} 1510 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 600 0 0 {name=M11 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1420 570 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1420 630 0 1 {name=l50 lab=pmos_gate}
C {lab_pin.sym} 1380 600 0 0 {name=l51 lab=trk}
C {lab_pin.sym} 1420 600 0 1 {name=l52 lab=vdd}
T {thick, M8 off while holding} 1510 580 0 0 0.2 0.2 {}
T {Gate discharge, p-well on cascode} 2100 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 0 0 0 {name=M12 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 1 {name=l53 lab=gate}
C {lab_pin.sym} 2120 30 0 1 {name=l54 lab=cascode}
C {lab_pin.sym} 2080 0 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 2120 0 0 1 {name=l56 lab=cascode}
T {thick 4/0.5 on its own source: takes up
to vin + vdd while the gate falls} 2210 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2100 200 0 0 {name=M13 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 170 0 1 {name=l57 lab=cascode}
C {lab_pin.sym} 2120 230 0 1 {name=l58 lab=vss}
C {lab_pin.sym} 2080 200 0 0 {name=l59 lab=trkb}
C {lab_pin.sym} 2120 200 0 1 {name=l60 lab=vss}
T {thick 1/0.5: the gate falls ahead of
the bottom plate and pwell, and is below
vin 1.3 ns after trk at every corner} 2210 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2100 400 0 0 {name=M14 L=0.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2120 370 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 2120 430 0 1 {name=l62 lab=cascode}
C {lab_pin.sym} 2080 400 0 0 {name=l63 lab=trkb}
C {lab_pin.sym} 2120 400 0 1 {name=l64 lab=vdd}
T {thick, cascode at vdd while tracking.
Cascode dips 37 mV below vss in hold.} 2210 380 0 0 0.2 0.2 {}
T {Well junctions, deep n-well on vdd} 2800 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/diode.sym} 2800 0 0 0 {name=D1 model=model__parasitic__diode_pw2dn area=1e-6 perim=68 spiceprefix=""}
C {lab_pin.sym} 2800 30 0 1 {name=l65 lab=pwell}
C {lab_pin.sym} 2800 -30 0 1 {name=l66 lab=vdd}
T {switch p-well, 8 x 5 um} 2910 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 2800 200 0 0 {name=D2 model=model__parasitic__diode_pw2dn area=1e-6 perim=39 spiceprefix=""}
C {lab_pin.sym} 2800 230 0 1 {name=l67 lab=cap_bottom}
C {lab_pin.sym} 2800 170 0 1 {name=l68 lab=vdd}
T {bottom-plate p-well, 5 x 4 um} 2910 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 2800 400 0 0 {name=D3 model=model__parasitic__diode_pw2dn area=1e-6 perim=32 spiceprefix=""}
C {lab_pin.sym} 2800 430 0 1 {name=l69 lab=cascode}
C {lab_pin.sym} 2800 370 0 1 {name=l70 lab=vdd}
T {cascode p-well, 5 x 3 um} 2910 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 2800 600 0 0 {name=D4 model=model__parasitic__diode_ps2dn area=192 perim=56 spiceprefix=""}
C {lab_pin.sym} 2800 630 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2800 570 0 1 {name=l72 lab=vdd}
T {deep n-well, 16 x 12 um} 2910 580 0 0 0.2 0.2 {}
T {The kit gives the series resistance of pw2dn per m2 while ngspice reads its
area in um2, so at the drawn area it has picohms in series and stalls the
transient. The p-well diodes therefore have an area of 1e-6 um2 and a
perimeter that carries the area capacitance (perim + 1.04 um x area).
ps2dn sits between the supplies and is entered at its drawn area.} 2800 720 0 0 0.2 0.2 {}
