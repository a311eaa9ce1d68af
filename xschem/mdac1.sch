v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=TPP}
C {iopin.sym} -300 30 0 0 {name=p2 lab=TPN}
C {iopin.sym} -300 60 0 0 {name=p22 lab=T1P}
C {iopin.sym} -300 90 0 0 {name=p23 lab=T1N}
C {iopin.sym} -300 120 0 0 {name=p3 lab=VGP}
C {iopin.sym} -300 150 0 0 {name=p4 lab=VGN}
C {iopin.sym} -300 180 0 0 {name=p5 lab=OUTP}
C {iopin.sym} -300 210 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -300 240 0 0 {name=p7 lab=VREFP}
C {ipin.sym} -300 270 0 0 {name=p8 lab=VREFN}
C {ipin.sym} -300 300 0 0 {name=p9 lab=VCM}
C {ipin.sym} -300 330 0 0 {name=p10 lab=A}
C {ipin.sym} -300 360 0 0 {name=p11 lab=AB}
C {ipin.sym} -300 390 0 0 {name=p12 lab=B}
C {ipin.sym} -300 420 0 0 {name=p13 lab=BB}
C {ipin.sym} -300 450 0 0 {name=p14 lab=M}
C {ipin.sym} -300 480 0 0 {name=p17 lab=P1E}
C {ipin.sym} -300 510 0 0 {name=p18 lab=P2}
C {ipin.sym} -300 540 0 0 {name=p19 lab=P2B}
C {iopin.sym} -300 570 0 0 {name=p20 lab=VDD}
C {iopin.sym} -300 600 0 0 {name=p21 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1Pa model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VGP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=T1P}
T {C1 unit, 100 fF, two per side} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C1Pb model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l3 lab=VGP}
C {lab_pin.sym} 300 30 0 0 {name=l4 lab=T1P}
T {C1 unit, 100 fF, two per side} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=C2Pa model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l5 lab=VGP}
C {lab_pin.sym} 600 30 0 0 {name=l6 lab=TPP}
T {C2 unit, 100 fF, matched to C1} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 0 0 0 {name=C2Pb model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -30 0 0 {name=l7 lab=VGP}
C {lab_pin.sym} 900 30 0 0 {name=l8 lab=TPP}
T {C2 unit, 100 fF, matched to C1} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MBOTP L=0.35 W=5.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=VGP}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=P1E}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=VCM}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=VSS}
T {bottom-plate switch, opens first: the sampling instant; LVT to clear its threshold at VCM} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 200 0 0 {name=MFNP L=0.35 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l21 lab=TPP}
C {lab_pin.sym} 280 200 0 0 {name=l22 lab=P2}
C {lab_pin.sym} 320 230 0 0 {name=l23 lab=OUTP}
C {lab_pin.sym} 320 200 0 0 {name=l24 lab=VSS}
T {flip switch, inside the loop, about 400 ohm at ss and -40 C} 340 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 200 0 0 {name=MFPP L=0.35 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l25 lab=OUTP}
C {lab_pin.sym} 580 200 0 0 {name=l26 lab=P2B}
C {lab_pin.sym} 620 230 0 0 {name=l27 lab=TPP}
C {lab_pin.sym} 620 200 0 0 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 200 0 0 {name=MRPP L=0.35 W=5.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l29 lab=VREFP}
C {lab_pin.sym} 880 200 0 0 {name=l30 lab=AB}
C {lab_pin.sym} 920 230 0 0 {name=l31 lab=T1P}
C {lab_pin.sym} 920 200 0 0 {name=l32 lab=VDD}
T {C1 to VREFP, LVT PMOS, since a standard one with 1.1 V across its gate barely conducts at ss and -40 C} 940 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MRNP L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l33 lab=T1P}
C {lab_pin.sym} 1180 200 0 0 {name=l34 lab=B}
C {lab_pin.sym} 1220 230 0 0 {name=l35 lab=VREFN}
C {lab_pin.sym} 1220 200 0 0 {name=l36 lab=VSS}
T {C1 to VREFN} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 200 0 0 {name=MRCP L=0.35 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l37 lab=T1P}
C {lab_pin.sym} 1480 200 0 0 {name=l38 lab=M}
C {lab_pin.sym} 1520 230 0 0 {name=l39 lab=VCM}
C {lab_pin.sym} 1520 200 0 0 {name=l40 lab=VSS}
T {C1 to VCM for the mid code, LVT for the same reason} 1540 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=C1Na model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l41 lab=VGN}
C {lab_pin.sym} 0 430 0 0 {name=l42 lab=T1N}
T {C1 unit, 100 fF, two per side} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 400 0 0 {name=C1Nb model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 370 0 0 {name=l43 lab=VGN}
C {lab_pin.sym} 300 430 0 0 {name=l44 lab=T1N}
T {C1 unit, 100 fF, two per side} 340 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 400 0 0 {name=C2Na model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l45 lab=VGN}
C {lab_pin.sym} 600 430 0 0 {name=l46 lab=TPN}
T {C2 unit, 100 fF, matched to C1} 640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 400 0 0 {name=C2Nb model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 370 0 0 {name=l47 lab=VGN}
C {lab_pin.sym} 900 430 0 0 {name=l48 lab=TPN}
T {C2 unit, 100 fF, matched to C1} 940 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MBOTN L=0.35 W=5.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l57 lab=VGN}
C {lab_pin.sym} -20 600 0 0 {name=l58 lab=P1E}
C {lab_pin.sym} 20 630 0 0 {name=l59 lab=VCM}
C {lab_pin.sym} 20 600 0 0 {name=l60 lab=VSS}
T {bottom-plate switch, opens first: the sampling instant; LVT to clear its threshold at VCM} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 600 0 0 {name=MFNN L=0.35 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l61 lab=TPN}
C {lab_pin.sym} 280 600 0 0 {name=l62 lab=P2}
C {lab_pin.sym} 320 630 0 0 {name=l63 lab=OUTN}
C {lab_pin.sym} 320 600 0 0 {name=l64 lab=VSS}
T {flip switch, inside the loop, about 400 ohm at ss and -40 C} 340 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 600 0 0 {name=MFPN L=0.35 W=20 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l65 lab=OUTN}
C {lab_pin.sym} 580 600 0 0 {name=l66 lab=P2B}
C {lab_pin.sym} 620 630 0 0 {name=l67 lab=TPN}
C {lab_pin.sym} 620 600 0 0 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 600 0 0 {name=MRPN L=0.35 W=5.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l69 lab=VREFP}
C {lab_pin.sym} 880 600 0 0 {name=l70 lab=BB}
C {lab_pin.sym} 920 630 0 0 {name=l71 lab=T1N}
C {lab_pin.sym} 920 600 0 0 {name=l72 lab=VDD}
T {C1 to VREFP, LVT PMOS, since a standard one with 1.1 V across its gate barely conducts at ss and -40 C} 940 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MRNN L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l73 lab=T1N}
C {lab_pin.sym} 1180 600 0 0 {name=l74 lab=A}
C {lab_pin.sym} 1220 630 0 0 {name=l75 lab=VREFN}
C {lab_pin.sym} 1220 600 0 0 {name=l76 lab=VSS}
T {C1 to VREFN} 1240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 600 0 0 {name=MRCN L=0.35 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l77 lab=T1N}
C {lab_pin.sym} 1480 600 0 0 {name=l78 lab=M}
C {lab_pin.sym} 1520 630 0 0 {name=l79 lab=VCM}
C {lab_pin.sym} 1520 600 0 0 {name=l80 lab=VSS}
T {C1 to VCM for the mid code, LVT for the same reason} 1540 640 0 0 0.2 0.2 {}
