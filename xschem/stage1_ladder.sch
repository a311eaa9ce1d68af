v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=VREFP}
C {ipin.sym} -400 40 0 0 {name=p2 lab=VREFN}
C {opin.sym} -400 80 0 0 {name=p3 lab=TAP3}
C {opin.sym} -400 120 0 0 {name=p4 lab=TAP5}
C {iopin.sym} -400 160 0 0 {name=p5 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 100 0 0 {name=R1 L=2.85 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 70 0 0 {name=l11 lab=VREFP}
C {lab_pin.sym} 100 130 0 0 {name=l12 lab=S7}
C {lab_pin.sym} 80 100 0 0 {name=l13 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 100 0 0 {name=R2 L=2.85 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 70 0 0 {name=l14 lab=VREFP}
C {lab_pin.sym} 300 130 0 0 {name=l15 lab=S7}
C {lab_pin.sym} 280 100 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 220 0 0 {name=R3 L=2.85 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 190 0 0 {name=l17 lab=S7}
C {lab_pin.sym} 100 250 0 0 {name=l18 lab=S6}
C {lab_pin.sym} 80 220 0 0 {name=l19 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 220 0 0 {name=R4 L=2.85 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 190 0 0 {name=l20 lab=S7}
C {lab_pin.sym} 300 250 0 0 {name=l21 lab=S6}
C {lab_pin.sym} 280 220 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 340 0 0 {name=R5 L=2.85 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 310 0 0 {name=l23 lab=S6}
C {lab_pin.sym} 100 370 0 0 {name=l24 lab=TAP5}
C {lab_pin.sym} 80 340 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 340 0 0 {name=R6 L=2.85 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 310 0 0 {name=l26 lab=S6}
C {lab_pin.sym} 300 370 0 0 {name=l27 lab=TAP5}
C {lab_pin.sym} 280 340 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 460 0 0 {name=R7 L=2.85 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 430 0 0 {name=l29 lab=TAP5}
C {lab_pin.sym} 100 490 0 0 {name=l30 lab=S4}
C {lab_pin.sym} 80 460 0 0 {name=l31 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 460 0 0 {name=R8 L=2.85 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 430 0 0 {name=l32 lab=TAP5}
C {lab_pin.sym} 300 490 0 0 {name=l33 lab=S4}
C {lab_pin.sym} 280 460 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 580 0 0 {name=R9 L=2.85 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 550 0 0 {name=l35 lab=S4}
C {lab_pin.sym} 100 610 0 0 {name=l36 lab=TAP3}
C {lab_pin.sym} 80 580 0 0 {name=l37 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 580 0 0 {name=R10 L=2.85 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 550 0 0 {name=l38 lab=S4}
C {lab_pin.sym} 300 610 0 0 {name=l39 lab=TAP3}
C {lab_pin.sym} 280 580 0 0 {name=l40 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 700 0 0 {name=R11 L=2.85 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 670 0 0 {name=l41 lab=TAP3}
C {lab_pin.sym} 100 730 0 0 {name=l42 lab=S2}
C {lab_pin.sym} 80 700 0 0 {name=l43 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 700 0 0 {name=R12 L=2.85 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 670 0 0 {name=l44 lab=TAP3}
C {lab_pin.sym} 300 730 0 0 {name=l45 lab=S2}
C {lab_pin.sym} 280 700 0 0 {name=l46 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 820 0 0 {name=R13 L=2.85 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 790 0 0 {name=l47 lab=S2}
C {lab_pin.sym} 100 850 0 0 {name=l48 lab=S1}
C {lab_pin.sym} 80 820 0 0 {name=l49 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 820 0 0 {name=R14 L=2.85 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 790 0 0 {name=l50 lab=S2}
C {lab_pin.sym} 300 850 0 0 {name=l51 lab=S1}
C {lab_pin.sym} 280 820 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 100 940 0 0 {name=R15 L=2.85 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 910 0 0 {name=l53 lab=S1}
C {lab_pin.sym} 100 970 0 0 {name=l54 lab=VREFN}
C {lab_pin.sym} 80 940 0 0 {name=l55 lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 940 0 0 {name=R16 L=2.85 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 910 0 0 {name=l56 lab=S1}
C {lab_pin.sym} 300 970 0 0 {name=l57 lab=VREFN}
C {lab_pin.sym} 280 940 0 0 {name=l58 lab=VSS}
T {the main ladder's string, two units in parallel a segment, 40 uA} 130 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1200 0 0 {name=C1 model=cap_mim_m3_1 W=12.2 L=12.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 1170 0 0 {name=l301 lab=S7}
C {lab_pin.sym} 700 1230 0 0 {name=l302 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1200 0 0 {name=C2 model=cap_mim_m3_1 W=12.2 L=12.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 1170 0 0 {name=l303 lab=S6}
C {lab_pin.sym} 800 1230 0 0 {name=l304 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1200 0 0 {name=C3 model=cap_mim_m3_1 W=14.9 L=14.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 1170 0 0 {name=l305 lab=TAP5}
C {lab_pin.sym} 900 1230 0 0 {name=l306 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1200 0 0 {name=C4 model=cap_mim_m3_1 W=12.2 L=12.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 1170 0 0 {name=l307 lab=S4}
C {lab_pin.sym} 1000 1230 0 0 {name=l308 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 1200 0 0 {name=C5 model=cap_mim_m3_1 W=14.9 L=14.9 MF=1 spiceprefix=X}
C {lab_pin.sym} 1100 1170 0 0 {name=l309 lab=TAP3}
C {lab_pin.sym} 1100 1230 0 0 {name=l310 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1200 0 0 {name=C6 model=cap_mim_m3_1 W=12.2 L=12.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 0 {name=l311 lab=S2}
C {lab_pin.sym} 1200 1230 0 0 {name=l312 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 1200 0 0 {name=C7 model=cap_mim_m3_1 W=12.2 L=12.2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 1170 0 0 {name=l313 lab=S1}
C {lab_pin.sym} 1300 1230 0 0 {name=l314 lab=VSS}
T {300 fF on every node as on the main ladder, 450 fF on the two taps that stage 1 uses} 700 1270 0 0 0.2 0.2 {}
T {Stage 1's thresholds on a string of their own, so that no other comparator group kicks them. The balance of the comparators' kick between the held output and the taps moves with the corner: 300 fF leaves ff_hot 8 mV inward and 600 fF ss_cold 7 mV outward, and 450 fF splits it.} -400 -120 0 0 0.25 0.25 {}
