* Analog core: clocks, bias, references, six stages and the flash
* Stages 2, 4 and 6 sample in P2 and amplify in P1; stages 3 and 5 the other way round.

.subckt adc_core VINP VINN CLK TRIM0 TRIM1 TRIM2 TRIM3 TEST TEST_SELECT IBIAS VREFP VREFN VCM
+ D1H D1L D2H D2L D3H D3L D4H D4L D5H D5L D6H D6L F1 F2 F3 DELAY_OUT VDD VSS
xclk CLK P1 P1B P1E P1EB P2 P2B P2E P2EB VDD VSS clock_gen
xdelay P2 P2D TRIM0 TRIM1 TRIM2 TRIM3 IBD VDD VSS delay_cell
xpin P2 P2D TEST TEST_SELECT DELAY_OUT VDD VSS delay_out
xbias IBIAS IB1 IB2 IB3 IB4 IB5 IB6 IBD VDD VSS bias
xladder VREFP VREFN TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 VSS ref_ladder
* Stage 1's thresholds have a string of their own, away from the kick of the other groups.
xladder1 VREFP VREFN S1TAP3 S1TAP5 VSS stage1_ladder

xs1 VINP VINN O1P O1N D1H D1HB D1L D1LB VREFP VREFN VCM S1TAP3 S1TAP5 IB1 P1 P1B P1E P2 P2B P2E P2EB P2D VDD VSS stage1
xs2 O1P O1N O2P O2N D2H D2HB D2L D2LB VREFP VREFN VCM TAP3 TAP5 IB2 P2 P2B P2E P2EB P1 P1B VDD VSS stage_backend
xs3 O2P O2N O3P O3N D3H D3HB D3L D3LB VREFP VREFN VCM TAP3 TAP5 IB3 P1 P1B P1E P1EB P2 P2B VDD VSS stage_backend
xs4 O3P O3N O4P O4N D4H D4HB D4L D4LB VREFP VREFN VCM TAP3 TAP5 IB4 P2 P2B P2E P2EB P1 P1B VDD VSS stage_backend
xs5 O4P O4N O5P O5N D5H D5HB D5L D5LB VREFP VREFN VCM TAP3 TAP5 IB5 P1 P1B P1E P1EB P2 P2B VDD VSS stage_backend
xs6 O5P O5N O6P O6N D6H D6HB D6L D6LB VREFP VREFN VCM TAP3 TAP5 IB6 P2 P2B P2E P2EB P1 P1B VDD VSS stage_backend
xload6 O6P O6N VSS stage_load
xflash O6P O6N F1 F2 F3 TAP2 TAP4 TAP6 P1EB VDD VSS flash2

* WIRE ESTIMATES
* Clock trunks run the length of the pipeline.
cwp1 P1 VSS 60f
cwp1b P1B VSS 60f
cwp2 P2 VSS 60f
cwp2b P2B VSS 60f
cwp1e P1E VSS 40f
cwp1eb P1EB VSS 40f
cwp2e P2E VSS 40f
cwp2eb P2EB VSS 40f
cwp2d P2D VSS 10f
.ends adc_core
