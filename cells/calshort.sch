v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------
calshort.sch  top-plate short for calibration conversions
----------------------------------------------------------------} -400 -300 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=topp}
C {iopin.sym} -400 50 0 0 {name=p2 lab=topn}
C {ipin.sym} -400 100 0 0 {name=p3 lab=shrt}
C {ipin.sym} -400 150 0 0 {name=p4 lab=shrtb}
C {iopin.sym} -400 200 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 250 0 0 {name=p6 lab=vss}
T {NMOS pair} 0 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.15 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l7 lab=topp}
C {lab_pin.sym} 20 30 0 1 {name=l8 lab=topn}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=shrt}
C {lab_pin.sym} 20 0 0 1 {name=l10 lab=vss}
T {lvt: at ss, 1.62 V, -40 C a standard NMOS
is off once the plates meet near 0.9 V} 110 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M2 L=0.15 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l11 lab=topn}
C {lab_pin.sym} 20 230 0 1 {name=l12 lab=topp}
C {lab_pin.sym} -20 200 0 0 {name=l13 lab=shrt}
C {lab_pin.sym} 20 200 0 1 {name=l14 lab=vss}
T {mirror of M1, so each plate sees the
same junctions and the same injection} 110 180 0 0 0.2 0.2 {}
T {PMOS pair} 800 -140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=M3 L=0.35 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l15 lab=topn}
C {lab_pin.sym} 820 30 0 1 {name=l16 lab=topp}
C {lab_pin.sym} 780 0 0 0 {name=l17 lab=shrtb}
C {lab_pin.sym} 820 0 0 1 {name=l18 lab=vdd}
T {lvt 10/0.35: carries 0.9 V to 1.2 V,
where the NMOS pair has no drive} 910 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 200 0 0 {name=M4 L=0.35 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=l19 lab=topp}
C {lab_pin.sym} 820 230 0 1 {name=l20 lab=topn}
C {lab_pin.sym} 780 200 0 0 {name=l21 lab=shrtb}
C {lab_pin.sym} 820 200 0 1 {name=l22 lab=vdd}
T {mirror of M3} 910 180 0 0 0.2 0.2 {}
T {Sized for a plate difference from 1.2 V to below 0.1 mV in 20 ns
at 0.6 V, 0.9 V and 1.2 V common mode, every corner.} 0 400 0 0 0.2 0.2 {}
