* bb_backend_thresholds: thresholds of three back-end sub-ADCs and the flash, latching together on the ladder
.include build/xschem/clock_gen.spice
.include build/xschem/ref_ladder.spice
.include build/xschem/comparator.spice
.include spice/flash2.spice

* SUPPLIES AND REFERENCES
vvdd vdd 0 {vdd}
vvss vss 0 0
vrefp vrefp 0 1.1
vrefn vrefn 0 0.5

* CLOCK
vclk clk_src 0 pulse(0 {vdd} @FIRST_RISE@ 150p 150p 49.85n 100n)
rclk clk_src clk 50
xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss clock_gen
cwp1 p1 vss 60f
cwp1b p1b vss 60f
cwp2 p2 vss 60f
cwp2b p2b vss 60f
cwp1e p1e vss 40f
cwp1eb p1eb vss 40f
cwp2e p2e vss 40f
cwp2eb p2eb vss 40f

* LADDER AND COMPARATORS
* Stages 2, 4 and 6 latch together on TAP3 and TAP5 as P2E falls, and the flash on TAP2, TAP4
* and TAP6 as P1E falls, as in adc_core.
xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 vss ref_ladder
xc2h in2p in2n tap5 tap3 p2eb d2h d2hb v2h vdd vss comparator
xc2l in2p in2n tap3 tap5 p2eb d2l d2lb v2l vdd vss comparator
xc4h in4p in4n tap5 tap3 p2eb d4h d4hb v4h vdd vss comparator
xc4l in4p in4n tap3 tap5 p2eb d4l d4lb v4l vdd vss comparator
xc6h in6p in6n tap5 tap3 p2eb d6h d6hb v6h vdd vss comparator
xc6l in6p in6n tap3 tap5 p2eb d6l d6lb v6l vdd vss comparator
xflash infp infn f1 f2 f3 tap2 tap4 tap6 p1eb vdd vss flash2

* INPUTS
* Staircase ramps that step in the middle of each comparator's reset. The three stages' ramps are
* offset by a third of a step from each other, so that their mean threshold is read three times
* finer than any one of them.
@INPUTS@

* At a reltol of 1e-3 a comparator near its threshold decided the wrong way now and then at ff_hot,
* so the residue bench's 3e-4 is kept.
.option klu bypass=1 reltol=3e-4
.save v(p1eb) v(p2eb) v(in2p) v(in2n) v(in4p) v(in4n) v(in6p) v(in6n) v(infp) v(infn)
+ v(d2h) v(d2l) v(d4h) v(d4l) v(d6h) v(d6l) v(f1) v(f2) v(f3)
.csparam stop=@STOP@

.control
tran 5n $&stop 0 20n
set wr_singlescale
set wr_vecnames
wrdata bb_thresholds.txt v(p2eb) v(p1eb) v(in2p)-v(in2n) v(in4p)-v(in4n) v(in6p)-v(in6n) v(infp)-v(infn)
+ v(d2h) v(d2l) v(d4h) v(d4l) v(d6h) v(d6l) v(f1) v(f2) v(f3)
rusage all
.endc
.end
