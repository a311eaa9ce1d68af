* stage1_settle: residue settling of stage 1 for its largest step, stage 2 as load
.include build/xschem/clock_gen.spice
.include build/xschem/delay_cell.spice
.include build/xschem/bias.spice
.include build/xschem/ref_ladder.spice
.include build/xschem/comparator.spice
.include build/xschem/dac_logic.spice
.include build/xschem/ota2.spice
.include build/xschem/mdac2.spice
.include build/xschem/boot_switch.spice
.include build/xschem/mdac1.spice
.include build/xschem/ota1.spice
.include spice/stage1.spice
.include spice/stage_backend.spice
.param vdd=1.8

* SUPPLIES AND REFERENCES
* Ramped from 0 V, since the switched-capacitor CMFB has no valid operating point of its own.
vvdd vdd 0 pwl(0 0 200n {vdd})
vvss vss 0 0
vrefp vrefp 0 pwl(0 0 200n 1.1)
vrefn vrefn 0 pwl(0 0 200n 0.5)
vcm vcm 0 pwl(0 0 200n 0.8)
iibias vdd ibias pwl(0 0 200n 20u)
vtrim3 trim3 0 pwl(0 0 200n {vdd})
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0

* INPUT
* 160 mV differential lies just above the upper threshold, so D1 = +1 and the output steps
* from +160 mV held to -280 mV of residue, the largest step that the sub-ADC allows.
vinp inp_src 0 pwl(0 0 200n 0.88)
vinn inn_src 0 pwl(0 0 200n 0.72)
rinp inp_src vinp 50
rinn inn_src vinn 50

* CLOCK
* Thirteen regular cycles let the switched-capacitor CMFB settle from power-up; the thirteenth gain
* phase is measured, and the one of 500 ns after it gives the final value of the same residue.
vclk clk_src 0 pwl(0 0 300n 0 300.15n {vdd} 350n {vdd} 350.15n 0 400n 0 400.15n {vdd} 450n {vdd} 450.15n 0
+ 500n 0 500.15n {vdd} 550n {vdd} 550.15n 0 600n 0 600.15n {vdd} 650n {vdd} 650.15n 0 700n 0
+ 700.15n {vdd} 750n {vdd} 750.15n 0 800n 0 800.15n {vdd} 850n {vdd} 850.15n 0 900n 0
+ 900.15n {vdd} 950n {vdd} 950.15n 0 1000n 0 1000.15n {vdd} 1050n {vdd} 1050.15n 0 1100n 0
+ 1100.15n {vdd} 1150n {vdd} 1150.15n 0 1200n 0 1200.15n {vdd} 1250n {vdd} 1250.15n 0
+ 1300n 0 1300.15n {vdd} 1350n {vdd} 1350.15n 0 1400n 0 1400.15n {vdd} 1450n {vdd}
+ 1450.15n 0 1500n 0 1500.15n {vdd} 1550n {vdd} 1550.15n 0 1600n 0 1600.15n {vdd}
+ 2100n {vdd} 2100.15n 0 2200n 0)
rclk clk_src clk 50

xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss clock_gen
xdelay p2 p2d trim0 trim1 trim2 trim3 ibd vdd vss delay_cell
xbias ibias ib1 ib2 ib3 ib4 ib5 ib6 ibd vdd vss bias
xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 vss ref_ladder
xs1 vinp vinn o1p o1n d1h d1hb d1l d1lb vrefp vrefn vcm tap3 tap5 ib1 p1 p1b p1e p2 p2b p2e p2eb p2d vdd vss stage1
xs2 o1p o1n o2p o2n d2h d2hb d2l d2lb vrefp vrefn vcm tap3 tap5 ib2 p2 p2b p2e p2eb p1 p1b vdd vss stage_backend

.csparam clk_edge={0.5*vdd}
.csparam p2d_start={0.2*vdd}
.save v(clk) v(o1p) v(o1n) v(p2e) v(p2) v(p2d) v(d1h) v(d1l) v(vinp) v(vinn) v(vcm)
.tran 1n 2200n uic

.control
run
* The gain phase is taken to end at the falling CLK edge. The clock generator then opens stage 2's
* bottom-plate switch, whose edge kicks the output by 2 mV in 0.1 ns, the same in both cycles.
meas tran t_end when v(clk)=$&clk_edge fall=13
meas tran t_final when v(clk)=$&clk_edge fall=14
let residue = v(o1p) - v(o1n)
meas tran residue_end find residue at=$&t_end
meas tran residue_final find residue at=$&t_final
meas tran d1h_end find v(d1h) at=$&t_end
meas tran d1l_end find v(d1l) at=$&t_end
let error_mv = abs(residue_end - residue_final) * 1000
print error_mv

* HELD OUTPUT AND COMMON MODE
* The held output is read as P2D starts to rise, before the comparators kick it, against the
* input that the bottom-plate switch sampled. The track common mode is read 2 ns before the
* gain phase that is measured.
meas tran t_latch when v(p2d)=$&p2d_start rise=13
meas tran t_sample when v(clk)=$&clk_edge rise=13
let held = v(o1p) - v(o1n)
let input = v(vinp) - v(vinn)
let out_cm = (v(o1p) + v(o1n))/2 - v(vcm)
meas tran held_end find held at=$&t_latch
meas tran input_sampled find input at=$&t_sample
meas tran cm_hold find out_cm at=$&t_latch
meas tran cm_gain find out_cm at=$&t_end
let t_track = t_sample - 2n
meas tran cm_track find out_cm at=$&t_track
let held_error_pct = 100 * (held_end / input_sampled - 1)
let cm_gain_mv = 1000 * cm_gain
let cm_track_mv = 1000 * cm_track
let cm_hold_mv = 1000 * cm_hold
print held_error_pct cm_gain_mv cm_track_mv cm_hold_mv
rusage all
.endc
.end
