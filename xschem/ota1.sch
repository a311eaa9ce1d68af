v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.3 W=24.0 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=FN}
C {lab_pin.sym} 20 30 0 0 {name=l2 lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=INP}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VSS}
T {input pair, LVT for tail headroom at VCM 0.8 V, near weak inversion for gm} 60 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 240 0 0 {name=M2 L=0.3 W=24.0 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l5 lab=FP}
C {lab_pin.sym} 20 270 0 0 {name=l6 lab=TAIL}
C {lab_pin.sym} -20 240 0 0 {name=l7 lab=INN}
C {lab_pin.sym} 20 240 0 0 {name=l8 lab=VSS}
T {input pair, same as M1} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=MT0 L=1 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 0 {name=l9 lab=TAIL}
C {lab_pin.sym} 20 510 0 0 {name=l10 lab=VSS}
C {lab_pin.sym} -20 480 0 0 {name=l11 lab=IB}
C {lab_pin.sym} 20 480 0 0 {name=l12 lab=VSS}
T {tail unit, eight copies of the bias diode} 60 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 720 0 0 {name=MT1 L=1 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 0 0 {name=l13 lab=TAIL}
C {lab_pin.sym} 20 750 0 0 {name=l14 lab=VSS}
C {lab_pin.sym} -20 720 0 0 {name=l15 lab=IB}
C {lab_pin.sym} 20 720 0 0 {name=l16 lab=VSS}
T {tail unit, eight copies of the bias diode} 60 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 960 0 0 {name=MT2 L=1 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 0 {name=l17 lab=TAIL}
C {lab_pin.sym} 20 990 0 0 {name=l18 lab=VSS}
C {lab_pin.sym} -20 960 0 0 {name=l19 lab=IB}
C {lab_pin.sym} 20 960 0 0 {name=l20 lab=VSS}
T {tail unit, eight copies of the bias diode} 60 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MT3 L=1 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l21 lab=TAIL}
C {lab_pin.sym} 20 1230 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} -20 1200 0 0 {name=l23 lab=IB}
C {lab_pin.sym} 20 1200 0 0 {name=l24 lab=VSS}
T {tail unit, eight copies of the bias diode} 60 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=MT4 L=1 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1410 0 0 {name=l25 lab=TAIL}
C {lab_pin.sym} 20 1470 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} -20 1440 0 0 {name=l27 lab=IB}
C {lab_pin.sym} 20 1440 0 0 {name=l28 lab=VSS}
T {tail unit, eight copies of the bias diode} 60 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1680 0 0 {name=MT5 L=1 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1650 0 0 {name=l29 lab=TAIL}
C {lab_pin.sym} 20 1710 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} -20 1680 0 0 {name=l31 lab=IB}
C {lab_pin.sym} 20 1680 0 0 {name=l32 lab=VSS}
T {tail unit, eight copies of the bias diode} 60 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=MT6 L=1 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l33 lab=TAIL}
C {lab_pin.sym} 620 30 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} 580 0 0 0 {name=l35 lab=IB}
C {lab_pin.sym} 620 0 0 0 {name=l36 lab=VSS}
T {tail unit, eight copies of the bias diode} 660 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 240 0 0 {name=MT7 L=1 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 210 0 0 {name=l37 lab=TAIL}
C {lab_pin.sym} 620 270 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 580 240 0 0 {name=l39 lab=IB}
C {lab_pin.sym} 620 240 0 0 {name=l40 lab=VSS}
T {tail unit, eight copies of the bias diode} 660 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 480 0 0 {name=MPSP L=0.5 W=101.4 nf=13 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 450 0 0 {name=l41 lab=VDD}
C {lab_pin.sym} 620 510 0 0 {name=l42 lab=FP}
C {lab_pin.sym} 580 480 0 0 {name=l43 lab=VBP}
C {lab_pin.sym} 620 480 0 0 {name=l44 lab=VDD}
T {top source, 13 fingers of 7.8 um, so that the sinks balance with the control node at VBN with the tail near triode and the sinks 70 mV above Vdsat} 660 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 720 0 0 {name=MPCP L=0.5 W=28.0 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 690 0 0 {name=l45 lab=FP}
C {lab_pin.sym} 620 750 0 0 {name=l46 lab=OUTP}
C {lab_pin.sym} 580 720 0 0 {name=l47 lab=VCP}
C {lab_pin.sym} 620 720 0 0 {name=l48 lab=VDD}
T {PMOS cascode, W a trade of swing to 1.1 V against the folding pole} 660 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 960 0 0 {name=MNCP L=1 W=24.0 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 930 0 0 {name=l49 lab=OUTP}
C {lab_pin.sym} 620 990 0 0 {name=l50 lab=SP}
C {lab_pin.sym} 580 960 0 0 {name=l51 lab=VCN}
C {lab_pin.sym} 620 960 0 0 {name=l52 lab=VSS}
T {NMOS cascode, wide for swing down to 0.5 V} 660 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MNSP0 L=1 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1170 0 0 {name=l53 lab=SP}
C {lab_pin.sym} 620 1230 0 0 {name=l54 lab=VSS}
C {lab_pin.sym} 580 1200 0 0 {name=l55 lab=IB}
C {lab_pin.sym} 620 1200 0 0 {name=l56 lab=VSS}
T {fixed sink unit} 660 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1440 0 0 {name=MNSP1 L=1 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1410 0 0 {name=l57 lab=SP}
C {lab_pin.sym} 620 1470 0 0 {name=l58 lab=VSS}
C {lab_pin.sym} 580 1440 0 0 {name=l59 lab=VCMFB}
C {lab_pin.sym} 620 1440 0 0 {name=l60 lab=VSS}
T {CMFB-controlled sink unit} 660 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1680 0 0 {name=MNSP2 L=1 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1650 0 0 {name=l61 lab=SP}
C {lab_pin.sym} 620 1710 0 0 {name=l62 lab=VSS}
C {lab_pin.sym} 580 1680 0 0 {name=l63 lab=VCMFB}
C {lab_pin.sym} 620 1680 0 0 {name=l64 lab=VSS}
T {CMFB-controlled sink unit} 660 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MPSN L=0.5 W=101.4 nf=13 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 1220 30 0 0 {name=l66 lab=FN}
C {lab_pin.sym} 1180 0 0 0 {name=l67 lab=VBP}
C {lab_pin.sym} 1220 0 0 0 {name=l68 lab=VDD}
T {top source, 13 fingers of 7.8 um, so that the sinks balance with the control node at VBN with the tail near triode and the sinks 70 mV above Vdsat} 1260 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 240 0 0 {name=MPCN L=0.5 W=28.0 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 210 0 0 {name=l69 lab=FN}
C {lab_pin.sym} 1220 270 0 0 {name=l70 lab=OUTN}
C {lab_pin.sym} 1180 240 0 0 {name=l71 lab=VCP}
C {lab_pin.sym} 1220 240 0 0 {name=l72 lab=VDD}
T {PMOS cascode, W a trade of swing to 1.1 V against the folding pole} 1260 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 480 0 0 {name=MNCN L=1 W=24.0 nf=4 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 450 0 0 {name=l73 lab=OUTN}
C {lab_pin.sym} 1220 510 0 0 {name=l74 lab=SN}
C {lab_pin.sym} 1180 480 0 0 {name=l75 lab=VCN}
C {lab_pin.sym} 1220 480 0 0 {name=l76 lab=VSS}
T {NMOS cascode, wide for swing down to 0.5 V} 1260 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 720 0 0 {name=MNSN0 L=1 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 690 0 0 {name=l77 lab=SN}
C {lab_pin.sym} 1220 750 0 0 {name=l78 lab=VSS}
C {lab_pin.sym} 1180 720 0 0 {name=l79 lab=IB}
C {lab_pin.sym} 1220 720 0 0 {name=l80 lab=VSS}
T {fixed sink unit} 1260 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 960 0 0 {name=MNSN1 L=1 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 930 0 0 {name=l81 lab=SN}
C {lab_pin.sym} 1220 990 0 0 {name=l82 lab=VSS}
C {lab_pin.sym} 1180 960 0 0 {name=l83 lab=VCMFB}
C {lab_pin.sym} 1220 960 0 0 {name=l84 lab=VSS}
T {CMFB-controlled sink unit} 1260 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MNSN2 L=1 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1170 0 0 {name=l85 lab=SN}
C {lab_pin.sym} 1220 1230 0 0 {name=l86 lab=VSS}
C {lab_pin.sym} 1180 1200 0 0 {name=l87 lab=VCMFB}
C {lab_pin.sym} 1220 1200 0 0 {name=l88 lab=VSS}
T {CMFB-controlled sink unit} 1260 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1440 0 0 {name=MB0 L=1 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1410 0 0 {name=l89 lab=IB}
C {lab_pin.sym} 1220 1470 0 0 {name=l90 lab=VSS}
C {lab_pin.sym} 1180 1440 0 0 {name=l91 lab=IB}
C {lab_pin.sym} 1220 1440 0 0 {name=l92 lab=VSS}
T {diode for the bias current, the NMOS unit} 1260 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1680 0 0 {name=MB1 L=1 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1650 0 0 {name=l93 lab=VBP}
C {lab_pin.sym} 1220 1710 0 0 {name=l94 lab=VSS}
C {lab_pin.sym} 1180 1680 0 0 {name=l95 lab=IB}
C {lab_pin.sym} 1220 1680 0 0 {name=l96 lab=VSS}
T {PMOS reference current} 1260 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MBP1 L=0.5 W=16.0 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l97 lab=VDD}
C {lab_pin.sym} 1820 30 0 0 {name=l98 lab=XBP}
C {lab_pin.sym} 1780 0 0 0 {name=l99 lab=VBP}
C {lab_pin.sym} 1820 0 0 0 {name=l100 lab=VDD}
T {PMOS unit, wide-swing diode} 1860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 240 0 0 {name=MBP1C L=0.5 W=9.33 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 210 0 0 {name=l101 lab=XBP}
C {lab_pin.sym} 1820 270 0 0 {name=l102 lab=VBP}
C {lab_pin.sym} 1780 240 0 0 {name=l103 lab=VCP}
C {lab_pin.sym} 1820 240 0 0 {name=l104 lab=VDD}
T {cascode at the density of MPCP} 1860 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 480 0 0 {name=MB2 L=1 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 450 0 0 {name=l105 lab=VCP}
C {lab_pin.sym} 1820 510 0 0 {name=l106 lab=VSS}
C {lab_pin.sym} 1780 480 0 0 {name=l107 lab=IB}
C {lab_pin.sym} 1820 480 0 0 {name=l108 lab=VSS}
T {current for the PMOS cascode bias} 1860 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 720 0 0 {name=MBPD L=0.5 W=1.5 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 690 0 0 {name=l109 lab=VDD}
C {lab_pin.sym} 1820 750 0 0 {name=l110 lab=VCP}
C {lab_pin.sym} 1780 720 0 0 {name=l111 lab=VCP}
C {lab_pin.sym} 1820 720 0 0 {name=l112 lab=VDD}
T {diode sized so that the top source and the PMOS cascode share the headroom above 1.16 V at 1.62 V} 1860 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 960 0 0 {name=MBP3 L=0.5 W=16.0 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 930 0 0 {name=l113 lab=VDD}
C {lab_pin.sym} 1820 990 0 0 {name=l114 lab=XBN}
C {lab_pin.sym} 1780 960 0 0 {name=l115 lab=VBP}
C {lab_pin.sym} 1820 960 0 0 {name=l116 lab=VDD}
T {PMOS unit feeding the NMOS cascode bias} 1860 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1200 0 0 {name=MBP3C L=0.5 W=9.33 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1170 0 0 {name=l117 lab=XBN}
C {lab_pin.sym} 1820 1230 0 0 {name=l118 lab=VCN}
C {lab_pin.sym} 1780 1200 0 0 {name=l119 lab=VCP}
C {lab_pin.sym} 1820 1200 0 0 {name=l120 lab=VDD}
T {cascode at the density of MPCP} 1860 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1440 0 0 {name=MBND L=0.6 W=1.0 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1410 0 0 {name=l121 lab=VCN}
C {lab_pin.sym} 1820 1470 0 0 {name=l122 lab=VSS}
C {lab_pin.sym} 1780 1440 0 0 {name=l123 lab=VCN}
C {lab_pin.sym} 1820 1440 0 0 {name=l124 lab=VSS}
T {diode sized so that the sinks and the NMOS cascode share the headroom below 0.44 V} 1860 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 1680 0 0 {name=MSN L=0.35 W=4 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 1650 0 0 {name=l125 lab=OUTP}
C {lab_pin.sym} 1820 1710 0 0 {name=l126 lab=OUTN}
C {lab_pin.sym} 1780 1680 0 0 {name=l127 lab=PS}
C {lab_pin.sym} 1820 1680 0 0 {name=l128 lab=VSS}
T {output short, NMOS half, LVT} 1860 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 0 0 0 {name=MSP L=0.35 W=8 nf=2 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 0 {name=l129 lab=OUTP}
C {lab_pin.sym} 2420 30 0 0 {name=l130 lab=OUTN}
C {lab_pin.sym} 2380 0 0 0 {name=l131 lab=PSB}
C {lab_pin.sym} 2420 0 0 0 {name=l132 lab=VDD}
T {output short, PMOS half, LVT} 2460 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 240 0 0 {name=CCP model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 210 0 0 {name=l133 lab=VCMFB}
C {lab_pin.sym} 2400 270 0 0 {name=l134 lab=OUTP}
T {sense cap, about 145 fF, large against the charge the switches leave on the control node} 2460 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 480 0 0 {name=CSP model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 450 0 0 {name=l135 lab=CBP}
C {lab_pin.sym} 2400 510 0 0 {name=l136 lab=CAP}
T {refresh cap, about 100 fF} 2460 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 720 0 0 {name=MSAP L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 690 0 0 {name=l137 lab=OUTP}
C {lab_pin.sym} 2420 750 0 0 {name=l138 lab=CAP}
C {lab_pin.sym} 2380 720 0 0 {name=l139 lab=PA}
C {lab_pin.sym} 2420 720 0 0 {name=l140 lab=VSS}
T {share to output in the amplify phase, LVT since neither standard device clears its threshold at 0.8 V at ss, 1.62 V and -40 C} 2460 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 960 0 0 {name=MSAPB L=0.35 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 930 0 0 {name=l141 lab=OUTP}
C {lab_pin.sym} 2420 990 0 0 {name=l142 lab=CAP}
C {lab_pin.sym} 2380 960 0 0 {name=l143 lab=PAB}
C {lab_pin.sym} 2420 960 0 0 {name=l144 lab=VDD}
T {complement for full output swing} 2460 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 1200 0 0 {name=MSVP L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 1170 0 0 {name=l145 lab=VCM}
C {lab_pin.sym} 2420 1230 0 0 {name=l146 lab=CAP}
C {lab_pin.sym} 2380 1200 0 0 {name=l147 lab=PS}
C {lab_pin.sym} 2420 1200 0 0 {name=l148 lab=VSS}
T {refresh to VCM in the sampling phase, LVT} 2460 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2400 1440 0 0 {name=MSVPB L=0.35 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 1410 0 0 {name=l149 lab=VCM}
C {lab_pin.sym} 2420 1470 0 0 {name=l150 lab=CAP}
C {lab_pin.sym} 2380 1440 0 0 {name=l151 lab=PSB}
C {lab_pin.sym} 2420 1440 0 0 {name=l152 lab=VDD}
T {complement, VCM sits mid-rail} 2460 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 1680 0 0 {name=MSBP L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 1650 0 0 {name=l153 lab=VCMFB}
C {lab_pin.sym} 2420 1710 0 0 {name=l154 lab=CBP}
C {lab_pin.sym} 2380 1680 0 0 {name=l155 lab=PAE}
C {lab_pin.sym} 2420 1680 0 0 {name=l156 lab=VSS}
T {share to control node, opened by the early phase while the residue is settled; minimum size, since its channel charge lands on the control node} 2460 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 0 0 0 {name=MSRP L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 0 {name=l157 lab=IB}
C {lab_pin.sym} 3020 30 0 0 {name=l158 lab=CBP}
C {lab_pin.sym} 2980 0 0 0 {name=l159 lab=PS}
C {lab_pin.sym} 3020 0 0 0 {name=l160 lab=VSS}
T {refresh to the sink bias VBN, minimum size for the same reason} 3060 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 240 0 0 {name=CCN model=cap_mim_m3_1 W=8.5 L=8.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 210 0 0 {name=l161 lab=VCMFB}
C {lab_pin.sym} 3000 270 0 0 {name=l162 lab=OUTN}
T {sense cap, about 145 fF, large against the charge the switches leave on the control node} 3060 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 480 0 0 {name=CSN model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 3000 450 0 0 {name=l163 lab=CBN}
C {lab_pin.sym} 3000 510 0 0 {name=l164 lab=CAN}
T {refresh cap, about 100 fF} 3060 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 720 0 0 {name=MSAN L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 690 0 0 {name=l165 lab=OUTN}
C {lab_pin.sym} 3020 750 0 0 {name=l166 lab=CAN}
C {lab_pin.sym} 2980 720 0 0 {name=l167 lab=PA}
C {lab_pin.sym} 3020 720 0 0 {name=l168 lab=VSS}
T {share to output in the amplify phase, LVT since neither standard device clears its threshold at 0.8 V at ss, 1.62 V and -40 C} 3060 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 960 0 0 {name=MSANB L=0.35 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 930 0 0 {name=l169 lab=OUTN}
C {lab_pin.sym} 3020 990 0 0 {name=l170 lab=CAN}
C {lab_pin.sym} 2980 960 0 0 {name=l171 lab=PAB}
C {lab_pin.sym} 3020 960 0 0 {name=l172 lab=VDD}
T {complement for full output swing} 3060 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 1200 0 0 {name=MSVN L=0.35 W=1 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 1170 0 0 {name=l173 lab=VCM}
C {lab_pin.sym} 3020 1230 0 0 {name=l174 lab=CAN}
C {lab_pin.sym} 2980 1200 0 0 {name=l175 lab=PS}
C {lab_pin.sym} 3020 1200 0 0 {name=l176 lab=VSS}
T {refresh to VCM in the sampling phase, LVT} 3060 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 1440 0 0 {name=MSVNB L=0.35 W=2 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 1410 0 0 {name=l177 lab=VCM}
C {lab_pin.sym} 3020 1470 0 0 {name=l178 lab=CAN}
C {lab_pin.sym} 2980 1440 0 0 {name=l179 lab=PSB}
C {lab_pin.sym} 3020 1440 0 0 {name=l180 lab=VDD}
T {complement, VCM sits mid-rail} 3060 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 1680 0 0 {name=MSBN L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 1650 0 0 {name=l181 lab=VCMFB}
C {lab_pin.sym} 3020 1710 0 0 {name=l182 lab=CBN}
C {lab_pin.sym} 2980 1680 0 0 {name=l183 lab=PAE}
C {lab_pin.sym} 3020 1680 0 0 {name=l184 lab=VSS}
T {share to control node, opened by the early phase while the residue is settled; minimum size, since its channel charge lands on the control node} 3060 1720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3600 0 0 0 {name=MSRN L=0.15 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 -30 0 0 {name=l185 lab=IB}
C {lab_pin.sym} 3620 30 0 0 {name=l186 lab=CBN}
C {lab_pin.sym} 3580 0 0 0 {name=l187 lab=PS}
C {lab_pin.sym} 3620 0 0 0 {name=l188 lab=VSS}
T {refresh to the sink bias VBN, minimum size for the same reason} 3660 40 0 0 0.2 0.2 {}
T {CMFB clocking: CC sense the output common mode in every phase, so the CM loop stays closed
while PS shorts the outputs. CS is charged to VCM minus VBN in PS and shared with CC in PA.
Its control-node side opens on PAE, the early fall that also ends stage 2's sample, and its
output side on PA, after that sample, so the output-side switches never kick a sampled residue.
Every CMFB switch is LVT, since standard devices at 0.7 to 0.8 V do not turn on at ss, 1.62 V
and -40 C. The controlled sinks are two of three units, so the control node rests at VBN when
the output common mode equals VCM.} -400 -400 0 0 0.3 0.3 {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 40 0 0 {name=p2 lab=INN}
C {opin.sym} -400 80 0 0 {name=p3 lab=OUTP}
C {opin.sym} -400 120 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -400 160 0 0 {name=p5 lab=VCM}
C {ipin.sym} -400 200 0 0 {name=p6 lab=IB}
C {ipin.sym} -400 240 0 0 {name=p7 lab=PS}
C {ipin.sym} -400 280 0 0 {name=p8 lab=PSB}
C {ipin.sym} -400 320 0 0 {name=p9 lab=PA}
C {ipin.sym} -400 360 0 0 {name=p10 lab=PAB}
C {ipin.sym} -400 400 0 0 {name=p13 lab=PAE}
C {ipin.sym} -400 440 0 0 {name=p14 lab=PAEB}
C {iopin.sym} -400 480 0 0 {name=p11 lab=VDD}
C {iopin.sym} -400 520 0 0 {name=p12 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 240 0 0 {name=MSBPB L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 210 0 0 {name=l189 lab=CBP}
C {lab_pin.sym} 3580 240 0 0 {name=l190 lab=PAEB}
C {lab_pin.sym} 3620 270 0 0 {name=l191 lab=VCMFB}
C {lab_pin.sym} 3620 240 0 0 {name=l192 lab=VDD}
T {complement of MSBP, its holes offset part of the electrons} 3660 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 480 0 0 {name=MSBNB L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 450 0 0 {name=l193 lab=CBN}
C {lab_pin.sym} 3580 480 0 0 {name=l194 lab=PAEB}
C {lab_pin.sym} 3620 510 0 0 {name=l195 lab=VCMFB}
C {lab_pin.sym} 3620 480 0 0 {name=l196 lab=VDD}
T {complement of MSBN} 3660 520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 720 0 0 {name=MSRPB L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 690 0 0 {name=l197 lab=CBP}
C {lab_pin.sym} 3580 720 0 0 {name=l198 lab=PSB}
C {lab_pin.sym} 3620 750 0 0 {name=l199 lab=IB}
C {lab_pin.sym} 3620 720 0 0 {name=l200 lab=VDD}
T {complement of MSRP} 3660 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3600 960 0 0 {name=MSRNB L=0.35 W=0.42 nf=1 mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0
model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3620 930 0 0 {name=l201 lab=CBN}
C {lab_pin.sym} 3580 960 0 0 {name=l202 lab=PSB}
C {lab_pin.sym} 3620 990 0 0 {name=l203 lab=IB}
C {lab_pin.sym} 3620 960 0 0 {name=l204 lab=VDD}
T {complement of MSRN} 3660 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3600 1200 0 0 {name=CG model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 3600 1170 0 0 {name=l205 lab=VCMFB}
C {lab_pin.sym} 3600 1230 0 0 {name=l206 lab=VSS}
T {control node to ground, about 200 fF: lowers the CM loop crossing with the outputs shorted} 3660 1240 0 0 0.2 0.2 {}
