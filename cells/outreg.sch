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
T {Clock delay} 0 -200 0 0 0.4 0.4 {}
T {done and d[0] leave the same register write, so the flops are clocked
about 1 ns late to cover a 0.35 ns setup at the slow corner.} 0 -160 0 0 0.3 0.3 {}
C {sky130_stdcells/dlygate4sd3_1.sym} 100 0 0 0 {name=XDELAY1 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 60 0 0 0 {name=l1 lab=done}
C {lab_pin.sym} 140 0 0 1 {name=l2 lab=done_late1}
C {sky130_stdcells/dlygate4sd3_1.sym} 300 0 0 0 {name=XDELAY2 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 260 0 0 0 {name=l3 lab=done_late1}
C {lab_pin.sym} 340 0 0 1 {name=l4 lab=done_late2}
C {sky130_stdcells/clkbuf_4.sym} 500 0 0 0 {name=XCLOCK VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 460 0 0 0 {name=l5 lab=done_late2}
C {lab_pin.sym} 540 0 0 1 {name=l6 lab=clock_q}
C {sky130_stdcells/dlygate4sd3_1.sym} 700 0 0 0 {name=XDELAY3 VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 660 0 0 0 {name=l21 lab=clock_q}
C {lab_pin.sym} 740 0 0 1 {name=l22 lab=clock_eoc}
T {Code register} 0 160 0 0 0.4 0.4 {}
C {sky130_stdcells/dfxtp_1.sym} 150 300 0 0 {name=XQ[9:0] VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 60 290 0 0 {name=l7 lab=clock_q}
C {lab_pin.sym} 60 310 0 0 {name=l8 lab=d[9:0]}
C {lab_pin.sym} 240 290 0 1 {name=l9 lab=q[9:0]}
T {End-of-conversion flag} 0 460 0 0 0.4 0.4 {}
T {XDELAY3 clocks the flag one delay cell after the code flops, so eoc
rises only once q has settled.} 400 560 0 0 0.3 0.3 {}
T {Reset is released by done and held off by clks, so eoc survives the
rising edge of clks and clears only when clks falls.} 0 500 0 0 0.3 0.3 {}
C {sky130_stdcells/conb_1.sym} 100 680 0 0 {name=XTIE VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 160 660 0 1 {name=l10 lab=tie_high}
C {lab_pin.sym} 160 700 0 1 {name=l11 lab=tie_low}
C {sky130_stdcells/or2_1.sym} 100 820 0 0 {name=XRESET VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 40 800 0 0 {name=l12 lab=clks}
C {lab_pin.sym} 40 840 0 0 {name=l13 lab=done}
C {lab_pin.sym} 160 820 0 1 {name=l14 lab=release}
C {sky130_stdcells/dfrtp_1.sym} 400 720 0 0 {name=XFLAG VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 310 700 0 0 {name=l15 lab=clock_eoc}
C {lab_pin.sym} 310 720 0 0 {name=l16 lab=tie_high}
C {lab_pin.sym} 310 740 0 0 {name=l17 lab=release}
C {lab_pin.sym} 490 700 0 1 {name=l18 lab=flag}
C {sky130_stdcells/buf_2.sym} 640 700 0 0 {name=XEOC VGND=vss VNB=vss VPB=vdd VPWR=vdd prefix=sky130_fd_sc_hd__ }
C {lab_pin.sym} 600 700 0 0 {name=l19 lab=flag}
C {lab_pin.sym} 680 700 0 1 {name=l20 lab=eoc}
