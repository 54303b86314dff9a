v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {outreg.sch  output register and end-of-conversion flag} 0 -500 0 0 0.5 0.5 {}
C {ipin.sym} 0 -400 0 0 {name=p1 lab=d[9:0]}
C {ipin.sym} 0 -360 0 0 {name=p2 lab=done}
C {ipin.sym} 0 -320 0 0 {name=p3 lab=clks}
C {opin.sym} 200 -400 0 0 {name=p4 lab=q[9:0]}
C {opin.sym} 200 -360 0 0 {name=p5 lab=eoc}
C {iopin.sym} 400 -400 0 0 {name=p6 lab=vdd}
C {iopin.sym} 400 -360 0 0 {name=p7 lab=vss}
T {Load delay} 0 -200 0 0 0.4 0.4 {}
T {done and d[0] leave the same register write, so the latches open about
1 ns after done (0.66 to 1.40 ns over the corners) to cover the last bit.
Two long-channel inverters set the delay.} 0 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP1 L=0.5 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=lMP1d lab=done_early}
C {lab_pin.sym} -20 0 0 0 {name=lMP1g lab=done}
C {lab_pin.sym} 20 -30 0 1 {name=lMP1s lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=lMP1b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN1 L=0.5 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=lMN1d lab=done_early}
C {lab_pin.sym} -20 200 0 0 {name=lMN1g lab=done}
C {lab_pin.sym} 20 230 0 1 {name=lMN1s lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=lMN1b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MP2 L=0.5 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=lMP2d lab=done_late}
C {lab_pin.sym} 180 0 0 0 {name=lMP2g lab=done_early}
C {lab_pin.sym} 220 -30 0 1 {name=lMP2s lab=vdd}
C {lab_pin.sym} 220 0 0 1 {name=lMP2b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MN2 L=0.5 W=0.55 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=lMN2d lab=done_late}
C {lab_pin.sym} 180 200 0 0 {name=lMN2g lab=done_early}
C {lab_pin.sym} 220 230 0 1 {name=lMN2s lab=vss}
C {lab_pin.sym} 220 200 0 1 {name=lMN2b lab=vss}
T {Load pulse} 400 -200 0 0 0.4 0.4 {}
T {The latches are open from done_late until the 2 um stage switches,
long enough for q to settle 0.3 ns before eoc at every corner.} 400 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MP3 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=lMP3d lab=late2b}
C {lab_pin.sym} 380 0 0 0 {name=lMP3g lab=done_late}
C {lab_pin.sym} 420 -30 0 1 {name=lMP3s lab=vdd}
C {lab_pin.sym} 420 0 0 1 {name=lMP3b lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MN3 L=2 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=lMN3d lab=late2b}
C {lab_pin.sym} 380 200 0 0 {name=lMN3g lab=done_late}
C {lab_pin.sym} 420 230 0 1 {name=lMN3s lab=vss}
C {lab_pin.sym} 420 200 0 1 {name=lMN3b lab=vss}
C {gates/gate_nand2.sym} 700 0 0 0 {name=XOPEN}
C {lab_pin.sym} 660 0 0 0 {name=l1 lab=done_late}
C {lab_pin.sym} 660 20 0 0 {name=l2 lab=late2b}
C {lab_pin.sym} 740 0 0 1 {name=l3 lab=enb}
C {lab_pin.sym} 700 -40 0 0 {name=l4 lab=vdd}
C {lab_pin.sym} 700 60 0 0 {name=l5 lab=vss}
C {gates/gate_inv.sym} 900 0 0 0 {name=XEN}
C {lab_pin.sym} 860 0 0 0 {name=l6 lab=enb}
C {lab_pin.sym} 940 0 0 1 {name=l7 lab=en}
C {lab_pin.sym} 900 -40 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 900 40 0 0 {name=l9 lab=vss}
T {Code latches} 0 360 0 0 0.4 0.4 {}
C {outlatch.sym} 150 500 0 0 {name=XL[9:0]}
C {lab_pin.sym} 90 500 0 0 {name=l10 lab=d[9:0]}
C {lab_pin.sym} 90 520 0 0 {name=l11 lab=en}
C {lab_pin.sym} 90 540 0 0 {name=l12 lab=enb}
C {lab_pin.sym} 210 500 0 1 {name=l13 lab=q[9:0]}
C {lab_pin.sym} 150 460 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} 150 580 0 0 {name=l15 lab=vss}
T {End-of-conversion flag} 0 700 0 0 0.4 0.4 {}
T {eoc is set when the load pulse ends, after q has settled, and holds itself
through clks, so it survives the rising edge of clks and clears only when clks
falls.} 0 740 0 0 0.3 0.3 {}
C {gates/gate_nand2.sym} 100 900 0 0 {name=XHOLD}
C {lab_pin.sym} 60 900 0 0 {name=l16 lab=eoc}
C {lab_pin.sym} 60 920 0 0 {name=l17 lab=clks}
C {lab_pin.sym} 140 900 0 1 {name=l18 lab=holdb}
C {lab_pin.sym} 100 860 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 100 960 0 0 {name=l20 lab=vss}
C {gates/gate_nand2.sym} 300 900 0 0 {name=XFLAG}
C {lab_pin.sym} 260 900 0 0 {name=l21 lab=late2b}
C {lab_pin.sym} 260 920 0 0 {name=l22 lab=holdb}
C {lab_pin.sym} 340 900 0 1 {name=l23 lab=eoc}
C {lab_pin.sym} 300 860 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 300 960 0 0 {name=l25 lab=vss}
