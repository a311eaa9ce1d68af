* Stage 1: embedded sample-and-hold MDAC with its 1.5-bit sub-ADC
* The OTA inputs are crossed (VGP to INN) so that C2 closes negative feedback.
* The sub-ADC latches the held output on P2D; the DAC closes only once both decisions are valid.

.subckt stage1 VINP VINN OUTP OUTN D1H D1HB D1L D1LB VREFP VREFN VCM TAP3 TAP5 IB
+ P1 P1B P1E P2 P2B P2E P2EB P2D VDD VSS
xbootp VINP TPP T1P P1 P1B VDD VSS boot_switch
xbootn VINN TPN T1N P1 P1B VDD VSS boot_switch
xmdac TPP TPN T1P T1N VGP VGN OUTP OUTN VREFP VREFN VCM A AB B BB M P1E P2 P2B VDD VSS mdac1
xota VGN VGP OUTP OUTN VCM IB P1 P1B P2 P2B P2E P2EB VDD VSS ota1
xcmphi OUTP OUTN TAP5 TAP3 P2D D1H D1HB VH VDD VSS comparator
xcmplo OUTP OUTN TAP3 TAP5 P2D D1L D1LB VL VDD VSS comparator
xdac D1H D1HB D1L D1LB VH VL P2 A AB B BB M VDD VSS dac_logic
.ends stage1
