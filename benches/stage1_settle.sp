* stage1_settle: residue settling of stage 1 for its largest steps, stage 2 as load
.include build/xschem/clock_gen.spice
.include build/xschem/delay_cell.spice
.include build/xschem/bias.spice
.include build/xschem/ref_ladder.spice
.include build/xschem/stage1_ladder.spice
.include build/xschem/comparator.spice
.include build/xschem/dac_logic.spice
.include build/xschem/ota2.spice
.include build/xschem/mdac2.spice
.include build/xschem/boot_switch.spice
.include build/xschem/mdac1.spice
.include build/xschem/ota1.spice
.include spice/stage1.spice
.include spice/stage_backend.spice
.param vdd=1.8 vcm_in=0.8

* SUPPLIES AND REFERENCES
* Ramped from 0 V, since the switched-capacitor CMFB has no valid operating point of its own.
vvdd vdd 0 pwl(0 0 200n {vdd})
vvss vss 0 0
vrefp vrefp 0 pwl(0 0 200n 1.1)
vrefn vrefn 0 pwl(0 0 200n 0.5)
vcm vcm 0 pwl(0 0 200n 0.8)
iibias vdd ibias pwl(0 0 200n 20u)

* TRIM
* The code whose delayed phase is nearest 25 % at the corner's own supply and temperature, which
* leaves the residue the least time. From delay_trim's code tables at 1.8 V and 27 C, scaled by
* its runs at each corner: tt code 4 (25.7 %), ss_cold code 8 (25.0 %), ff_hot code 3 (about
* 26 %), ss at 1.62 V and 105 C code 6 (about 24 %).
bcode code 0 v = ({vdd} < 1.7) ? ((temper > 40) ? 6 : 8) : (({vdd} > 1.9) ? 3 : 4)
btrim0 trim0 0 v = v(vdd) * (floor(v(code) + 0.5) - 2 * floor((v(code) + 0.5) / 2))
btrim1 trim1 0 v = v(vdd) * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
btrim2 trim2 0 v = v(vdd) * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
btrim3 trim3 0 v = v(vdd) * floor((v(code) + 0.5) / 8)

* INPUT
* Nine conversions at +0.6 and -0.6 V in turn let the CMFB settle from power-up. Then come the
* measured conversions, each after a sample at the opposite extreme: -0.6 V and +0.6 V, whose
* held outputs step by 1.2 V, and +0.17 V and -0.17 V, just beyond the thresholds, whose
* residues step by 0.43 V from the held output. Each level is set early in the gain phase before
* its own track phase. At ss_cold, after a sample at the opposite extreme, +-0.16 V held at
* +-158 mV was decided as the middle code, although subadc_threshold puts the thresholds there at
* +-154.5 mV.
vinp inp_src 0 pwl(0 0 200n {vcm_in + 0.3} 305n {vcm_in + 0.3} 307n {vcm_in - 0.3}
+ 405n {vcm_in - 0.3} 407n {vcm_in + 0.3} 505n {vcm_in + 0.3} 507n {vcm_in - 0.3}
+ 605n {vcm_in - 0.3} 607n {vcm_in + 0.3} 705n {vcm_in + 0.3} 707n {vcm_in - 0.3}
+ 805n {vcm_in - 0.3} 807n {vcm_in + 0.3} 905n {vcm_in + 0.3} 907n {vcm_in - 0.3}
+ 1005n {vcm_in - 0.3} 1007n {vcm_in + 0.3} 1105n {vcm_in + 0.3} 1107n {vcm_in - 0.3}
+ 1205n {vcm_in - 0.3} 1207n {vcm_in + 0.3} 1505n {vcm_in + 0.3} 1507n {vcm_in - 0.3}
+ 1805n {vcm_in - 0.3} 1807n {vcm_in + 0.085} 1905n {vcm_in + 0.085} 1907n {vcm_in + 0.3}
+ 2205n {vcm_in + 0.3} 2207n {vcm_in - 0.085})
vinn inn_src 0 pwl(0 0 200n {vcm_in - 0.3} 305n {vcm_in - 0.3} 307n {vcm_in + 0.3}
+ 405n {vcm_in + 0.3} 407n {vcm_in - 0.3} 505n {vcm_in - 0.3} 507n {vcm_in + 0.3}
+ 605n {vcm_in + 0.3} 607n {vcm_in - 0.3} 705n {vcm_in - 0.3} 707n {vcm_in + 0.3}
+ 805n {vcm_in + 0.3} 807n {vcm_in - 0.3} 905n {vcm_in - 0.3} 907n {vcm_in + 0.3}
+ 1005n {vcm_in + 0.3} 1007n {vcm_in - 0.3} 1105n {vcm_in - 0.3} 1107n {vcm_in + 0.3}
+ 1205n {vcm_in + 0.3} 1207n {vcm_in - 0.3} 1505n {vcm_in - 0.3} 1507n {vcm_in + 0.3}
+ 1805n {vcm_in + 0.3} 1807n {vcm_in - 0.085} 1905n {vcm_in - 0.085} 1907n {vcm_in - 0.3}
+ 2205n {vcm_in - 0.3} 2207n {vcm_in + 0.085})
rinp inp_src vinp 50
rinn inn_src vinn 50

