* Back-end 1.5-bit stage, used for stages 2 to 6
* PS is the stage's sampling phase and PA its amplify phase; the comparators latch as PSE falls.

.subckt stage_backend INP INN OUTP OUTN DH DHB DL DLB VREFP VREFN VCM TAP3 TAP5 IB
+ PS PSB PSE PSEB PA PAB VDD VSS
xmdac INP INN VGP VGN OUTP OUTN VREFP VREFN VCM A AB B BB M PS PSB PSE PA PAB VDD VSS mdac2
xota VGN VGP OUTP OUTN VCM IB PS PSB PA PAB VDD VSS ota2
xcmphi INP INN TAP5 TAP3 PSEB DH DHB VH VDD VSS comparator
xcmplo INP INN TAP3 TAP5 PSEB DL DLB VL VDD VSS comparator
xdac DH DHB DL DLB VH VL PA A AB B BB M VDD VSS dac_logic

* WIRE ESTIMATES
cwvgp VGP VSS 8f
cwvgn VGN VSS 8f
cwoutp OUTP VSS 15f
cwoutn OUTN VSS 15f
.ends stage_backend

* Stage 6 dummy load: one stage's sampling capacitance, so that stage 6 settles like stages 2 to 5
.subckt stage_load INP INN VSS
xcp1 INP VSS sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
xcp2 INP VSS sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
xcn1 INN VSS sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
xcn2 INN VSS sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1 m=1
.ends stage_load
