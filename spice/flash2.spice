* 2-bit flash on the stage 6 residue: thresholds at -Vref/2, 0 and +Vref/2

.subckt flash2 INP INN F1 F2 F3 TAP2 TAP4 TAP6 CK VDD VSS
xcmp3 INP INN TAP6 TAP2 CK F3 F3B V3 VDD VSS comparator
xcmp2 INP INN TAP4 TAP4 CK F2 F2B V2 VDD VSS comparator
xcmp1 INP INN TAP2 TAP6 CK F1 F1B V1 VDD VSS comparator

* WIRE ESTIMATES
cwinp INP VSS 10f
cwinn INN VSS 10f
.ends flash2
