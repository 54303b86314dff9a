v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {starved.sch  current-starved inverter of the settling delay} -300 -260 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=a}
C {opin.sym} -300 30 0 0 {name=p1 lab=y}
C {ipin.sym} -300 60 0 0 {name=p2 lab=pbias}
C {ipin.sym} -300 90 0 0 {name=p3 lab=nbias}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 150 0 0 {name=p5 lab=vss}
T {current sources: long channel, sized as the bias diodes so they copy 1:1} 40 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=MPS L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -90 0 1 {name=lps lab=vdd}
C {lab_pin.sym} -20 -60 0 0 {name=lpg lab=pbias}
C {lab_pin.sym} 20 -30 0 1 {name=lpd lab=sp}
C {lab_pin.sym} 20 -60 0 1 {name=lpb lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 40 0 0 {name=MPI L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 10 0 1 {name=lis lab=sp}
C {lab_pin.sym} -20 40 0 0 {name=lig lab=a}
C {lab_pin.sym} 20 70 0 1 {name=lid lab=y}
C {lab_pin.sym} 20 40 0 1 {name=lib lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 140 0 0 {name=MNI L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 110 0 1 {name=lnd lab=y}
C {lab_pin.sym} -20 140 0 0 {name=lng lab=a}
C {lab_pin.sym} 20 170 0 1 {name=lns lab=sn}
C {lab_pin.sym} 20 140 0 1 {name=lnb lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MNS L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=lsd lab=sn}
C {lab_pin.sym} -20 240 0 0 {name=lsg lab=nbias}
C {lab_pin.sym} 20 270 0 1 {name=lss lab=vss}
C {lab_pin.sym} 20 240 0 1 {name=lsb lab=vss}
