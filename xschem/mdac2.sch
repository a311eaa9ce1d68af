v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=INP}
C {iopin.sym} -300 30 0 0 {name=p2 lab=INN}
C {iopin.sym} -300 60 0 0 {name=p3 lab=VGP}
C {iopin.sym} -300 90 0 0 {name=p4 lab=VGN}
C {iopin.sym} -300 120 0 0 {name=p5 lab=OUTP}
C {iopin.sym} -300 150 0 0 {name=p6 lab=OUTN}
C {ipin.sym} -300 180 0 0 {name=p7 lab=VREFP}
C {ipin.sym} -300 210 0 0 {name=p8 lab=VREFN}
C {ipin.sym} -300 240 0 0 {name=p9 lab=VCM}
C {ipin.sym} -300 270 0 0 {name=p10 lab=A}
C {ipin.sym} -300 300 0 0 {name=p11 lab=AB}
C {ipin.sym} -300 330 0 0 {name=p12 lab=B}
C {ipin.sym} -300 360 0 0 {name=p13 lab=BB}
C {ipin.sym} -300 390 0 0 {name=p14 lab=M}
C {ipin.sym} -300 420 0 0 {name=p15 lab=PS}
C {ipin.sym} -300 450 0 0 {name=p16 lab=PSB}
C {ipin.sym} -300 480 0 0 {name=p17 lab=PSE}
C {ipin.sym} -300 510 0 0 {name=p18 lab=PA}
C {ipin.sym} -300 540 0 0 {name=p19 lab=PAB}
C {iopin.sym} -300 570 0 0 {name=p20 lab=VDD}
C {iopin.sym} -300 600 0 0 {name=p21 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1P model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=VGP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=T1P}
T {C1 unit, 100 fF} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C2P model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l3 lab=VGP}
C {lab_pin.sym} 300 30 0 0 {name=l4 lab=T2P}
T {C2 unit, 100 fF, matched to C1} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 0 0 0 {name=MS1NP L=0.35 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l5 lab=T1P}
C {lab_pin.sym} 580 0 0 0 {name=l6 lab=PS}
C {lab_pin.sym} 620 30 0 0 {name=l7 lab=INP}
C {lab_pin.sym} 620 0 0 0 {name=l8 lab=VSS}
T {input to C1, LVT for mid-rail signals at 1.62 V} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=MS1PP L=0.35 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l9 lab=INP}
C {lab_pin.sym} 880 0 0 0 {name=l10 lab=PSB}
C {lab_pin.sym} 920 30 0 0 {name=l11 lab=T1P}
C {lab_pin.sym} 920 0 0 0 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MS2NP L=0.35 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=T2P}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=PS}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=INP}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VSS}
T {input to C2, same as C1 for equal tracking} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 0 0 0 {name=MS2PP L=0.35 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l17 lab=INP}
C {lab_pin.sym} 1480 0 0 0 {name=l18 lab=PSB}
C {lab_pin.sym} 1520 30 0 0 {name=l19 lab=T2P}
C {lab_pin.sym} 1520 0 0 0 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MBOTP L=0.35 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l21 lab=VGP}
C {lab_pin.sym} -20 200 0 0 {name=l22 lab=PSE}
C {lab_pin.sym} 20 230 0 0 {name=l23 lab=VCM}
C {lab_pin.sym} 20 200 0 0 {name=l24 lab=VSS}
T {bottom-plate switch, opens first: the sampling instant; LVT to clear its threshold at VCM} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 200 0 0 {name=MFNP L=0.35 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l25 lab=T2P}
C {lab_pin.sym} 280 200 0 0 {name=l26 lab=PA}
C {lab_pin.sym} 320 230 0 0 {name=l27 lab=OUTP}
C {lab_pin.sym} 320 200 0 0 {name=l28 lab=VSS}
T {flip switch, inside the loop, about 400 ohm at ss and -40 C} 340 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 200 0 0 {name=MFPP L=0.35 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l29 lab=OUTP}
C {lab_pin.sym} 580 200 0 0 {name=l30 lab=PAB}
C {lab_pin.sym} 620 230 0 0 {name=l31 lab=T2P}
C {lab_pin.sym} 620 200 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 200 0 0 {name=MRPP L=0.35 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 170 0 0 {name=l33 lab=VREFP}
C {lab_pin.sym} 880 200 0 0 {name=l34 lab=AB}
C {lab_pin.sym} 920 230 0 0 {name=l35 lab=T1P}
C {lab_pin.sym} 920 200 0 0 {name=l36 lab=VDD}
T {C1 to VREFP, LVT PMOS, since a standard one with 1.1 V across its gate barely conducts at ss and -40 C} 940 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MRNP L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l37 lab=T1P}
C {lab_pin.sym} 1180 200 0 0 {name=l38 lab=B}
C {lab_pin.sym} 1220 230 0 0 {name=l39 lab=VREFN}
C {lab_pin.sym} 1220 200 0 0 {name=l40 lab=VSS}
T {C1 to VREFN} 1240 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 200 0 0 {name=MRCP L=0.35 W=1.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 170 0 0 {name=l41 lab=T1P}
C {lab_pin.sym} 1480 200 0 0 {name=l42 lab=M}
C {lab_pin.sym} 1520 230 0 0 {name=l43 lab=VCM}
C {lab_pin.sym} 1520 200 0 0 {name=l44 lab=VSS}
T {C1 to VCM for the mid code, LVT for the same reason} 1540 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 400 0 0 {name=C1N model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l45 lab=VGN}
C {lab_pin.sym} 0 430 0 0 {name=l46 lab=T1N}
T {C1 unit, 100 fF} 40 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 400 0 0 {name=C2N model=cap_mim_m3_1 W=6.9 L=6.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 370 0 0 {name=l47 lab=VGN}
C {lab_pin.sym} 300 430 0 0 {name=l48 lab=T2N}
T {C2 unit, 100 fF, matched to C1} 340 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 400 0 0 {name=MS1NN L=0.35 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l49 lab=T1N}
C {lab_pin.sym} 580 400 0 0 {name=l50 lab=PS}
C {lab_pin.sym} 620 430 0 0 {name=l51 lab=INN}
C {lab_pin.sym} 620 400 0 0 {name=l52 lab=VSS}
T {input to C1, LVT for mid-rail signals at 1.62 V} 640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 400 0 0 {name=MS1PN L=0.35 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l53 lab=INN}
C {lab_pin.sym} 880 400 0 0 {name=l54 lab=PSB}
C {lab_pin.sym} 920 430 0 0 {name=l55 lab=T1N}
C {lab_pin.sym} 920 400 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 400 0 0 {name=MS2NN L=0.35 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l57 lab=T2N}
C {lab_pin.sym} 1180 400 0 0 {name=l58 lab=PS}
C {lab_pin.sym} 1220 430 0 0 {name=l59 lab=INN}
C {lab_pin.sym} 1220 400 0 0 {name=l60 lab=VSS}
T {input to C2, same as C1 for equal tracking} 1240 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 400 0 0 {name=MS2PN L=0.35 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 370 0 0 {name=l61 lab=INN}
C {lab_pin.sym} 1480 400 0 0 {name=l62 lab=PSB}
C {lab_pin.sym} 1520 430 0 0 {name=l63 lab=T2N}
C {lab_pin.sym} 1520 400 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MBOTN L=0.35 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l65 lab=VGN}
C {lab_pin.sym} -20 600 0 0 {name=l66 lab=PSE}
C {lab_pin.sym} 20 630 0 0 {name=l67 lab=VCM}
C {lab_pin.sym} 20 600 0 0 {name=l68 lab=VSS}
T {bottom-plate switch, opens first: the sampling instant; LVT to clear its threshold at VCM} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 600 0 0 {name=MFNN L=0.35 W=5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l69 lab=T2N}
C {lab_pin.sym} 280 600 0 0 {name=l70 lab=PA}
C {lab_pin.sym} 320 630 0 0 {name=l71 lab=OUTN}
C {lab_pin.sym} 320 600 0 0 {name=l72 lab=VSS}
T {flip switch, inside the loop, about 400 ohm at ss and -40 C} 340 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 600 0 0 {name=MFPN L=0.35 W=10 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 570 0 0 {name=l73 lab=OUTN}
C {lab_pin.sym} 580 600 0 0 {name=l74 lab=PAB}
C {lab_pin.sym} 620 630 0 0 {name=l75 lab=T2N}
C {lab_pin.sym} 620 600 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 600 0 0 {name=MRPN L=0.35 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 570 0 0 {name=l77 lab=VREFP}
C {lab_pin.sym} 880 600 0 0 {name=l78 lab=BB}
C {lab_pin.sym} 920 630 0 0 {name=l79 lab=T1N}
C {lab_pin.sym} 920 600 0 0 {name=l80 lab=VDD}
T {C1 to VREFP, LVT PMOS, since a standard one with 1.1 V across its gate barely conducts at ss and -40 C} 940 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MRNN L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l81 lab=T1N}
C {lab_pin.sym} 1180 600 0 0 {name=l82 lab=A}
C {lab_pin.sym} 1220 630 0 0 {name=l83 lab=VREFN}
C {lab_pin.sym} 1220 600 0 0 {name=l84 lab=VSS}
T {C1 to VREFN} 1240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 600 0 0 {name=MRCN L=0.35 W=1.25 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l85 lab=T1N}
C {lab_pin.sym} 1480 600 0 0 {name=l86 lab=M}
C {lab_pin.sym} 1520 630 0 0 {name=l87 lab=VCM}
C {lab_pin.sym} 1520 600 0 0 {name=l88 lab=VSS}
T {C1 to VCM for the mid code, LVT for the same reason} 1540 640 0 0 0.2 0.2 {}
