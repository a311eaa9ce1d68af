* The cells of bench backend_blocks
* ota1, extracted by Magic
.subckt ota1 INP INN OUTP OUTN VCM IB PS PSB PA PAB PAE PAEB VDD VSS
X0 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=1.16 pd=8.58 as=32.77 ps=241.66 w=4 l=1
X1 VSS vcmfb sn VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.29 as=0.58 ps=4.29 w=4 l=1
C0 OUTP vcmfb 1.2f
.ends
* ota2
.subckt ota2 INP INN OUTP OUTN VCM IB PS PSB PA PAB VDD VSS
XM1 FN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt l=0.3 w=12.0 nf=2
.ends ota2
* boot_switch
.subckt boot_switch VIN VOUT VOUT1 CK CKB VDD VSS
XMS VIN GATE VOUT VSS sky130_fd_pr__nfet_01v8 l=0.15 w=6 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' mult=1 m=1
XMIN BOT GATE VIN VSS sky130_fd_pr__nfet_01v8 l=0.15 w=1 nf=1 mult=1 m=1
XCB TOP BOT sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 mf=1 m=1
XMS1 VIN GATE VOUT1 VSS sky130_fd_pr__nfet_01v8 l=0.15 w=2 nf=1 mult=1 m=1
.ends boot_switch
* mdac1
.subckt mdac1 TPP TPN T1P T1N VGP VGN OUTP OUTN VREFP VREFN VCM A AB B BB M P1E P2 P2B VDD VSS
XC1Pa VGP T1P sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
XC1Pb VGP T1P sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
XC2Pa VGP TPP sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
XC2Pb TPP VGP sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
XMBOTP VGP P1E VCM VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=5.0 nf=1 mult=1 m=1
XC1Na VGN T1N sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
XC1Nb VGN T1N sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
XC2Na VGN TPN sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
XC2Nb VGN TPN sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
.ends
* mdac2
.subckt mdac2 INP INN VGP VGN OUTP OUTN VREFP VREFN VCM A AB B BB M PS PSB PSE PA PAB VDD VSS
XC1P VGP T1P sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
XC2P VGP T2P sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
XC1N VGN T1N sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
XC2N VGN T2N sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
.ends
* comparator
.subckt comparator INP INN REFP REFN CK Q QB VALID VDD VSS
XM0 TAIL CK VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2
.ends
* ref_ladder
.subckt ref_ladder VREFP VREFN TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 VSS
XR1 TAP7 VREFP VSS sky130_fd_pr__res_high_po_0p35 L=2.85 mult=1 m=1
.ends
