v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=VREFP}
C {ipin.sym} -400 40 0 0 {name=p2 lab=VREFN}
C {opin.sym} -400 80 0 0 {name=p3 lab=TAP1}
C {opin.sym} -400 120 0 0 {name=p4 lab=TAP2}
C {opin.sym} -400 160 0 0 {name=p5 lab=TAP3}
C {opin.sym} -400 200 0 0 {name=p6 lab=TAP4}
C {opin.sym} -400 240 0 0 {name=p7 lab=TAP5}
C {opin.sym} -400 280 0 0 {name=p8 lab=TAP6}
C {opin.sym} -400 320 0 0 {name=p9 lab=TAP7}
C {iopin.sym} -400 360 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 100 0 0 {name=R1 L=2.85 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 70 0 0 {name=l11 lab=VREFP}
C {lab_pin.sym} 100 130 0 0 {name=l12 lab=TAP7}
C {lab_pin.sym} 80 100 0 0 {name=l13 lab=VSS}
T {two in parallel, 1.9 kOhm a segment, 40 uA} 130 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 100 0 0 {name=R2 L=2.85 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 70 0 0 {name=l14 lab=VREFP}
C {lab_pin.sym} 300 130 0 0 {name=l15 lab=TAP7}
C {lab_pin.sym} 280 100 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 220 0 0 {name=R3 L=2.85 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 190 0 0 {name=l17 lab=TAP7}
C {lab_pin.sym} 100 250 0 0 {name=l18 lab=TAP6}
C {lab_pin.sym} 80 220 0 0 {name=l19 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 220 0 0 {name=R4 L=2.85 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 190 0 0 {name=l20 lab=TAP7}
C {lab_pin.sym} 300 250 0 0 {name=l21 lab=TAP6}
C {lab_pin.sym} 280 220 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 340 0 0 {name=R5 L=2.85 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 310 0 0 {name=l23 lab=TAP6}
C {lab_pin.sym} 100 370 0 0 {name=l24 lab=TAP5}
C {lab_pin.sym} 80 340 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 340 0 0 {name=R6 L=2.85 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 310 0 0 {name=l26 lab=TAP6}
C {lab_pin.sym} 300 370 0 0 {name=l27 lab=TAP5}
C {lab_pin.sym} 280 340 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 460 0 0 {name=R7 L=2.85 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 430 0 0 {name=l29 lab=TAP5}
C {lab_pin.sym} 100 490 0 0 {name=l30 lab=TAP4}
C {lab_pin.sym} 80 460 0 0 {name=l31 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 460 0 0 {name=R8 L=2.85 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 430 0 0 {name=l32 lab=TAP5}
C {lab_pin.sym} 300 490 0 0 {name=l33 lab=TAP4}
C {lab_pin.sym} 280 460 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 580 0 0 {name=R9 L=2.85 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 550 0 0 {name=l35 lab=TAP4}
C {lab_pin.sym} 100 610 0 0 {name=l36 lab=TAP3}
C {lab_pin.sym} 80 580 0 0 {name=l37 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 580 0 0 {name=R10 L=2.85 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 550 0 0 {name=l38 lab=TAP4}
C {lab_pin.sym} 300 610 0 0 {name=l39 lab=TAP3}
C {lab_pin.sym} 280 580 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 700 0 0 {name=R11 L=2.85 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 670 0 0 {name=l41 lab=TAP3}
C {lab_pin.sym} 100 730 0 0 {name=l42 lab=TAP2}
C {lab_pin.sym} 80 700 0 0 {name=l43 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 700 0 0 {name=R12 L=2.85 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 670 0 0 {name=l44 lab=TAP3}
C {lab_pin.sym} 300 730 0 0 {name=l45 lab=TAP2}
C {lab_pin.sym} 280 700 0 0 {name=l46 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 820 0 0 {name=R13 L=2.85 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 790 0 0 {name=l47 lab=TAP2}
C {lab_pin.sym} 100 850 0 0 {name=l48 lab=TAP1}
C {lab_pin.sym} 80 820 0 0 {name=l49 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 820 0 0 {name=R14 L=2.85 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 790 0 0 {name=l50 lab=TAP2}
C {lab_pin.sym} 300 850 0 0 {name=l51 lab=TAP1}
C {lab_pin.sym} 280 820 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 940 0 0 {name=R15 L=2.85 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 910 0 0 {name=l53 lab=TAP1}
C {lab_pin.sym} 100 970 0 0 {name=l54 lab=VREFN}
C {lab_pin.sym} 80 940 0 0 {name=l55 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 940 0 0 {name=R16 L=2.85 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 910 0 0 {name=l56 lab=TAP1}
C {lab_pin.sym} 300 970 0 0 {name=l57 lab=VREFN}
C {lab_pin.sym} 280 940 0 0 {name=l58 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 400 0 0 {name=C1 model=cap_mim_m3_1 W=12.2 L=12.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 370 0 0 {name=l59 lab=TAP1}
C {lab_pin.sym} 1900 430 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 400 0 0 {name=C2 model=cap_mim_m3_1 W=12.2 L=12.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 370 0 0 {name=l61 lab=TAP2}
C {lab_pin.sym} 1700 430 0 0 {name=l62 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 400 0 0 {name=C3 model=cap_mim_m3_1 W=12.2 L=12.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 370 0 0 {name=l63 lab=TAP3}
C {lab_pin.sym} 1500 430 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 400 0 0 {name=C4 model=cap_mim_m3_1 W=12.2 L=12.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 370 0 0 {name=l65 lab=TAP4}
C {lab_pin.sym} 1300 430 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 400 0 0 {name=C5 model=cap_mim_m3_1 W=12.2 L=12.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 370 0 0 {name=l67 lab=TAP5}
C {lab_pin.sym} 1100 430 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 400 0 0 {name=C6 model=cap_mim_m3_1 W=12.2 L=12.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 370 0 0 {name=l69 lab=TAP6}
C {lab_pin.sym} 900 430 0 0 {name=l70 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 400 0 0 {name=C7 model=cap_mim_m3_1 W=12.2 L=12.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 370 0 0 {name=l71 lab=TAP7}
C {lab_pin.sym} 700 430 0 0 {name=l72 lab=VSS}
T {300 fF like the held output, so kickback is common to both pairs} 730 420 0 0 0.2 0.2 {}
