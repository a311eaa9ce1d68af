v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN0A L=2 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=IBIAS}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=VSS}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=IBIAS}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {input diode, two units for 20 uA, long L for accuracy} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MN0B L=2 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l5 lab=IBIAS}
C {lab_pin.sym} 20 270 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} -20 240 0 0 {name=l7 lab=IBIAS}
C {lab_pin.sym} 20 240 0 0 {name=l8 lab=VSS}
T {second unit of the input diode} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MN1 L=2 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l9 lab=VBP}
C {lab_pin.sym} 20 510 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} -20 480 0 0 {name=l11 lab=IBIAS}
C {lab_pin.sym} 20 480 0 0 {name=l12 lab=VSS}
T {one unit, 10 uA into the PMOS reference} 60 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=MN2 L=2 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l13 lab=VCASP}
C {lab_pin.sym} 20 750 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} -20 720 0 0 {name=l15 lab=IBIAS}
C {lab_pin.sym} 20 720 0 0 {name=l16 lab=VSS}
T {one unit, 10 uA for the cascode bias} 60 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 960 0 0 {name=MP0 L=1 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 20 990 0 0 {name=l18 lab=XREF}
C {lab_pin.sym} -20 960 0 0 {name=l19 lab=VBP}
C {lab_pin.sym} 20 960 0 0 {name=l20 lab=VDD}
T {PMOS unit, 10 uA, moderate inversion for headroom} 60 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MPC0 L=0.5 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l21 lab=XREF}
C {lab_pin.sym} 20 1230 0 0 {name=l22 lab=VBP}
C {lab_pin.sym} -20 1200 0 0 {name=l23 lab=VCASP}
C {lab_pin.sym} 20 1200 0 0 {name=l24 lab=VDD}
T {reference cascode, wide-swing connection} 60 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1440 0 0 {name=MPD L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1410 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 20 1470 0 0 {name=l26 lab=VCASP}
C {lab_pin.sym} -20 1440 0 0 {name=l27 lab=VCASP}
C {lab_pin.sym} 20 1440 0 0 {name=l28 lab=VDD}
T {cascode bias diode, W/L 1/8 of the unit} 60 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1680 0 0 {name=MP1A L=1 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1650 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 20 1710 0 0 {name=l30 lab=X1A}
C {lab_pin.sym} -20 1680 0 0 {name=l31 lab=VBP}
C {lab_pin.sym} 20 1680 0 0 {name=l32 lab=VDD}
T {mirror unit, 10 uA, IB1 takes two} 60 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPC1A L=0.5 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l33 lab=X1A}
C {lab_pin.sym} 620 30 0 0 {name=l34 lab=IB1}
C {lab_pin.sym} 580 0 0 0 {name=l35 lab=VCASP}
C {lab_pin.sym} 620 0 0 0 {name=l36 lab=VDD}
T {cascode keeps the ratio over supply and load} 660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 240 0 0 {name=MP1B L=1 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 210 0 0 {name=l37 lab=VDD}
C {lab_pin.sym} 620 270 0 0 {name=l38 lab=X1B}
C {lab_pin.sym} 580 240 0 0 {name=l39 lab=VBP}
C {lab_pin.sym} 620 240 0 0 {name=l40 lab=VDD}
T {mirror unit, 10 uA, IB1 takes two} 660 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 480 0 0 {name=MPC1B L=0.5 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 450 0 0 {name=l41 lab=X1B}
C {lab_pin.sym} 620 510 0 0 {name=l42 lab=IB1}
C {lab_pin.sym} 580 480 0 0 {name=l43 lab=VCASP}
C {lab_pin.sym} 620 480 0 0 {name=l44 lab=VDD}
T {cascode keeps the ratio over supply and load} 660 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 720 0 0 {name=MP2 L=1 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 690 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 620 750 0 0 {name=l46 lab=X2}
C {lab_pin.sym} 580 720 0 0 {name=l47 lab=VBP}
C {lab_pin.sym} 620 720 0 0 {name=l48 lab=VDD}
T {mirror unit, 10 uA} 660 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 960 0 0 {name=MPC2 L=0.5 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 930 0 0 {name=l49 lab=X2}
C {lab_pin.sym} 620 990 0 0 {name=l50 lab=IB2}
C {lab_pin.sym} 580 960 0 0 {name=l51 lab=VCASP}
C {lab_pin.sym} 620 960 0 0 {name=l52 lab=VDD}
T {cascode keeps the ratio over supply and load} 660 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=MP3 L=1 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l53 lab=VDD}
C {lab_pin.sym} 620 1230 0 0 {name=l54 lab=X3}
C {lab_pin.sym} 580 1200 0 0 {name=l55 lab=VBP}
C {lab_pin.sym} 620 1200 0 0 {name=l56 lab=VDD}
T {mirror unit, 10 uA} 660 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1440 0 0 {name=MPC3 L=0.5 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1410 0 0 {name=l57 lab=X3}
C {lab_pin.sym} 620 1470 0 0 {name=l58 lab=IB3}
C {lab_pin.sym} 580 1440 0 0 {name=l59 lab=VCASP}
C {lab_pin.sym} 620 1440 0 0 {name=l60 lab=VDD}
T {cascode keeps the ratio over supply and load} 660 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1680 0 0 {name=MP4 L=1 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1650 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 620 1710 0 0 {name=l62 lab=X4}
C {lab_pin.sym} 580 1680 0 0 {name=l63 lab=VBP}
C {lab_pin.sym} 620 1680 0 0 {name=l64 lab=VDD}
T {mirror unit, 10 uA} 660 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPC4 L=0.5 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l65 lab=X4}
C {lab_pin.sym} 1220 30 0 0 {name=l66 lab=IB4}
C {lab_pin.sym} 1180 0 0 0 {name=l67 lab=VCASP}
C {lab_pin.sym} 1220 0 0 0 {name=l68 lab=VDD}
T {cascode keeps the ratio over supply and load} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 240 0 0 {name=MP5 L=1 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 210 0 0 {name=l69 lab=VDD}
C {lab_pin.sym} 1220 270 0 0 {name=l70 lab=X5}
C {lab_pin.sym} 1180 240 0 0 {name=l71 lab=VBP}
C {lab_pin.sym} 1220 240 0 0 {name=l72 lab=VDD}
T {mirror unit, 10 uA} 1260 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 480 0 0 {name=MPC5 L=0.5 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 450 0 0 {name=l73 lab=X5}
C {lab_pin.sym} 1220 510 0 0 {name=l74 lab=IB5}
C {lab_pin.sym} 1180 480 0 0 {name=l75 lab=VCASP}
C {lab_pin.sym} 1220 480 0 0 {name=l76 lab=VDD}
T {cascode keeps the ratio over supply and load} 1260 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 720 0 0 {name=MP6 L=1 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 690 0 0 {name=l77 lab=VDD}
C {lab_pin.sym} 1220 750 0 0 {name=l78 lab=X6}
C {lab_pin.sym} 1180 720 0 0 {name=l79 lab=VBP}
C {lab_pin.sym} 1220 720 0 0 {name=l80 lab=VDD}
T {mirror unit, 10 uA} 1260 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 960 0 0 {name=MPC6 L=0.5 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 930 0 0 {name=l81 lab=X6}
C {lab_pin.sym} 1220 990 0 0 {name=l82 lab=IB6}
C {lab_pin.sym} 1180 960 0 0 {name=l83 lab=VCASP}
C {lab_pin.sym} 1220 960 0 0 {name=l84 lab=VDD}
T {cascode keeps the ratio over supply and load} 1260 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=MPDL L=1 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l85 lab=VDD}
C {lab_pin.sym} 1220 1230 0 0 {name=l86 lab=XDL}
C {lab_pin.sym} 1180 1200 0 0 {name=l87 lab=VBP}
C {lab_pin.sym} 1220 1200 0 0 {name=l88 lab=VDD}
T {mirror unit, 10 uA} 1260 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1440 0 0 {name=MPCDL L=0.5 W=16 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1410 0 0 {name=l89 lab=XDL}
C {lab_pin.sym} 1220 1470 0 0 {name=l90 lab=IBD}
C {lab_pin.sym} 1180 1440 0 0 {name=l91 lab=VCASP}
C {lab_pin.sym} 1220 1440 0 0 {name=l92 lab=VDD}
T {cascode keeps the ratio over supply and load} 1260 1480 0 0 0.2 0.2 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=IBIAS}
C {opin.sym} -400 40 0 0 {name=p2 lab=IB1}
C {opin.sym} -400 80 0 0 {name=p3 lab=IB2}
C {opin.sym} -400 120 0 0 {name=p4 lab=IB3}
C {opin.sym} -400 160 0 0 {name=p5 lab=IB4}
C {opin.sym} -400 200 0 0 {name=p6 lab=IB5}
C {opin.sym} -400 240 0 0 {name=p7 lab=IB6}
C {opin.sym} -400 280 0 0 {name=p8 lab=IBD}
C {iopin.sym} -400 320 0 0 {name=p9 lab=VDD}
C {iopin.sym} -400 360 0 0 {name=p10 lab=VSS}
