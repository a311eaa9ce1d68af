* Error correction and output register, run by Icarus inside ngspice
.subckt adc_logic CLK RST_N D1H D1L D2H D2L D3H D3L D4H D4L D5H D5L D6H D6L F1 F2 F3
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DVALID

* INPUT BRIDGES
aread [CLK RST_N D1H D1L D2H D2L D3H D3L D4H D4L D5H D5L D6H D6L F1 F2 F3]
+ [clk_d rst_d d1h_d d1l_d d2h_d d2l_d d3h_d d3l_d d4h_d d4l_d d5h_d d5l_d d6h_d d6l_d f1_d f2_d f3_d]
+ logic_read
.model logic_read adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=50p fall_delay=50p)

* VERILOG
* The first node of each vector is the most significant bit of the module's vector port.
* ngspice lowers the case of sim_args and vvp opens the path from ngspice's working folder,
* so the deck is run where build/rtl/adc_cosim.vvp is linked as adc_cosim.vvp.
acore [clk_d rst_d d1h_d d1l_d d2h_d d2l_d d3h_d d3l_d d4h_d d4l_d d5h_d d5l_d d6h_d d6l_d f1_d f2_d f3_d]
+ [dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d dvalid_d]
+ logic_core
.model logic_core d_cosim simulation="ivlng" sim_args=["adc_cosim.vvp"] delay=50p

* OUTPUT BRIDGES
awrite [dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d dvalid_d]
+ [DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 DVALID]
+ logic_write
.model logic_write dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p)

.ends adc_logic
