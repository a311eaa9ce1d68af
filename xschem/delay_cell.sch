v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=IN}
C {opin.sym} -400 40 0 0 {name=p2 lab=OUT}
C {ipin.sym} -400 80 0 0 {name=p3 lab=TRIM0}
C {ipin.sym} -400 120 0 0 {name=p4 lab=TRIM1}
C {ipin.sym} -400 160 0 0 {name=p5 lab=TRIM2}
C {ipin.sym} -400 200 0 0 {name=p6 lab=TRIM3}
C {ipin.sym} -400 240 0 0 {name=p7 lab=IB}
C {iopin.sym} -400 280 0 0 {name=p8 lab=VDD}
C {iopin.sym} -400 320 0 0 {name=p9 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=M1 L=2 W=10 nf=20 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=l10 lab=IB}
C {lab_pin.sym} 120 130 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 80 100 0 0 {name=l12 lab=IB}
C {lab_pin.sym} 120 100 0 0 {name=l13 lab=VSS}
T {diode for 10 uA, 20 fingers of 0.5/2} 140 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M2 L=2 W=3 nf=6 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l14 lab=SUM}
C {lab_pin.sym} 420 130 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 380 100 0 0 {name=l16 lab=IB}
C {lab_pin.sym} 420 100 0 0 {name=l17 lab=VSS}
T {fixed leg, 3 uA, keeps code 0 inside the gain phase} 440 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=M3 L=2 W=1 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 70 0 0 {name=l18 lab=LEG0}
C {lab_pin.sym} 720 130 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 680 100 0 0 {name=l20 lab=IB}
C {lab_pin.sym} 720 100 0 0 {name=l21 lab=VSS}
T {binary legs, 1 uA per code step} 740 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -130 0 0 {name=l22 lab=SUM}
C {lab_pin.sym} 720 -70 0 0 {name=l23 lab=LEG0}
C {lab_pin.sym} 680 -100 0 0 {name=l24 lab=TRIM0}
C {lab_pin.sym} 720 -100 0 0 {name=l25 lab=VSS}
T {leg switch} 740 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=M5 L=2 W=2 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l26 lab=LEG1}
C {lab_pin.sym} 1020 130 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 980 100 0 0 {name=l28 lab=IB}
C {lab_pin.sym} 1020 100 0 0 {name=l29 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -100 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -130 0 0 {name=l30 lab=SUM}
C {lab_pin.sym} 1020 -70 0 0 {name=l31 lab=LEG1}
C {lab_pin.sym} 980 -100 0 0 {name=l32 lab=TRIM1}
C {lab_pin.sym} 1020 -100 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 100 0 0 {name=M7 L=2 W=4 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 70 0 0 {name=l34 lab=LEG2}
C {lab_pin.sym} 1320 130 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 1280 100 0 0 {name=l36 lab=IB}
C {lab_pin.sym} 1320 100 0 0 {name=l37 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -100 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -130 0 0 {name=l38 lab=SUM}
C {lab_pin.sym} 1320 -70 0 0 {name=l39 lab=LEG2}
C {lab_pin.sym} 1280 -100 0 0 {name=l40 lab=TRIM2}
C {lab_pin.sym} 1320 -100 0 0 {name=l41 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=M9 L=2 W=8 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 70 0 0 {name=l42 lab=LEG3}
C {lab_pin.sym} 1620 130 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1580 100 0 0 {name=l44 lab=IB}
C {lab_pin.sym} 1620 100 0 0 {name=l45 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -100 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -130 0 0 {name=l46 lab=SUM}
C {lab_pin.sym} 1620 -70 0 0 {name=l47 lab=LEG3}
C {lab_pin.sym} 1580 -100 0 0 {name=l48 lab=TRIM3}
C {lab_pin.sym} 1620 -100 0 0 {name=l49 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -300 0 0 {name=M11 L=1 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l50 lab=VDD}
C {lab_pin.sym} 420 -270 0 0 {name=l51 lab=SUM}
C {lab_pin.sym} 380 -300 0 0 {name=l52 lab=SUM}
C {lab_pin.sym} 420 -300 0 0 {name=l53 lab=VDD}
T {sums the legs, PMOS bias} 440 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=M12 L=1 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -330 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 720 -270 0 0 {name=l55 lab=NB}
C {lab_pin.sym} 680 -300 0 0 {name=l56 lab=SUM}
C {lab_pin.sym} 720 -300 0 0 {name=l57 lab=VDD}
T {copies the sum into the NMOS bias} 740 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 -500 0 0 {name=M13 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -530 0 0 {name=l58 lab=NB}
C {lab_pin.sym} 720 -470 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 680 -500 0 0 {name=l60 lab=NB}
C {lab_pin.sym} 720 -500 0 0 {name=l61 lab=VSS}
T {NMOS bias diode} 740 -480 0 0 0.2 0.2 {}
T {stages 1 and 3 starve the falling output and 2 and 4 the rising one, so only the rising edge of IN is delayed} 100 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 900 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 870 0 0 {name=l62 lab=VDD}
C {lab_pin.sym} 120 930 0 0 {name=l63 lab=N1}
C {lab_pin.sym} 80 900 0 0 {name=l64 lab=IN}
C {lab_pin.sym} 120 900 0 0 {name=l65 lab=VDD}
T {fast reset} 140 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1000 0 0 {name=M21 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 970 0 0 {name=l66 lab=N1}
C {lab_pin.sym} 120 1030 0 0 {name=l67 lab=S1}
C {lab_pin.sym} 80 1000 0 0 {name=l68 lab=NB}
C {lab_pin.sym} 120 1000 0 0 {name=l69 lab=VSS}
T {source between the drains sets the discharge} 140 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1100 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1070 0 0 {name=l70 lab=S1}
C {lab_pin.sym} 120 1130 0 0 {name=l71 lab=VSS}
C {lab_pin.sym} 80 1100 0 0 {name=l72 lab=IN}
C {lab_pin.sym} 120 1100 0 0 {name=l73 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1200 0 0 {name=C1 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 1170 0 0 {name=l74 lab=N1}
C {lab_pin.sym} 300 1230 0 0 {name=l75 lab=VSS}
T {sets about 2 ns a stage at 11 uA} 330 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 800 0 0 {name=M24 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 770 0 0 {name=l76 lab=VDD}
C {lab_pin.sym} 520 830 0 0 {name=l77 lab=S2}
C {lab_pin.sym} 480 800 0 0 {name=l78 lab=N1}
C {lab_pin.sym} 520 800 0 0 {name=l79 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 500 900 0 0 {name=M25 L=1 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 870 0 0 {name=l80 lab=S2}
C {lab_pin.sym} 520 930 0 0 {name=l81 lab=N2}
C {lab_pin.sym} 480 900 0 0 {name=l82 lab=SUM}
C {lab_pin.sym} 520 900 0 0 {name=l83 lab=VDD}
T {PMOS source between the drains} 540 920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1000 0 0 {name=M26 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 970 0 0 {name=l84 lab=N2}
C {lab_pin.sym} 520 1030 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 480 1000 0 0 {name=l86 lab=N1}
C {lab_pin.sym} 520 1000 0 0 {name=l87 lab=VSS}
T {fast reset} 540 1020 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1200 0 0 {name=C2 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 1170 0 0 {name=l88 lab=N2}
C {lab_pin.sym} 700 1230 0 0 {name=l89 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 900 900 0 0 {name=M28 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 870 0 0 {name=l90 lab=VDD}
C {lab_pin.sym} 920 930 0 0 {name=l91 lab=N3}
C {lab_pin.sym} 880 900 0 0 {name=l92 lab=N2}
C {lab_pin.sym} 920 900 0 0 {name=l93 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 1000 0 0 {name=M29 L=1 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 970 0 0 {name=l94 lab=N3}
C {lab_pin.sym} 920 1030 0 0 {name=l95 lab=S3}
C {lab_pin.sym} 880 1000 0 0 {name=l96 lab=NB}
C {lab_pin.sym} 920 1000 0 0 {name=l97 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 1100 0 0 {name=M30 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 1070 0 0 {name=l98 lab=S3}
C {lab_pin.sym} 920 1130 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 880 1100 0 0 {name=l100 lab=N2}
C {lab_pin.sym} 920 1100 0 0 {name=l101 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1200 0 0 {name=C3 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 1170 0 0 {name=l102 lab=N3}
C {lab_pin.sym} 1100 1230 0 0 {name=l103 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 800 0 0 {name=M32 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 770 0 0 {name=l104 lab=VDD}
C {lab_pin.sym} 1320 830 0 0 {name=l105 lab=S4}
C {lab_pin.sym} 1280 800 0 0 {name=l106 lab=N3}
C {lab_pin.sym} 1320 800 0 0 {name=l107 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 900 0 0 {name=M33 L=1 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 870 0 0 {name=l108 lab=S4}
C {lab_pin.sym} 1320 930 0 0 {name=l109 lab=N4}
C {lab_pin.sym} 1280 900 0 0 {name=l110 lab=SUM}
C {lab_pin.sym} 1320 900 0 0 {name=l111 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1000 0 0 {name=M34 L=0.15 W=0.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 970 0 0 {name=l112 lab=N4}
C {lab_pin.sym} 1320 1030 0 0 {name=l113 lab=VSS}
C {lab_pin.sym} 1280 1000 0 0 {name=l114 lab=N3}
C {lab_pin.sym} 1320 1000 0 0 {name=l115 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 1200 0 0 {name=C4 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 1170 0 0 {name=l116 lab=N4}
C {lab_pin.sym} 1500 1230 0 0 {name=l117 lab=VSS}
T {the NAND with IN makes OUT fall two gates after IN, whatever the chain is doing} 1900 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 100 0 0 {name=MG1PA L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 70 0 0 {name=l118 lab=VDD}
C {lab_pin.sym} 1920 130 0 0 {name=l119 lab=OUTB}
C {lab_pin.sym} 1880 100 0 0 {name=l120 lab=N4}
C {lab_pin.sym} 1920 100 0 0 {name=l121 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2060 100 0 0 {name=MG1PB L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 70 0 0 {name=l122 lab=VDD}
C {lab_pin.sym} 2080 130 0 0 {name=l123 lab=OUTB}
C {lab_pin.sym} 2040 100 0 0 {name=l124 lab=IN}
C {lab_pin.sym} 2080 100 0 0 {name=l125 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1900 200 0 0 {name=MG1NA L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 170 0 0 {name=l126 lab=OUTB}
C {lab_pin.sym} 1920 230 0 0 {name=l127 lab=G1_MID}
C {lab_pin.sym} 1880 200 0 0 {name=l128 lab=N4}
C {lab_pin.sym} 1920 200 0 0 {name=l129 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1900 280 0 0 {name=MG1NB L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 250 0 0 {name=l130 lab=G1_MID}
C {lab_pin.sym} 1920 310 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 1880 280 0 0 {name=l132 lab=IN}
C {lab_pin.sym} 1920 280 0 0 {name=l133 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2400 100 0 0 {name=MG2P L=0.15 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 70 0 0 {name=l134 lab=VDD}
C {lab_pin.sym} 2420 130 0 0 {name=l135 lab=OUT}
C {lab_pin.sym} 2380 100 0 0 {name=l136 lab=OUTB}
C {lab_pin.sym} 2420 100 0 0 {name=l137 lab=VDD}
T {drives 50 fF} 2440 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 200 0 0 {name=MG2N L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 170 0 0 {name=l138 lab=OUT}
C {lab_pin.sym} 2420 230 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 2380 200 0 0 {name=l140 lab=OUTB}
C {lab_pin.sym} 2420 200 0 0 {name=l141 lab=VSS}
