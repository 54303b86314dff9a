v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sarcell.sch  dual-rail dynamic SAR register cell} -300 -260 0 0 0.3 0.3 {}
T {Each rail's pull-down runs through the other rail's node, so the first rail to fall locks the other out.
A near-trip decision that raises both comparator outputs therefore writes one rail, never both.} -300 -220 0 0 0.2 0.2 {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=outp}
C {ipin.sym} -300 30 0 0 {name=p1 lab=outn}
C {ipin.sym} -300 60 0 0 {name=p2 lab=en}
C {ipin.sym} -300 90 0 0 {name=p3 lab=rstb}
C {ipin.sym} -300 120 0 0 {name=p4 lab=cal}
C {opin.sym} -300 150 0 0 {name=p5 lab=d}
C {opin.sym} -300 180 0 0 {name=p6 lab=dp}
C {opin.sym} -300 210 0 0 {name=p7 lab=dn}
C {opin.sym} -300 240 0 0 {name=p8 lab=w}
C {opin.sym} -300 270 0 0 {name=p9 lab=wb}
C {iopin.sym} -300 300 0 0 {name=p10 lab=vdd}
C {iopin.sym} -300 330 0 0 {name=p11 lab=vss}
T {precharge} 0 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=lp1s lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=lp1g lab=rstb}
C {lab_pin.sym} 20 30 0 1 {name=lp1d lab=xp}
C {lab_pin.sym} 20 0 0 1 {name=lp1b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=lp2s lab=vdd}
C {lab_pin.sym} 180 0 0 0 {name=lp2g lab=rstb}
C {lab_pin.sym} 220 30 0 1 {name=lp2d lab=xn}
C {lab_pin.sym} 220 0 0 1 {name=lp2b lab=vdd}
T {keepers: long and narrow, so a write overpowers them at ss} 400 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP3 L=0.6 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=lp3s lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=lp3g lab=d}
C {lab_pin.sym} 420 30 0 1 {name=lp3d lab=xp}
C {lab_pin.sym} 420 0 0 1 {name=lp3b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP4 L=0.6 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=lp4s lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=lp4g lab=n}
C {lab_pin.sym} 620 30 0 1 {name=lp4d lab=xn}
C {lab_pin.sym} 620 0 0 1 {name=lp4b lab=vdd}
T {low-rail keepers: a written rail floats once its comparator resets, and at
ff and 125 C pfet leakage lifted it to 0.83 V within a 1 MS/s hold. 0.42/2, so
the precharge still overpowers them at ss} 800 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MN7 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=lk7d lab=xp}
C {lab_pin.sym} 780 0 0 0 {name=lk7g lab=d}
C {lab_pin.sym} 820 30 0 1 {name=lk7s lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=lk7b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MN8 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=lk8d lab=xn}
C {lab_pin.sym} 980 0 0 0 {name=lk8g lab=n}
C {lab_pin.sym} 1020 30 0 1 {name=lk8s lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=lk8b lab=vss}
T {p rail: comparator output, enable, lock from xn} 0 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=ln1d lab=xp}
C {lab_pin.sym} -20 200 0 0 {name=ln1g lab=outp}
C {lab_pin.sym} 20 230 0 1 {name=ln1s lab=pa}
C {lab_pin.sym} 20 200 0 1 {name=ln1b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MN2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=ln2d lab=pa}
C {lab_pin.sym} -20 300 0 0 {name=ln2g lab=en}
C {lab_pin.sym} 20 330 0 1 {name=ln2s lab=pb}
C {lab_pin.sym} 20 300 0 1 {name=ln2b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN3 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=ln3d lab=pb}
C {lab_pin.sym} -20 400 0 0 {name=ln3g lab=xn}
C {lab_pin.sym} 20 430 0 1 {name=ln3s lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=ln3b lab=vss}
T {n rail: comparator output, enable, lock from xp} 200 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MN4 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=ln4d lab=xn}
C {lab_pin.sym} 180 200 0 0 {name=ln4g lab=outn}
C {lab_pin.sym} 220 230 0 1 {name=ln4s lab=na}
C {lab_pin.sym} 220 200 0 1 {name=ln4b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MN5 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=ln5d lab=na}
C {lab_pin.sym} 180 300 0 0 {name=ln5g lab=en}
C {lab_pin.sym} 220 330 0 1 {name=ln5s lab=nb}
C {lab_pin.sym} 220 300 0 1 {name=ln5b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=MN6 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 370 0 1 {name=ln6d lab=nb}
C {lab_pin.sym} 180 400 0 0 {name=ln6g lab=xp}
C {lab_pin.sym} 220 430 0 1 {name=ln6s lab=vss}
C {lab_pin.sym} 220 400 0 1 {name=ln6b lab=vss}
T {rails out} 400 120 0 0 0.2 0.2 {}
C {gates/gate_inv.sym} 460 200 0 0 {name=XP}
C {lab_pin.sym} 420 200 0 0 {name=lxp1 lab=xp}
C {lab_pin.sym} 500 200 0 1 {name=lxp2 lab=d}
C {lab_pin.sym} 460 160 0 0 {name=lxp3 lab=vdd}
C {lab_pin.sym} 460 240 0 0 {name=lxp4 lab=vss}
C {gates/gate_inv.sym} 660 200 0 0 {name=XN}
C {lab_pin.sym} 620 200 0 0 {name=lxn1 lab=xn}
C {lab_pin.sym} 700 200 0 1 {name=lxn2 lab=n}
C {lab_pin.sym} 660 160 0 0 {name=lxn3 lab=vdd}
C {lab_pin.sym} 660 240 0 0 {name=lxn4 lab=vss}
T {DAC drive, held at its tracking state in cal} 400 300 0 0 0.2 0.2 {}
C {gates/gate_nor2.sym} 460 360 0 0 {name=XDP}
C {lab_pin.sym} 420 360 0 0 {name=ldp1 lab=xp}
C {lab_pin.sym} 420 380 0 0 {name=ldp2 lab=cal}
C {lab_pin.sym} 500 360 0 1 {name=ldp3 lab=dp}
C {lab_pin.sym} 460 320 0 0 {name=ldp4 lab=vdd}
C {lab_pin.sym} 460 420 0 0 {name=ldp5 lab=vss}
C {gates/gate_nor2.sym} 660 360 0 0 {name=XDN}
C {lab_pin.sym} 620 360 0 0 {name=ldn1 lab=xn}
C {lab_pin.sym} 620 380 0 0 {name=ldn2 lab=cal}
C {lab_pin.sym} 700 360 0 1 {name=ldn3 lab=dn}
C {lab_pin.sym} 660 320 0 0 {name=ldn4 lab=vdd}
C {lab_pin.sym} 660 420 0 0 {name=ldn5 lab=vss}
T {written: either rail down} 400 480 0 0 0.2 0.2 {}
C {gates/gate_nand2.sym} 460 540 0 0 {name=XW}
C {lab_pin.sym} 420 540 0 0 {name=lw1 lab=xp}
C {lab_pin.sym} 420 560 0 0 {name=lw2 lab=xn}
C {lab_pin.sym} 500 540 0 1 {name=lw3 lab=w}
C {lab_pin.sym} 460 500 0 0 {name=lw4 lab=vdd}
C {lab_pin.sym} 460 600 0 0 {name=lw5 lab=vss}
C {gates/gate_inv.sym} 660 540 0 0 {name=XWB}
C {lab_pin.sym} 620 540 0 0 {name=lwb1 lab=w}
C {lab_pin.sym} 700 540 0 1 {name=lwb2 lab=wb}
C {lab_pin.sym} 660 500 0 0 {name=lwb3 lab=vdd}
C {lab_pin.sym} 660 580 0 0 {name=lwb4 lab=vss}
