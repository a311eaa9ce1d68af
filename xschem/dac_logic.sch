v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=HI}
C {ipin.sym} -300 30 0 0 {name=p2 lab=HIB}
C {ipin.sym} -300 60 0 0 {name=p3 lab=LO}
C {ipin.sym} -300 90 0 0 {name=p4 lab=LOB}
C {ipin.sym} -300 120 0 0 {name=p5 lab=VH}
C {ipin.sym} -300 150 0 0 {name=p6 lab=VL}
C {ipin.sym} -300 180 0 0 {name=p7 lab=PH}
C {opin.sym} -300 210 0 0 {name=p8 lab=A}
C {opin.sym} -300 240 0 0 {name=p9 lab=AB}
C {opin.sym} -300 270 0 0 {name=p10 lab=B}
C {opin.sym} -300 300 0 0 {name=p11 lab=BB}
C {opin.sym} -300 330 0 0 {name=p12 lab=M}
C {iopin.sym} -300 360 0 0 {name=p13 lab=VDD}
C {iopin.sym} -300 390 0 0 {name=p14 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPE1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VH}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ENB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {NAND3 of VH, VL and the phase} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MPE2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=VL}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=ENB}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPE3 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=PH}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=ENB}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MNE1 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=ENB}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=VH}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=NE1}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=VSS}
T {stacked three high, so 1.5 times wider} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNE2 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=NE1}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=VL}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=NE2}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MNE3 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=NE2}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=PH}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPEI L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=ENB}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=EN}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=VDD}
T {drives three gates} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MNEI L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l29 lab=EN}
C {lab_pin.sym} 280 200 0 0 {name=l30 lab=ENB}
C {lab_pin.sym} 320 230 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 320 200 0 0 {name=l32 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 200 0 0 {name=MPA1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 580 200 0 0 {name=l34 lab=HI}
C {lab_pin.sym} 620 230 0 0 {name=l35 lab=AB}
C {lab_pin.sym} 620 200 0 0 {name=l36 lab=VDD}
T {AB low selects VREFP on the P side} 640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 200 0 0 {name=MPA2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 880 200 0 0 {name=l38 lab=EN}
C {lab_pin.sym} 920 230 0 0 {name=l39 lab=AB}
C {lab_pin.sym} 920 200 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MNA1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l41 lab=AB}
C {lab_pin.sym} 1180 200 0 0 {name=l42 lab=HI}
C {lab_pin.sym} 1220 230 0 0 {name=l43 lab=NA1}
C {lab_pin.sym} 1220 200 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MNA2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l45 lab=NA1}
C {lab_pin.sym} 1480 200 0 0 {name=l46 lab=EN}
C {lab_pin.sym} 1520 230 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1520 200 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPAI L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l50 lab=AB}
C {lab_pin.sym} 20 430 0 0 {name=l51 lab=A}
C {lab_pin.sym} 20 400 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MNAI L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l53 lab=A}
C {lab_pin.sym} 280 400 0 0 {name=l54 lab=AB}
C {lab_pin.sym} 320 430 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 320 400 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MPB1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 580 400 0 0 {name=l58 lab=LOB}
C {lab_pin.sym} 620 430 0 0 {name=l59 lab=BB}
C {lab_pin.sym} 620 400 0 0 {name=l60 lab=VDD}
T {BB low selects VREFP on the N side} 640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=MPB2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 880 400 0 0 {name=l62 lab=EN}
C {lab_pin.sym} 920 430 0 0 {name=l63 lab=BB}
C {lab_pin.sym} 920 400 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MNB1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l65 lab=BB}
C {lab_pin.sym} 1180 400 0 0 {name=l66 lab=LOB}
C {lab_pin.sym} 1220 430 0 0 {name=l67 lab=NB1}
C {lab_pin.sym} 1220 400 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MNB2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l69 lab=NB1}
C {lab_pin.sym} 1480 400 0 0 {name=l70 lab=EN}
C {lab_pin.sym} 1520 430 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 1520 400 0 0 {name=l72 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPBI L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l73 lab=VDD}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=BB}
C {lab_pin.sym} 20 630 0 0 {name=l75 lab=B}
C {lab_pin.sym} 20 600 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MNBI L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l77 lab=B}
C {lab_pin.sym} 280 600 0 0 {name=l78 lab=BB}
C {lab_pin.sym} 320 630 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 320 600 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=MPM1 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l81 lab=VDD}
C {lab_pin.sym} 580 600 0 0 {name=l82 lab=LO}
C {lab_pin.sym} 620 630 0 0 {name=l83 lab=MB}
C {lab_pin.sym} 620 600 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 600 0 0 {name=MPM2 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 880 600 0 0 {name=l86 lab=HIB}
C {lab_pin.sym} 920 630 0 0 {name=l87 lab=MB}
C {lab_pin.sym} 920 600 0 0 {name=l88 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MPM3 L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 1180 600 0 0 {name=l90 lab=EN}
C {lab_pin.sym} 1220 630 0 0 {name=l91 lab=MB}
C {lab_pin.sym} 1220 600 0 0 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MNM1 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l93 lab=MB}
C {lab_pin.sym} 1480 600 0 0 {name=l94 lab=LO}
C {lab_pin.sym} 1520 630 0 0 {name=l95 lab=NM1}
C {lab_pin.sym} 1520 600 0 0 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNM2 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l97 lab=NM1}
C {lab_pin.sym} -20 800 0 0 {name=l98 lab=HIB}
C {lab_pin.sym} 20 830 0 0 {name=l99 lab=NM2}
C {lab_pin.sym} 20 800 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 800 0 0 {name=MNM3 L=0.15 W=1.26 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 770 0 0 {name=l101 lab=NM2}
C {lab_pin.sym} 280 800 0 0 {name=l102 lab=EN}
C {lab_pin.sym} 320 830 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 320 800 0 0 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=MPMI L=0.15 W=1.68 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l105 lab=VDD}
C {lab_pin.sym} 580 800 0 0 {name=l106 lab=MB}
C {lab_pin.sym} 620 830 0 0 {name=l107 lab=M}
C {lab_pin.sym} 620 800 0 0 {name=l108 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 800 0 0 {name=MNMI L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 770 0 0 {name=l109 lab=M}
C {lab_pin.sym} 880 800 0 0 {name=l110 lab=MB}
C {lab_pin.sym} 920 830 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 920 800 0 0 {name=l112 lab=VSS}
