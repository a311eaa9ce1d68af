v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 40 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 80 0 0 {name=p3 lab=REFP}
C {ipin.sym} -400 120 0 0 {name=p4 lab=REFN}
C {ipin.sym} -400 160 0 0 {name=p5 lab=CK}
C {opin.sym} -400 200 0 0 {name=p6 lab=Q}
C {opin.sym} -400 240 0 0 {name=p7 lab=QB}
C {opin.sym} -400 280 0 0 {name=p8 lab=VALID}
C {iopin.sym} -400 320 0 0 {name=p9 lab=VDD}
C {iopin.sym} -400 360 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 900 0 0 {name=M0 L=0.15 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 870 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} 420 930 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 380 900 0 0 {name=l13 lab=CK}
C {lab_pin.sym} 420 900 0 0 {name=l14 lab=VSS}
T {tail switch, wide for a 0.8 ns decision} 440 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 700 0 0 {name=M1 L=0.5 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 670 0 0 {name=l15 lab=XL}
C {lab_pin.sym} 120 730 0 0 {name=l16 lab=TAIL}
C {lab_pin.sym} 80 700 0 0 {name=l17 lab=INP}
C {lab_pin.sym} 120 700 0 0 {name=l18 lab=VSS}
T {input pairs, 4/0.5 for 12 mV offset} 140 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=M2 L=0.5 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 670 0 0 {name=l19 lab=XL}
C {lab_pin.sym} 320 730 0 0 {name=l20 lab=TAIL}
C {lab_pin.sym} 280 700 0 0 {name=l21 lab=REFN}
C {lab_pin.sym} 320 700 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=M3 L=0.5 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 670 0 0 {name=l23 lab=XR}
C {lab_pin.sym} 620 730 0 0 {name=l24 lab=TAIL}
C {lab_pin.sym} 580 700 0 0 {name=l25 lab=INN}
C {lab_pin.sym} 620 700 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 700 0 0 {name=M4 L=0.5 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 670 0 0 {name=l27 lab=XR}
C {lab_pin.sym} 820 730 0 0 {name=l28 lab=TAIL}
C {lab_pin.sym} 780 700 0 0 {name=l29 lab=REFP}
C {lab_pin.sym} 820 700 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=M5 L=0.2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 470 0 0 {name=l31 lab=OUTL}
C {lab_pin.sym} 220 530 0 0 {name=l32 lab=XL}
C {lab_pin.sym} 180 500 0 0 {name=l33 lab=OUTR}
C {lab_pin.sym} 220 500 0 0 {name=l34 lab=VSS}
T {NMOS latch, L=0.2 trades offset for speed} 240 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 500 0 0 {name=M6 L=0.2 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 470 0 0 {name=l35 lab=OUTR}
C {lab_pin.sym} 720 530 0 0 {name=l36 lab=XR}
C {lab_pin.sym} 680 500 0 0 {name=l37 lab=OUTL}
C {lab_pin.sym} 720 500 0 0 {name=l38 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=M7 L=0.2 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 220 330 0 0 {name=l40 lab=OUTL}
C {lab_pin.sym} 180 300 0 0 {name=l41 lab=OUTR}
C {lab_pin.sym} 220 300 0 0 {name=l42 lab=VDD}
T {PMOS latch pair} 240 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 300 0 0 {name=M8 L=0.2 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 270 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 720 330 0 0 {name=l44 lab=OUTR}
C {lab_pin.sym} 680 300 0 0 {name=l45 lab=OUTL}
C {lab_pin.sym} 720 300 0 0 {name=l46 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M9 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 20 330 0 0 {name=l48 lab=OUTL}
C {lab_pin.sym} -20 300 0 0 {name=l49 lab=CK}
C {lab_pin.sym} 20 300 0 0 {name=l50 lab=VDD}
T {output reset} 40 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 270 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 920 330 0 0 {name=l52 lab=OUTR}
C {lab_pin.sym} 880 300 0 0 {name=l53 lab=CK}
C {lab_pin.sym} 920 300 0 0 {name=l54 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 20 130 0 0 {name=l56 lab=XL}
C {lab_pin.sym} -20 100 0 0 {name=l57 lab=CK}
C {lab_pin.sym} 20 100 0 0 {name=l58 lab=VDD}
T {drain reset, clears memory} 40 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 100 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 70 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 920 130 0 0 {name=l60 lab=XR}
C {lab_pin.sym} 880 100 0 0 {name=l61 lab=CK}
C {lab_pin.sym} 920 100 0 0 {name=l62 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 100 0 0 {name=MBL1P L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 70 0 0 {name=l63 lab=VDD}
C {lab_pin.sym} 1220 130 0 0 {name=l64 lab=DL}
C {lab_pin.sym} 1180 100 0 0 {name=l65 lab=OUTL}
C {lab_pin.sym} 1220 100 0 0 {name=l66 lab=VDD}
T {equal loads on the latch, trip point low} 1240 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MBL1N L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l67 lab=DL}
C {lab_pin.sym} 1220 230 0 0 {name=l68 lab=VSS}
C {lab_pin.sym} 1180 200 0 0 {name=l69 lab=OUTL}
C {lab_pin.sym} 1220 200 0 0 {name=l70 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MBR1P L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 1220 430 0 0 {name=l72 lab=DR}
C {lab_pin.sym} 1180 400 0 0 {name=l73 lab=OUTR}
C {lab_pin.sym} 1220 400 0 0 {name=l74 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 500 0 0 {name=MBR1N L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 470 0 0 {name=l75 lab=DR}
C {lab_pin.sym} 1220 530 0 0 {name=l76 lab=VSS}
C {lab_pin.sym} 1180 500 0 0 {name=l77 lab=OUTR}
C {lab_pin.sym} 1220 500 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 100 0 0 {name=MBL2P L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 70 0 0 {name=l79 lab=VDD}
C {lab_pin.sym} 1520 130 0 0 {name=l80 lab=SL}
C {lab_pin.sym} 1480 100 0 0 {name=l81 lab=DL}
C {lab_pin.sym} 1520 100 0 0 {name=l82 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MBL2N L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l83 lab=SL}
C {lab_pin.sym} 1520 230 0 0 {name=l84 lab=VSS}
C {lab_pin.sym} 1480 200 0 0 {name=l85 lab=DL}
C {lab_pin.sym} 1520 200 0 0 {name=l86 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=MBR2P L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 1520 430 0 0 {name=l88 lab=SR}
C {lab_pin.sym} 1480 400 0 0 {name=l89 lab=DR}
C {lab_pin.sym} 1520 400 0 0 {name=l90 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=MBR2N L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 470 0 0 {name=l91 lab=SR}
C {lab_pin.sym} 1520 530 0 0 {name=l92 lab=VSS}
C {lab_pin.sym} 1480 500 0 0 {name=l93 lab=DR}
C {lab_pin.sym} 1520 500 0 0 {name=l94 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 100 0 0 {name=MSRLPA L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 70 0 0 {name=l95 lab=VDD}
C {lab_pin.sym} 1820 130 0 0 {name=l96 lab=QI}
C {lab_pin.sym} 1780 100 0 0 {name=l97 lab=SL}
C {lab_pin.sym} 1820 100 0 0 {name=l98 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1960 100 0 0 {name=MSRLPB L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 70 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 1980 130 0 0 {name=l100 lab=QI}
C {lab_pin.sym} 1940 100 0 0 {name=l101 lab=QBI}
C {lab_pin.sym} 1980 100 0 0 {name=l102 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 200 0 0 {name=MSRLNA L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l103 lab=QI}
C {lab_pin.sym} 1820 230 0 0 {name=l104 lab=SRL_MID}
C {lab_pin.sym} 1780 200 0 0 {name=l105 lab=SL}
C {lab_pin.sym} 1820 200 0 0 {name=l106 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 280 0 0 {name=MSRLNB L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 250 0 0 {name=l107 lab=SRL_MID}
C {lab_pin.sym} 1820 310 0 0 {name=l108 lab=VSS}
C {lab_pin.sym} 1780 280 0 0 {name=l109 lab=QBI}
C {lab_pin.sym} 1820 280 0 0 {name=l110 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 500 0 0 {name=MSRRPA L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 470 0 0 {name=l111 lab=VDD}
C {lab_pin.sym} 1820 530 0 0 {name=l112 lab=QBI}
C {lab_pin.sym} 1780 500 0 0 {name=l113 lab=SR}
C {lab_pin.sym} 1820 500 0 0 {name=l114 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1960 500 0 0 {name=MSRRPB L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 470 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 1980 530 0 0 {name=l116 lab=QBI}
C {lab_pin.sym} 1940 500 0 0 {name=l117 lab=QI}
C {lab_pin.sym} 1980 500 0 0 {name=l118 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 600 0 0 {name=MSRRNA L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 570 0 0 {name=l119 lab=QBI}
C {lab_pin.sym} 1820 630 0 0 {name=l120 lab=SRR_MID}
C {lab_pin.sym} 1780 600 0 0 {name=l121 lab=SR}
C {lab_pin.sym} 1820 600 0 0 {name=l122 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 680 0 0 {name=MSRRNB L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 650 0 0 {name=l123 lab=SRR_MID}
C {lab_pin.sym} 1820 710 0 0 {name=l124 lab=VSS}
C {lab_pin.sym} 1780 680 0 0 {name=l125 lab=QI}
C {lab_pin.sym} 1820 680 0 0 {name=l126 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2300 100 0 0 {name=MOQP L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 70 0 0 {name=l127 lab=VDD}
C {lab_pin.sym} 2320 130 0 0 {name=l128 lab=Q}
C {lab_pin.sym} 2280 100 0 0 {name=l129 lab=QBI}
C {lab_pin.sym} 2320 100 0 0 {name=l130 lab=VDD}
T {drives 20 fF} 2340 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 200 0 0 {name=MOQN L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 170 0 0 {name=l131 lab=Q}
C {lab_pin.sym} 2320 230 0 0 {name=l132 lab=VSS}
C {lab_pin.sym} 2280 200 0 0 {name=l133 lab=QBI}
C {lab_pin.sym} 2320 200 0 0 {name=l134 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2300 400 0 0 {name=MOQBP L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 370 0 0 {name=l135 lab=VDD}
C {lab_pin.sym} 2320 430 0 0 {name=l136 lab=QB}
C {lab_pin.sym} 2280 400 0 0 {name=l137 lab=QI}
C {lab_pin.sym} 2320 400 0 0 {name=l138 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2300 500 0 0 {name=MOQBN L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 470 0 0 {name=l139 lab=QB}
C {lab_pin.sym} 2320 530 0 0 {name=l140 lab=VSS}
C {lab_pin.sym} 2280 500 0 0 {name=l141 lab=QI}
C {lab_pin.sym} 2320 500 0 0 {name=l142 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 900 0 0 {name=MVLDPA L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 870 0 0 {name=l143 lab=VDD}
C {lab_pin.sym} 1820 930 0 0 {name=l144 lab=VN}
C {lab_pin.sym} 1780 900 0 0 {name=l145 lab=SL}
C {lab_pin.sym} 1820 900 0 0 {name=l146 lab=VDD}
T {four inverters after it, so VALID trails Q} 1840 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1960 900 0 0 {name=MVLDPB L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1980 870 0 0 {name=l147 lab=VDD}
C {lab_pin.sym} 1980 930 0 0 {name=l148 lab=VN}
C {lab_pin.sym} 1940 900 0 0 {name=l149 lab=SR}
C {lab_pin.sym} 1980 900 0 0 {name=l150 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1000 0 0 {name=MVLDNA L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 970 0 0 {name=l151 lab=VN}
C {lab_pin.sym} 1820 1030 0 0 {name=l152 lab=VLD_MID}
C {lab_pin.sym} 1780 1000 0 0 {name=l153 lab=SL}
C {lab_pin.sym} 1820 1000 0 0 {name=l154 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1080 0 0 {name=MVLDNB L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1050 0 0 {name=l155 lab=VLD_MID}
C {lab_pin.sym} 1820 1110 0 0 {name=l156 lab=VSS}
C {lab_pin.sym} 1780 1080 0 0 {name=l157 lab=SR}
C {lab_pin.sym} 1820 1080 0 0 {name=l158 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2300 800 0 0 {name=MVB1P L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 770 0 0 {name=l159 lab=VDD}
C {lab_pin.sym} 2320 830 0 0 {name=l160 lab=VI1}
C {lab_pin.sym} 2280 800 0 0 {name=l161 lab=VN}
C {lab_pin.sym} 2320 800 0 0 {name=l162 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2300 900 0 0 {name=MVB1N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 870 0 0 {name=l163 lab=VI1}
C {lab_pin.sym} 2320 930 0 0 {name=l164 lab=VSS}
C {lab_pin.sym} 2280 900 0 0 {name=l165 lab=VN}
C {lab_pin.sym} 2320 900 0 0 {name=l166 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1100 0 0 {name=MVB2P L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1070 0 0 {name=l167 lab=VDD}
C {lab_pin.sym} 2320 1130 0 0 {name=l168 lab=VI2}
C {lab_pin.sym} 2280 1100 0 0 {name=l169 lab=VI1}
C {lab_pin.sym} 2320 1100 0 0 {name=l170 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1200 0 0 {name=MVB2N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1170 0 0 {name=l171 lab=VI2}
C {lab_pin.sym} 2320 1230 0 0 {name=l172 lab=VSS}
C {lab_pin.sym} 2280 1200 0 0 {name=l173 lab=VI1}
C {lab_pin.sym} 2320 1200 0 0 {name=l174 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1400 0 0 {name=MVB3P L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1370 0 0 {name=l175 lab=VDD}
C {lab_pin.sym} 2320 1430 0 0 {name=l176 lab=VI3}
C {lab_pin.sym} 2280 1400 0 0 {name=l177 lab=VI2}
C {lab_pin.sym} 2320 1400 0 0 {name=l178 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1500 0 0 {name=MVB3N L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1470 0 0 {name=l179 lab=VI3}
C {lab_pin.sym} 2320 1530 0 0 {name=l180 lab=VSS}
C {lab_pin.sym} 2280 1500 0 0 {name=l181 lab=VI2}
C {lab_pin.sym} 2320 1500 0 0 {name=l182 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1700 0 0 {name=MVB4P L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1670 0 0 {name=l183 lab=VDD}
C {lab_pin.sym} 2320 1730 0 0 {name=l184 lab=VALID}
C {lab_pin.sym} 2280 1700 0 0 {name=l185 lab=VI3}
C {lab_pin.sym} 2320 1700 0 0 {name=l186 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1800 0 0 {name=MVB4N L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2320 1770 0 0 {name=l187 lab=VALID}
C {lab_pin.sym} 2320 1830 0 0 {name=l188 lab=VSS}
C {lab_pin.sym} 2280 1800 0 0 {name=l189 lab=VI3}
C {lab_pin.sym} 2320 1800 0 0 {name=l190 lab=VSS}
