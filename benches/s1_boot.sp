* s1_boot: both boot switches tracking a coherent sine into stage 1's sampling capacitors
@INCLUDES@
.param vdd=@VDD@

* SUPPLIES
vvdd vdd 0 {vdd}
vvss vss 0 0
vcm vcm 0 0.8

* CLOCK
* CLK starts high, so the operating point is taken with the switches off and the bootstrap
* capacitors charged, as they are at the end of every hold phase.
vclk clk_src 0 pulse({vdd} 0 @FIRST_FALL@ 150p 150p @LOW@ @PERIOD@)
rclk clk_src clk 50
xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss clock_gen

* INPUT
vinp inp_src 0 sin(0.8 @AMPLITUDE@ @FREQUENCY@)
vinn inn_src 0 sin(0.8 -@AMPLITUDE@ @FREQUENCY@)
rinp inp_src vinp 50
rinn inn_src vinn 50

* SWITCHES AND SAMPLING CAPACITORS
* C2 hangs on the main switch output and C1 on the second one, as in mdac1. Their bottom plates
* sit on VCM, which the bottom-plate switch holds them to until the sampling instant.
xbootp vinp tpp t1p p1 p1b vdd vss boot_switch
xbootn vinn tpn t1n p1 p1b vdd vss boot_switch
@LOADS@

* Device bypass skips the clock generator's devices between edges.
.option klu bypass=1
.save v(p1e) v(inp_src) v(inn_src) v(tpp) v(tpn) v(t1p) v(t1n)

.control
tran @STEP@ @STOP@ 0 @STEP@
set wr_singlescale
set wr_vecnames
wrdata @TABLE@ v(p1e) v(inp_src)-v(inn_src) v(tpp)-v(tpn) v(t1p)-v(t1n)
rusage all
.endc
.end
