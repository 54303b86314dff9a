v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {outlatch.sch  static latch bit of the output register} -300 -260 0 0 0.3 0.3 {}
C {ipin.sym} -300 0 0 0 {name=p0 lab=d}
C {ipin.sym} -300 30 0 0 {name=p1 lab=en}
C {ipin.sym} -300 60 0 0 {name=p2 lab=enb}
C {opin.sym} -300 90 0 0 {name=p3 lab=q}
C {iopin.sym} -300 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -300 150 0 0 {name=p5 lab=vss}
T {transmission gate, open while en is high} 0 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN1 L=0.15 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=lMN1d lab=store}
C {lab_pin.sym} -20 200 0 0 {name=lMN1g lab=en}
C {lab_pin.sym} 20 230 0 1 {name=lMN1s lab=d}
C {lab_pin.sym} 20 200 0 1 {name=lMN1b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=lMP1d lab=store}
C {lab_pin.sym} -20 0 0 0 {name=lMP1g lab=enb}
C {lab_pin.sym} 20 -30 0 1 {name=lMP1s lab=d}
C {lab_pin.sym} 20 0 0 1 {name=lMP1b lab=vdd}
T {storage inverter} 200 -100 0 0 0.2 0.2 {}
T {nfets 0.55 um wide, clear of the widths whose mismatch model stops at ss and -40 C} -300 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=lMP2d lab=storeb}
C {lab_pin.sym} 180 0 0 0 {name=lMP2g lab=store}
C {lab_pin.sym} 220 -30 0 1 {name=lMP2s lab=vdd}
C {lab_pin.sym} 220 0 0 1 {name=lMP2b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MN2 L=0.15 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=lMN2d lab=storeb}
C {lab_pin.sym} 180 200 0 0 {name=lMN2g lab=store}
C {lab_pin.sym} 220 230 0 1 {name=lMN2s lab=vss}
C {lab_pin.sym} 220 200 0 1 {name=lMN2b lab=vss}
T {feedback, clocked off while en is high} 400 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=lMP3d lab=fbp}
C {lab_pin.sym} 380 0 0 0 {name=lMP3g lab=storeb}
C {lab_pin.sym} 420 -30 0 1 {name=lMP3s lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=lMP3b lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=MP4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 130 0 1 {name=lMP4d lab=store}
C {lab_pin.sym} 380 100 0 0 {name=lMP4g lab=en}
C {lab_pin.sym} 420 70 0 1 {name=lMP4s lab=fbp}
C {lab_pin.sym} 420 100 0 1 {name=lMP4b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MN4 L=0.15 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=lMN4d lab=store}
C {lab_pin.sym} 380 200 0 0 {name=lMN4g lab=enb}
C {lab_pin.sym} 420 230 0 1 {name=lMN4s lab=fbn}
C {lab_pin.sym} 420 200 0 1 {name=lMN4b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MN3 L=0.15 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=lMN3d lab=fbn}
C {lab_pin.sym} 380 300 0 0 {name=lMN3g lab=storeb}
C {lab_pin.sym} 420 330 0 1 {name=lMN3s lab=vss}
C {lab_pin.sym} 420 300 0 1 {name=lMN3b lab=vss}
T {output driver for the pin load, 10 fF in the benches} 600 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP5 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=lMP5d lab=q}
C {lab_pin.sym} 580 0 0 0 {name=lMP5g lab=storeb}
C {lab_pin.sym} 620 -30 0 1 {name=lMP5s lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=lMP5b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MN5 L=0.15 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=lMN5d lab=q}
C {lab_pin.sym} 580 200 0 0 {name=lMN5g lab=storeb}
C {lab_pin.sym} 620 230 0 1 {name=lMN5s lab=vss}
C {lab_pin.sym} 620 200 0 1 {name=lMN5b lab=vss}