* CLOCK
* A measured conversion keeps CLK high for 250 ns. Its residue 50 ns after CLK rises is
* compared with the residue at the end of the long gain phase.
vclk clk_src 0 pwl(0 0 300n 0 300.15n {vdd} 350n {vdd} 350.15n 0 400n 0 400.15n {vdd} 450n {vdd}
+ 450.15n 0 500n 0 500.15n {vdd} 550n {vdd} 550.15n 0 600n 0 600.15n {vdd} 650n {vdd} 650.15n 0
+ 700n 0 700.15n {vdd} 750n {vdd} 750.15n 0 800n 0 800.15n {vdd} 850n {vdd} 850.15n 0 900n 0
+ 900.15n {vdd} 950n {vdd} 950.15n 0 1000n 0 1000.15n {vdd} 1050n {vdd} 1050.15n 0 1100n 0
+ 1100.15n {vdd} 1150n {vdd} 1150.15n 0 1200n 0 1200.15n {vdd} 1450n {vdd} 1450.15n 0 1500n 0
+ 1500.15n {vdd} 1750n {vdd} 1750.15n 0 1800n 0 1800.15n {vdd} 1850n {vdd} 1850.15n 0 1900n 0
+ 1900.15n {vdd} 2150n {vdd} 2150.15n 0 2200n 0 2200.15n {vdd} 2250n {vdd} 2250.15n 0 2300n 0
+ 2300.15n {vdd} 2550n {vdd} 2550.15n 0)
rclk clk_src clk 50

xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss clock_gen
xdelay p2 p2d trim0 trim1 trim2 trim3 ibd vdd vss delay_cell
xbias ibias ib1 ib2 ib3 ib4 ib5 ib6 ibd vdd vss bias
xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 vss ref_ladder
xladder1 vrefp vrefn s1tap3 s1tap5 vss stage1_ladder
xs1 vinp vinn o1p o1n d1h d1hb d1l d1lb vrefp vrefn vcm s1tap3 s1tap5 ib1 p1 p1b p1e p2 p2b p2e p2eb p2d vdd vss stage1
xs2 o1p o1n o2p o2n d2h d2hb d2l d2lb vrefp vrefn vcm tap3 tap5 ib2 p2 p2b p2e p2eb p1 p1b vdd vss stage_backend

.csparam clk_edge={0.5*vdd}
.csparam p2d_start={0.2*vdd}
.save v(clk) v(o1p) v(o1n) v(p2d) v(d1h) v(d1l) v(vinp) v(vinn) v(vcm) v(code)
.tran 1n 2600n uic

.control
run
let residue = v(o1p) - v(o1n)
let held = v(o1p) - v(o1n)
let input = v(vinp) - v(vinn)
let out_cm = (v(o1p) + v(o1n))/2 - v(vcm)
meas tran trim_code find v(code) at=100n

* MEASURED CONVERSIONS
* Rise and fall counts of CLK, with the decisions that each input must give
compose counts values 10 11 13 15
compose expect_h values 0 1 1 0
compose expect_l values 0 1 1 0
let error_mv = 0
let decision_errors = 0
let held_error_pct = 0
let cm_gain_mv = 0
let cm_hold_mv = 0
let cm_track_mv = 0
let k = 0
while k < 4
  let n = counts[k]
  meas tran t_sample when v(clk)=$&clk_edge rise=$&n
  meas tran t_final when v(clk)=$&clk_edge fall=$&n
  meas tran t_latch when v(p2d)=$&p2d_start rise=$&n
  let t_end = t_sample + 50n
  let t_track = t_sample - 2n
  meas tran residue_end find residue at=$&t_end
  meas tran residue_final find residue at=$&t_final
  meas tran d1h_end find v(d1h) at=$&t_end
  meas tran d1l_end find v(d1l) at=$&t_end
  meas tran held_latch find held at=$&t_latch
  meas tran input_sampled find input at=$&t_sample
  meas tran cm_hold find out_cm at=$&t_latch
  meas tran cm_gain find out_cm at=$&t_end
  meas tran cm_track find out_cm at=$&t_track
  let step_error = abs(residue_end - residue_final) * 1000
  let held_error = 100 * (held_latch / input_sampled - 1)
  let d1h_bit = d1h_end gt clk_edge
  let d1l_bit = d1l_end gt clk_edge
  echo "input $&input_sampled V: residue $&residue_end V, error $&step_error mV, held error $&held_error %, D1H $&d1h_bit, D1L $&d1l_bit"
  if d1h_bit ne expect_h[k] or d1l_bit ne expect_l[k]
    let decision_errors = decision_errors + 1
  end
  if step_error gt error_mv
    let error_mv = step_error
  end
  if abs(held_error) gt abs(held_error_pct)
    let held_error_pct = held_error
  end
  if abs(cm_gain) * 1000 gt abs(cm_gain_mv)
    let cm_gain_mv = cm_gain * 1000
  end
  if abs(cm_hold) * 1000 gt abs(cm_hold_mv)
    let cm_hold_mv = cm_hold * 1000
  end
  if abs(cm_track) * 1000 gt abs(cm_track_mv)
    let cm_track_mv = cm_track * 1000
  end
  let k = k + 1
end

* A wrong decision means that the step was not the one intended, so the figure is made to fail.
if decision_errors gt 0
  let error_mv = 1000
end
print trim_code decision_errors
print error_mv
print held_error_pct cm_gain_mv cm_track_mv cm_hold_mv
rusage all
.endc
.end
