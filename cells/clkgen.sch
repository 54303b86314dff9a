v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkgen.sch  track, short and comparator clocks of the async loop} -400 -500 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=clks}
C {ipin.sym} -400 30 0 0 {name=p1 lab=mode}
C {ipin.sym} -400 60 0 0 {name=p2 lab=cal}
C {ipin.sym} -400 90 0 0 {name=p3 lab=outpa}
C {ipin.sym} -400 120 0 0 {name=p4 lab=outna}
C {ipin.sym} -400 150 0 0 {name=p5 lab=outpb}
C {ipin.sym} -400 180 0 0 {name=p6 lab=outnb}
C {ipin.sym} -400 210 0 0 {name=p7 lab=written}
C {ipin.sym} -400 240 0 0 {name=p8 lab=done}
C {opin.sym} -400 270 0 0 {name=p9 lab=trk}
C {opin.sym} -400 300 0 0 {name=p10 lab=trkb}
C {opin.sym} -400 330 0 0 {name=p11 lab=shrt}
C {opin.sym} -400 360 0 0 {name=p12 lab=shrtb}
C {opin.sym} -400 390 0 0 {name=p13 lab=clka}
C {opin.sym} -400 420 0 0 {name=p14 lab=clkb}
C {opin.sym} -400 450 0 0 {name=p15 lab=rst}
C {iopin.sym} -400 480 0 0 {name=p16 lab=vdd}
C {iopin.sym} -400 510 0 0 {name=p17 lab=vss}
T {track and reset} 0 -70 0 0 0.2 0.2 {}
C {gates/gate_inv4.sym} 0 0 0 0 {name=XTB}
C {lab_pin.sym} -40 0 0 0 {name=ltb1 lab=clks}
C {lab_pin.sym} 40 0 0 1 {name=ltb2 lab=trkb}
C {lab_pin.sym} 0 -40 0 0 {name=ltb3 lab=vdd}
C {lab_pin.sym} 0 40 0 0 {name=ltb4 lab=vss}
C {gates/gate_inv4.sym} 200 0 0 0 {name=XTK}
C {lab_pin.sym} 160 0 0 0 {name=ltk1 lab=trkb}
C {lab_pin.sym} 240 0 0 1 {name=ltk2 lab=trk}
C {lab_pin.sym} 200 -40 0 0 {name=ltk3 lab=vdd}
C {lab_pin.sym} 200 40 0 0 {name=ltk4 lab=vss}
C {gates/gate_inv.sym} 400 0 0 0 {name=XR1}
C {lab_pin.sym} 360 0 0 0 {name=lr11 lab=clks}
C {lab_pin.sym} 440 0 0 1 {name=lr12 lab=rstn}
C {lab_pin.sym} 400 -40 0 0 {name=lr13 lab=vdd}
C {lab_pin.sym} 400 40 0 0 {name=lr14 lab=vss}
C {gates/gate_inv4.sym} 600 0 0 0 {name=XR2}
C {lab_pin.sym} 560 0 0 0 {name=lr21 lab=rstn}
C {lab_pin.sym} 640 0 0 1 {name=lr22 lab=rst}
C {lab_pin.sym} 600 -40 0 0 {name=lr23 lab=vdd}
C {lab_pin.sym} 600 40 0 0 {name=lr24 lab=vss}
C {gates/gate_inv.sym} 800 0 0 0 {name=XCB}
C {lab_pin.sym} 760 0 0 0 {name=lcb1 lab=cal}
C {lab_pin.sym} 840 0 0 1 {name=lcb2 lab=calb}
C {lab_pin.sym} 800 -40 0 0 {name=lcb3 lab=vdd}
C {lab_pin.sym} 800 40 0 0 {name=lcb4 lab=vss}
T {short: only after both switches have opened, and released before they track again} 0 130 0 0 0.2 0.2 {}
C {gates/gate_nor3.sym} 0 200 0 0 {name=XS0}
C {lab_pin.sym} -40 200 0 0 {name=ls01 lab=clks}
C {lab_pin.sym} -40 220 0 0 {name=ls02 lab=calb}
C {lab_pin.sym} -40 240 0 0 {name=ls03 lab=trk}
C {lab_pin.sym} 40 200 0 1 {name=ls04 lab=s0}
C {lab_pin.sym} 0 160 0 0 {name=ls05 lab=vdd}
C {lab_pin.sym} 0 280 0 0 {name=ls06 lab=vss}
C {gates/gate_inv.sym} 200 200 0 0 {name=XS1}
C {lab_pin.sym} 160 200 0 0 {name=ls11 lab=s0}
C {lab_pin.sym} 240 200 0 1 {name=ls12 lab=s1}
C {lab_pin.sym} 200 160 0 0 {name=ls13 lab=vdd}
C {lab_pin.sym} 200 240 0 0 {name=ls14 lab=vss}
C {gates/gate_inv4.sym} 400 200 0 0 {name=XS2}
C {lab_pin.sym} 360 200 0 0 {name=ls21 lab=s1}
C {lab_pin.sym} 440 200 0 1 {name=ls22 lab=shrt}
C {lab_pin.sym} 400 160 0 0 {name=ls23 lab=vdd}
C {lab_pin.sym} 400 240 0 0 {name=ls24 lab=vss}
C {gates/gate_inv4.sym} 600 200 0 0 {name=XS3}
C {lab_pin.sym} 560 200 0 0 {name=ls31 lab=shrt}
C {lab_pin.sym} 640 200 0 1 {name=ls32 lab=shrtb}
C {lab_pin.sym} 600 160 0 0 {name=ls33 lab=vdd}
C {lab_pin.sym} 600 240 0 0 {name=ls34 lab=vss}
T {start of the first decision: one starved stage after clks falls, seven more in cal so calshort settles} 0 330 0 0 0.2 0.2 {}
C {gates/gate_inv.sym} 0 400 0 0 {name=XK1}
C {lab_pin.sym} -40 400 0 0 {name=lk11 lab=clks}
C {lab_pin.sym} 40 400 0 1 {name=lk12 lab=clksb}
C {lab_pin.sym} 0 360 0 0 {name=lk13 lab=vdd}
C {lab_pin.sym} 0 440 0 0 {name=lk14 lab=vss}
C {starved.sym} 200 400 0 0 {name=XST}
C {lab_pin.sym} 160 400 0 0 {name=lst1 lab=clks}
C {lab_pin.sym} 240 400 0 1 {name=lst2 lab=st0}
C {lab_pin.sym} 190 360 0 0 {name=lst3 lab=pbias}
C {lab_pin.sym} 190 440 0 0 {name=lst4 lab=nbias}
C {lab_pin.sym} 210 360 0 1 {name=lst5 lab=vdd}
C {lab_pin.sym} 210 440 0 1 {name=lst6 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 500 0 0 {name=XSM[1:0] model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 470 0 0 {name=lsmt lab=vss}
C {lab_pin.sym} 260 530 0 0 {name=lsmb lab=st0}
T {two units: the first clka waits about 2 ns, until the sampling switches are off} 260 540 0 0 0.15 0.15 {}
C {gates/gate_inv.sym} 400 400 0 0 {name=XQ1}
C {lab_pin.sym} 360 400 0 0 {name=lq11 lab=st0}
C {lab_pin.sym} 440 400 0 1 {name=lq12 lab=st1}
C {lab_pin.sym} 400 360 0 0 {name=lq13 lab=vdd}
C {lab_pin.sym} 400 440 0 0 {name=lq14 lab=vss}
C {gates/gate_inv.sym} 600 400 0 0 {name=XQ2}
C {lab_pin.sym} 560 400 0 0 {name=lq21 lab=st1}
C {lab_pin.sym} 640 400 0 1 {name=lq22 lab=st2}
C {lab_pin.sym} 600 360 0 0 {name=lq23 lab=vdd}
C {lab_pin.sym} 600 440 0 0 {name=lq24 lab=vss}
C {gates/gate_nand2.sym} -250 600 0 0 {name=XG1}
C {lab_pin.sym} -290 600 0 0 {name=lg11 lab=st2}
C {lab_pin.sym} -290 620 0 0 {name=lg12 lab=cal}
C {lab_pin.sym} -210 600 0 1 {name=lg13 lab=calgob}
C {lab_pin.sym} -250 560 0 0 {name=lg14 lab=vdd}
C {lab_pin.sym} -250 660 0 0 {name=lg15 lab=vss}
T {gated by cal, so the chain and its bias stay still in normal mode} -300 520 0 0 0.15 0.15 {}
C {starved.sym} 0 600 0 0 {name=XC1}
C {lab_pin.sym} -40 600 0 0 {name=lc1a lab=calgob}
C {lab_pin.sym} 40 600 0 1 {name=lc1y lab=c1}
C {lab_pin.sym} -10 560 0 0 {name=lc1p lab=pbias}
C {lab_pin.sym} -10 640 0 0 {name=lc1n lab=nbias}
C {lab_pin.sym} 10 560 0 1 {name=lc1v lab=vdd}
C {lab_pin.sym} 10 640 0 1 {name=lc1s lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 700 0 0 {name=XCM1[1:0] model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 60 670 0 0 {name=lcm1t lab=vss}
C {lab_pin.sym} 60 730 0 0 {name=lcm1b lab=c1}
C {starved.sym} 200 600 0 0 {name=XC2}
C {lab_pin.sym} 160 600 0 0 {name=lc2a lab=c1}
C {lab_pin.sym} 240 600 0 1 {name=lc2y lab=c2}
C {lab_pin.sym} 190 560 0 0 {name=lc2p lab=pbias}
C {lab_pin.sym} 190 640 0 0 {name=lc2n lab=nbias}
C {lab_pin.sym} 210 560 0 1 {name=lc2v lab=vdd}
C {lab_pin.sym} 210 640 0 1 {name=lc2s lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 700 0 0 {name=XCM2[1:0] model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 670 0 0 {name=lcm2t lab=vss}
C {lab_pin.sym} 260 730 0 0 {name=lcm2b lab=c2}
C {starved.sym} 400 600 0 0 {name=XC3}
C {lab_pin.sym} 360 600 0 0 {name=lc3a lab=c2}
C {lab_pin.sym} 440 600 0 1 {name=lc3y lab=c3}
C {lab_pin.sym} 390 560 0 0 {name=lc3p lab=pbias}
C {lab_pin.sym} 390 640 0 0 {name=lc3n lab=nbias}
C {lab_pin.sym} 410 560 0 1 {name=lc3v lab=vdd}
C {lab_pin.sym} 410 640 0 1 {name=lc3s lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 700 0 0 {name=XCM3[1:0] model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 460 670 0 0 {name=lcm3t lab=vss}
C {lab_pin.sym} 460 730 0 0 {name=lcm3b lab=c3}
C {starved.sym} 600 600 0 0 {name=XC4}
C {lab_pin.sym} 560 600 0 0 {name=lc4a lab=c3}
C {lab_pin.sym} 640 600 0 1 {name=lc4y lab=c4}
C {lab_pin.sym} 590 560 0 0 {name=lc4p lab=pbias}
C {lab_pin.sym} 590 640 0 0 {name=lc4n lab=nbias}
C {lab_pin.sym} 610 560 0 1 {name=lc4v lab=vdd}
C {lab_pin.sym} 610 640 0 1 {name=lc4s lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 700 0 0 {name=XCM4[1:0] model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 660 670 0 0 {name=lcm4t lab=vss}
C {lab_pin.sym} 660 730 0 0 {name=lcm4b lab=c4}
C {starved.sym} 800 600 0 0 {name=XC5}
C {lab_pin.sym} 760 600 0 0 {name=lc5a lab=c4}
C {lab_pin.sym} 840 600 0 1 {name=lc5y lab=c5}
C {lab_pin.sym} 790 560 0 0 {name=lc5p lab=pbias}
C {lab_pin.sym} 790 640 0 0 {name=lc5n lab=nbias}
C {lab_pin.sym} 810 560 0 1 {name=lc5v lab=vdd}
C {lab_pin.sym} 810 640 0 1 {name=lc5s lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 700 0 0 {name=XCM5[1:0] model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 860 670 0 0 {name=lcm5t lab=vss}
C {lab_pin.sym} 860 730 0 0 {name=lcm5b lab=c5}
C {starved.sym} 1000 600 0 0 {name=XC6}
C {lab_pin.sym} 960 600 0 0 {name=lc6a lab=c5}
C {lab_pin.sym} 1040 600 0 1 {name=lc6y lab=c6}
C {lab_pin.sym} 990 560 0 0 {name=lc6p lab=pbias}
C {lab_pin.sym} 990 640 0 0 {name=lc6n lab=nbias}
C {lab_pin.sym} 1010 560 0 1 {name=lc6v lab=vdd}
C {lab_pin.sym} 1010 640 0 1 {name=lc6s lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 700 0 0 {name=XCM6[1:0] model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1060 670 0 0 {name=lcm6t lab=vss}
C {lab_pin.sym} 1060 730 0 0 {name=lcm6b lab=c6}
C {starved.sym} 1200 600 0 0 {name=XC7}
C {lab_pin.sym} 1160 600 0 0 {name=lc7a lab=c6}
C {lab_pin.sym} 1240 600 0 1 {name=lc7y lab=c7}
C {lab_pin.sym} 1190 560 0 0 {name=lc7p lab=pbias}
C {lab_pin.sym} 1190 640 0 0 {name=lc7n lab=nbias}
C {lab_pin.sym} 1210 560 0 1 {name=lc7v lab=vdd}
C {lab_pin.sym} 1210 640 0 1 {name=lc7s lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 700 0 0 {name=XCM7[1:0] model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1260 670 0 0 {name=lcm7t lab=vss}
C {lab_pin.sym} 1260 730 0 0 {name=lcm7b lab=c7}
T {seven stages: 27 ns at ss, 1.62 V, -40 C, and 15 ns with ss
devices, low resistors and low MIM, where calshort needs 13.5 ns
to bring 1.2 V below 100 uV} 1400 580 0 0 0.15 0.15 {}
T {cal wait done; in normal mode caldoneb stays high and calok passes start at once} 0 730 0 0 0.2 0.2 {}
C {gates/gate_inv.sym} 0 800 0 0 {name=XQ3}
C {lab_pin.sym} -40 800 0 0 {name=lq31 lab=c7}
C {lab_pin.sym} 40 800 0 1 {name=lq32 lab=caldoneb}
C {lab_pin.sym} 0 760 0 0 {name=lq33 lab=vdd}
C {lab_pin.sym} 0 840 0 0 {name=lq34 lab=vss}
C {gates/gate_nand2.sym} 600 800 0 0 {name=XO1}
C {lab_pin.sym} 560 800 0 0 {name=lo11 lab=cal}
C {lab_pin.sym} 560 820 0 0 {name=lo12 lab=caldoneb}
C {lab_pin.sym} 640 800 0 1 {name=lo13 lab=calok}
C {lab_pin.sym} 600 760 0 0 {name=lo14 lab=vdd}
C {lab_pin.sym} 600 860 0 0 {name=lo15 lab=vss}
C {gates/gate_nand3.sym} 800 800 0 0 {name=XSA}
C {lab_pin.sym} 760 800 0 0 {name=lsa1 lab=clksb}
C {lab_pin.sym} 760 820 0 0 {name=lsa2 lab=st2}
C {lab_pin.sym} 760 840 0 0 {name=lsa3 lab=calok}
C {lab_pin.sym} 840 800 0 1 {name=lsa4 lab=startb}
C {lab_pin.sym} 800 760 0 0 {name=lsa5 lab=vdd}
C {lab_pin.sym} 800 880 0 0 {name=lsa6 lab=vss}
C {gates/gate_inv.sym} 1000 800 0 0 {name=XSB}
C {lab_pin.sym} 960 800 0 0 {name=lsb1 lab=startb}
C {lab_pin.sym} 1040 800 0 1 {name=lsb2 lab=start}
C {lab_pin.sym} 1000 760 0 0 {name=lsb3 lab=vdd}
C {lab_pin.sym} 1000 840 0 0 {name=lsb4 lab=vss}
T {settling delay t_set: both edges of written, loaded by MIM so it follows the array's capacitor corner} 0 930 0 0 0.2 0.2 {}
C {starved.sym} 0 1000 0 0 {name=XD1}
C {lab_pin.sym} -40 1000 0 0 {name=ld1a lab=written}
C {lab_pin.sym} 40 1000 0 1 {name=ld1y lab=dd1}
C {lab_pin.sym} -10 960 0 0 {name=ld1p lab=pbias}
C {lab_pin.sym} -10 1040 0 0 {name=ld1n lab=nbias}
C {lab_pin.sym} 10 960 0 1 {name=ld1v lab=vdd}
C {lab_pin.sym} 10 1040 0 1 {name=ld1s lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 60 1100 0 0 {name=XDM1[1:0] model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 60 1070 0 0 {name=ldm1t lab=vss}
C {lab_pin.sym} 60 1130 0 0 {name=ldm1b lab=dd1}
C {starved.sym} 200 1000 0 0 {name=XD2}
C {lab_pin.sym} 160 1000 0 0 {name=ld2a lab=dd1}
C {lab_pin.sym} 240 1000 0 1 {name=ld2y lab=dd2}
C {lab_pin.sym} 190 960 0 0 {name=ld2p lab=pbias}
C {lab_pin.sym} 190 1040 0 0 {name=ld2n lab=nbias}
C {lab_pin.sym} 210 960 0 1 {name=ld2v lab=vdd}
C {lab_pin.sym} 210 1040 0 1 {name=ld2s lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 1100 0 0 {name=XDM2[1:0] model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 260 1070 0 0 {name=ldm2t lab=vss}
C {lab_pin.sym} 260 1130 0 0 {name=ldm2b lab=dd2}
C {gates/gate_inv.sym} 400 1000 0 0 {name=XD3}
C {lab_pin.sym} 360 1000 0 0 {name=ld31 lab=dd2}
C {lab_pin.sym} 440 1000 0 1 {name=ld32 lab=dlyb}
C {lab_pin.sym} 400 960 0 0 {name=ld33 lab=vdd}
C {lab_pin.sym} 400 1040 0 0 {name=ld34 lab=vss}
C {gates/gate_inv.sym} 600 1000 0 0 {name=XD4}
C {lab_pin.sym} 560 1000 0 0 {name=ld41 lab=dlyb}
C {lab_pin.sym} 640 1000 0 1 {name=ld42 lab=dly}
C {lab_pin.sym} 600 960 0 0 {name=ld43 lab=vdd}
C {lab_pin.sym} 600 1040 0 0 {name=ld44 lab=vss}
T {ready detection: a comparator is idle once both outputs are low} 0 1170 0 0 0.2 0.2 {}
C {gates/gate_nor2.sym} 0 1240 0 0 {name=XRA}
C {lab_pin.sym} -40 1240 0 0 {name=lra1 lab=outpa}
C {lab_pin.sym} -40 1260 0 0 {name=lra2 lab=outna}
C {lab_pin.sym} 40 1240 0 1 {name=lra3 lab=idlea}
C {lab_pin.sym} 0 1200 0 0 {name=lra4 lab=vdd}
C {lab_pin.sym} 0 1300 0 0 {name=lra5 lab=vss}
C {gates/gate_nor2.sym} 200 1240 0 0 {name=XRB}
C {lab_pin.sym} 160 1240 0 0 {name=lrb1 lab=outpb}
C {lab_pin.sym} 160 1260 0 0 {name=lrb2 lab=outnb}
C {lab_pin.sym} 240 1240 0 1 {name=lrb3 lab=idleb}
C {lab_pin.sym} 200 1200 0 0 {name=lrb4 lab=vdd}
C {lab_pin.sym} 200 1300 0 0 {name=lrb5 lab=vss}
C {gates/gate_inv.sym} 400 1240 0 0 {name=XWB}
C {lab_pin.sym} 360 1240 0 0 {name=lwb1 lab=written}
C {lab_pin.sym} 440 1240 0 1 {name=lwb2 lab=writtenb}
C {lab_pin.sym} 400 1200 0 0 {name=lwb3 lab=vdd}
C {lab_pin.sym} 400 1280 0 0 {name=lwb4 lab=vss}
C {gates/gate_inv.sym} 600 1240 0 0 {name=XDB}
C {lab_pin.sym} 560 1240 0 0 {name=ldb1 lab=done}
C {lab_pin.sym} 640 1240 0 1 {name=ldb2 lab=doneb}
C {lab_pin.sym} 600 1200 0 0 {name=ldb3 lab=vdd}
C {lab_pin.sym} 600 1280 0 0 {name=ldb4 lab=vss}
T {comparator A: first bit, then t_set after each B write; never after done} 0 1370 0 0 0.2 0.2 {}
C {gates/gate_nand3.sym} 0 1440 0 0 {name=XA1}
C {lab_pin.sym} -40 1440 0 0 {name=la11 lab=start}
C {lab_pin.sym} -40 1460 0 0 {name=la12 lab=dlyb}
C {lab_pin.sym} -40 1480 0 0 {name=la13 lab=writtenb}
C {lab_pin.sym} 40 1440 0 1 {name=la14 lab=a1}
C {lab_pin.sym} 0 1400 0 0 {name=la15 lab=vdd}
C {lab_pin.sym} 0 1520 0 0 {name=la16 lab=vss}
C {gates/gate_nand2.sym} 200 1440 0 0 {name=XA2}
C {lab_pin.sym} 160 1440 0 0 {name=la21 lab=doneb}
C {lab_pin.sym} 160 1460 0 0 {name=la22 lab=idleb}
C {lab_pin.sym} 240 1440 0 1 {name=la23 lab=a2}
C {lab_pin.sym} 200 1400 0 0 {name=la24 lab=vdd}
C {lab_pin.sym} 200 1500 0 0 {name=la25 lab=vss}
C {gates/gate_nor2.sym} 400 1440 0 0 {name=XA3}
C {lab_pin.sym} 360 1440 0 0 {name=la31 lab=a1}
C {lab_pin.sym} 360 1460 0 0 {name=la32 lab=a2}
C {lab_pin.sym} 440 1440 0 1 {name=la33 lab=a3}
C {lab_pin.sym} 400 1400 0 0 {name=la34 lab=vdd}
C {lab_pin.sym} 400 1500 0 0 {name=la35 lab=vss}
C {gates/gate_inv.sym} 600 1440 0 0 {name=XA4}
C {lab_pin.sym} 560 1440 0 0 {name=la41 lab=a3}
C {lab_pin.sym} 640 1440 0 1 {name=la42 lab=a4}
C {lab_pin.sym} 600 1400 0 0 {name=la43 lab=vdd}
C {lab_pin.sym} 600 1480 0 0 {name=la44 lab=vss}
C {gates/gate_inv4.sym} 800 1440 0 0 {name=XA5}
C {lab_pin.sym} 760 1440 0 0 {name=la51 lab=a4}
C {lab_pin.sym} 840 1440 0 1 {name=la52 lab=clka}
C {lab_pin.sym} 800 1400 0 0 {name=la53 lab=vdd}
C {lab_pin.sym} 800 1480 0 0 {name=la54 lab=vss}
T {comparator B: t_set after each A write, once A is idle} 0 1570 0 0 0.2 0.2 {}
C {gates/gate_nand3.sym} 0 1640 0 0 {name=XB1}
C {lab_pin.sym} -40 1640 0 0 {name=lb11 lab=written}
C {lab_pin.sym} -40 1660 0 0 {name=lb12 lab=dly}
C {lab_pin.sym} -40 1680 0 0 {name=lb13 lab=idlea}
C {lab_pin.sym} 40 1640 0 1 {name=lb14 lab=b1}
C {lab_pin.sym} 0 1600 0 0 {name=lb15 lab=vdd}
C {lab_pin.sym} 0 1720 0 0 {name=lb16 lab=vss}
C {gates/gate_inv4.sym} 200 1640 0 0 {name=XB2}
C {lab_pin.sym} 160 1640 0 0 {name=lb21 lab=b1}
C {lab_pin.sym} 240 1640 0 1 {name=lb22 lab=clkb}
C {lab_pin.sym} 200 1600 0 0 {name=lb23 lab=vdd}
C {lab_pin.sym} 200 1680 0 0 {name=lb24 lab=vss}
T {bias: res_high_po into a diode, one operating point; mode adds seven diode units, so each copy carries an eighth} 0 1770 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1900 0 0 {name=RBIAS W=0.35 L=155 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1870 0 0 {name=lrbp lab=vdd}
C {lab_pin.sym} 0 1930 0 0 {name=lrbm lab=nbias}
C {lab_pin.sym} -20 1900 0 0 {name=lrbb lab=vss}
T {443 squares: about 5 uA at ss, 1.62 V, high resistors} 30 1880 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2000 0 0 {name=MB0 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1970 0 1 {name=lb0d lab=nbias}
C {lab_pin.sym} 180 2000 0 0 {name=lb0g lab=nbias}
C {lab_pin.sym} 220 2030 0 1 {name=lb0s lab=vss}
C {lab_pin.sym} 220 2000 0 1 {name=lb0b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 1900 0 0 {name=MBS L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1870 0 1 {name=lbsd lab=nbias}
C {lab_pin.sym} 380 1900 0 0 {name=lbsg lab=mode}
C {lab_pin.sym} 420 1930 0 1 {name=lbss lab=nbmode}
C {lab_pin.sym} 420 1900 0 1 {name=lbsb lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 2000 0 0 {name=MB1 L=1 W=7 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1970 0 1 {name=lb1d lab=nbmode}
C {lab_pin.sym} 380 2000 0 0 {name=lb1g lab=nbias}
C {lab_pin.sym} 420 2030 0 1 {name=lb1s lab=vss}
C {lab_pin.sym} 420 2000 0 1 {name=lb1b lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 2000 0 0 {name=MB2 L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1970 0 1 {name=lb2d lab=pbias}
C {lab_pin.sym} 580 2000 0 0 {name=lb2g lab=nbias}
C {lab_pin.sym} 620 2030 0 1 {name=lb2s lab=vss}
C {lab_pin.sym} 620 2000 0 1 {name=lb2b lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 1860 0 0 {name=MB3 L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1830 0 1 {name=lb3s lab=vdd}
C {lab_pin.sym} 580 1860 0 0 {name=lb3g lab=pbias}
C {lab_pin.sym} 620 1890 0 1 {name=lb3d lab=pbias}
C {lab_pin.sym} 620 1860 0 1 {name=lb3b lab=vdd}
