v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 0 0 0 {name=p1 lab=VIN}
C {iopin.sym} -300 30 0 0 {name=p2 lab=VOUT}
C {iopin.sym} -300 60 0 0 {name=p7 lab=VOUT1}
C {ipin.sym} -300 90 0 0 {name=p3 lab=CK}
C {ipin.sym} -300 120 0 0 {name=p4 lab=CKB}
C {iopin.sym} -300 150 0 0 {name=p5 lab=VDD}
C {iopin.sym} -300 180 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MS L=0.15 W=6 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VIN}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=GATE}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=VOUT}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {C2 switch, Ron about 140 ohm at tt with VDD across the gate} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MIN L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l5 lab=BOT}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=GATE}
C {lab_pin.sym} 320 30 0 0 {name=l7 lab=VIN}
C {lab_pin.sym} 320 0 0 0 {name=l8 lab=VSS}
T {lifts the cap bottom to VIN while on} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MBOT L=0.5 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l9 lab=BOT}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=BOTG}
C {lab_pin.sym} 620 30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 620 0 0 0 {name=l12 lab=VSS}
T {cap bottom to ground while off, on the delayed phase} 640 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MTOP L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l13 lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=GATE}
C {lab_pin.sym} 920 30 0 0 {name=l15 lab=TOP}
C {lab_pin.sym} 920 0 0 0 {name=l16 lab=TOP}
T {recharge to VDD while off, well on the boosted node} 940 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPASS L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l17 lab=TOP}
C {lab_pin.sym} 1180 0 0 0 {name=l18 lab=NPASS}
C {lab_pin.sym} 1220 30 0 0 {name=l19 lab=GATE}
C {lab_pin.sym} 1220 0 0 0 {name=l20 lab=TOP}
T {passes the boosted top plate to the gate} 1240 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=MHOLD L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l21 lab=TOP}
C {lab_pin.sym} 1480 0 0 0 {name=l22 lab=GATE}
C {lab_pin.sym} 1520 30 0 0 {name=l23 lab=NPASS}
C {lab_pin.sym} 1520 0 0 0 {name=l24 lab=TOP}
T {keeps MPASS off while off, once GATE has fallen} 1540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MON L=0.15 W=0.84 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l25 lab=NPASS}
C {lab_pin.sym} -20 200 0 0 {name=l26 lab=CK}
C {lab_pin.sym} 20 230 0 0 {name=l27 lab=BOT}
C {lab_pin.sym} 20 200 0 0 {name=l28 lab=VSS}
T {MPASS gate to the cap bottom while on. Oxides can see a little more than VDD at the clock edges, which boot_edges reports device by device} 40 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MPROT L=0.15 W=3 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l29 lab=GATE}
C {lab_pin.sym} 280 200 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 320 230 0 0 {name=l31 lab=MID}
C {lab_pin.sym} 320 200 0 0 {name=l32 lab=VSS}
T {limits the drain of MOFF while the gate is boosted, and is wider than MOFF to keep its own drain-source under 1.95 V} 340 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=MOFF L=0.15 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l33 lab=MID}
C {lab_pin.sym} 580 200 0 0 {name=l34 lab=CKB}
C {lab_pin.sym} 620 230 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 620 200 0 0 {name=l36 lab=VSS}
T {discharges the gate while off} 640 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 200 0 0 {name=CB model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 170 0 0 {name=l37 lab=TOP}
C {lab_pin.sym} 900 230 0 0 {name=l38 lab=BOT}
T {200 fF bootstrap, about 10 times the gate load} 940 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MS1 L=0.15 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l39 lab=VIN}
C {lab_pin.sym} -20 400 0 0 {name=l40 lab=GATE}
C {lab_pin.sym} 20 430 0 0 {name=l41 lab=VOUT1}
C {lab_pin.sym} 20 400 0 0 {name=l42 lab=VSS}
T {C1 switch on the same boosted gate. C1 floats in the hold, so its channel charge reaches the held output, and W = 2 keeps that under 0.7 %} 60 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MDN L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 370 0 0 {name=l43 lab=BOTG}
C {lab_pin.sym} 280 400 0 0 {name=l44 lab=CK}
C {lab_pin.sym} 320 430 0 0 {name=l45 lab=VSS}
C {lab_pin.sym} 320 400 0 0 {name=l46 lab=VSS}
T {delayed copy of CKB for MBOT, slow on purpose} 340 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MDP L=0.5 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 580 400 0 0 {name=l48 lab=CK}
C {lab_pin.sym} 620 430 0 0 {name=l49 lab=BOTG}
C {lab_pin.sym} 620 400 0 0 {name=l50 lab=TOP}
T {so that MBOT holds BOT until GATE is up, and lets go of it only once MIN is off} 640 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 400 0 0 {name=MVDD L=0.15 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 370 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 880 400 0 0 {name=l52 lab=CK}
C {lab_pin.sym} 920 430 0 0 {name=l53 lab=NPASS}
C {lab_pin.sym} 920 400 0 0 {name=l54 lab=TOP}
T {pulls MPASS gate to VDD as CK falls, so MPASS stops feeding GATE while it is discharged} 940 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MDC L=2 W=1.9 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 1180 400 0 0 {name=l56 lab=BOTG}
C {lab_pin.sym} 1220 430 0 0 {name=l57 lab=VDD}
C {lab_pin.sym} 1220 400 0 0 {name=l58 lab=VDD}
T {holds BOTG against the CK edges, which reach it through the gates of MDN and MDP. Its 3.8 um2 of gate, over twice that of MBOT, is the most that fits beside the TOP well. A PMOS in its own well on VDD stays inverted while BOTG is low, where the falling edge kicks hardest} 1240 440 0 0 0.2 0.2 {}
