v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=P2}
C {ipin.sym} -400 40 0 0 {name=p2 lab=P2D}
C {ipin.sym} -400 80 0 0 {name=p3 lab=TEST}
C {ipin.sym} -400 120 0 0 {name=p4 lab=TEST_SELECT}
C {opin.sym} -400 160 0 0 {name=p5 lab=DELAY_OUT}
C {iopin.sym} -400 200 0 0 {name=p6 lab=VDD}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MSP L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 120 30 0 0 {name=l2 lab=TSB}
C {lab_pin.sym} 80 0 0 0 {name=l3 lab=TEST_SELECT}
C {lab_pin.sym} 120 0 0 0 {name=l4 lab=VDD}
T {select inverter, minimum size} 140 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=MSN L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 70 0 0 {name=l5 lab=TSB}
C {lab_pin.sym} 120 130 0 0 {name=l6 lab=VSS}
C {lab_pin.sym} 80 100 0 0 {name=l7 lab=TEST_SELECT}
C {lab_pin.sym} 120 100 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MXP1 L=0.15 W=0.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 420 30 0 0 {name=l10 lab=X}
C {lab_pin.sym} 380 0 0 0 {name=l11 lab=P2D}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=VDD}
T {P2D sees these two gates alone, 1.6 fF switched} 440 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=MXN1 L=0.15 W=0.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l13 lab=X}
C {lab_pin.sym} 420 130 0 0 {name=l14 lab=XMID}
C {lab_pin.sym} 380 100 0 0 {name=l15 lab=P2D}
C {lab_pin.sym} 420 100 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=MXP2 L=0.15 W=0.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 720 30 0 0 {name=l18 lab=X}
C {lab_pin.sym} 680 0 0 0 {name=l19 lab=TSB}
C {lab_pin.sym} 720 0 0 0 {name=l20 lab=VDD}
T {TEST_SELECT high holds X high, so that P2 passes alone} 740 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MXN2 L=0.15 W=0.6 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 70 0 0 {name=l21 lab=XMID}
C {lab_pin.sym} 720 130 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 680 100 0 0 {name=l23 lab=TSB}
C {lab_pin.sym} 720 100 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MYP1 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 1020 30 0 0 {name=l26 lab=Y}
C {lab_pin.sym} 980 0 0 0 {name=l27 lab=TEST}
C {lab_pin.sym} 1020 0 0 0 {name=l28 lab=VDD}
T {TEST low holds Y high and the pin low} 1040 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MYP2 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 -30 0 0 {name=l29 lab=VDD}
C {lab_pin.sym} 1320 30 0 0 {name=l30 lab=Y}
C {lab_pin.sym} 1280 0 0 0 {name=l31 lab=P2}
C {lab_pin.sym} 1320 0 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MYP3 L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l33 lab=VDD}
C {lab_pin.sym} 1620 30 0 0 {name=l34 lab=Y}
C {lab_pin.sym} 1580 0 0 0 {name=l35 lab=X}
C {lab_pin.sym} 1620 0 0 0 {name=l36 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MYN1 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 70 0 0 {name=l37 lab=Y}
C {lab_pin.sym} 1020 130 0 0 {name=l38 lab=YMID1}
C {lab_pin.sym} 980 100 0 0 {name=l39 lab=X}
C {lab_pin.sym} 1020 100 0 0 {name=l40 lab=VSS}
T {stacked three high, so each is 1.5 um} 1040 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MYN2 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 0 {name=l41 lab=YMID1}
C {lab_pin.sym} 1020 230 0 0 {name=l42 lab=YMID2}
C {lab_pin.sym} 980 200 0 0 {name=l43 lab=P2}
C {lab_pin.sym} 1020 200 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=MYN3 L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 270 0 0 {name=l45 lab=YMID2}
C {lab_pin.sym} 1020 330 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 980 300 0 0 {name=l47 lab=TEST}
C {lab_pin.sym} 1020 300 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=MB1P L=0.15 W=2.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 -30 0 0 {name=l49 lab=VDD}
C {lab_pin.sym} 1920 30 0 0 {name=l50 lab=B1}
C {lab_pin.sym} 1880 0 0 0 {name=l51 lab=Y}
C {lab_pin.sym} 1920 0 0 0 {name=l52 lab=VDD}
T {tapered by four toward the pin} 1940 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 100 0 0 {name=MB1N L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1920 70 0 0 {name=l53 lab=B1}
C {lab_pin.sym} 1920 130 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 1880 100 0 0 {name=l55 lab=Y}
C {lab_pin.sym} 1920 100 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2200 0 0 0 {name=MB2P L=0.15 W=10 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 -30 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 2220 30 0 0 {name=l58 lab=B2}
C {lab_pin.sym} 2180 0 0 0 {name=l59 lab=B1}
C {lab_pin.sym} 2220 0 0 0 {name=l60 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2200 100 0 0 {name=MB2N L=0.15 W=4 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 70 0 0 {name=l61 lab=B2}
C {lab_pin.sym} 2220 130 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 2180 100 0 0 {name=l63 lab=B1}
C {lab_pin.sym} 2220 100 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 0 {name=MB3P L=0.15 W=40 nf=16 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 2520 30 0 0 {name=l66 lab=DELAY_OUT}
C {lab_pin.sym} 2480 0 0 0 {name=l67 lab=B2}
C {lab_pin.sym} 2520 0 0 0 {name=l68 lab=VDD}
T {drives the pin's 1 pF, PMOS 2.5 times the NMOS so that both edges match} 2540 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 100 0 0 {name=MB3N L=0.15 W=16 nf=8 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 70 0 0 {name=l69 lab=DELAY_OUT}
C {lab_pin.sym} 2520 130 0 0 {name=l70 lab=VSS}
C {lab_pin.sym} 2480 100 0 0 {name=l71 lab=B2}
C {lab_pin.sym} 2520 100 0 0 {name=l72 lab=VSS}
