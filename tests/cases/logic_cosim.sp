Pipeline logic in d_cosim against an ideal pipeline
.param vdd=$vdd
.include "$logic"

* CLOCK AND RESET
vclock clock_source 0 pulse(0 {vdd} 100n 150p 150p 49.85n 100n)
rclock clock_source clk 50
vreset reset_source 0 pwl(0 0 ${release}n 0 ${release_end}n {vdd})
rreset reset_source rst_n 50

* DECISIONS
$decisions

xlogic clk rst_n d1h d1l d2h d2l d3h d3l d4h d4l d5h d5l d6h d6l f1 f2 f3
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dvalid adc_logic

* OUTPUT LOAD
cdout0 dout0 0 10f
cdout1 dout1 0 10f
cdout2 dout2 0 10f
cdout3 dout3 0 10f
cdout4 dout4 0 10f
cdout5 dout5 0 10f
cdout6 dout6 0 10f
cdout7 dout7 0 10f
cdvalid dvalid 0 10f

.control
set num_threads=1
set wr_singlescale
tran 0.5n ${stop}n
wrdata outputs.txt v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7) v(dvalid)
.endc
.end
