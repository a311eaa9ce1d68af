Stage-1 sub-ADC thresholds, searched through the whole first stage
.include build/xschem/clock_gen.spice
.include build/xschem/delay_cell.spice
.include build/xschem/bias.spice
.include build/xschem/ref_ladder.spice
.include build/xschem/stage1_ladder.spice
.include build/xschem/comparator.spice
.include build/xschem/dac_logic.spice
.include build/xschem/mdac2.spice
.include build/xschem/boot_switch.spice
.include build/xschem/mdac1.spice
.include build/xschem/ota1.spice
.include spice/stage1.spice
.include spice/flash2.spice
.param vdd=1.8

* SEARCH PLAN
* Seven decisions over 128 mV leave each threshold in a bracket of 1 mV.
.param period=100n first_rise=40n steps=7
.param span=128m upper_start=150m lower_start=-150m
.param hold_cap=1n window=5n
.param upper_begin={first_rise + 51n}
.param upper_end={first_rise + (steps - 2)*period + 60n}
.param lower_begin={first_rise + steps*period + 51n}
.param lower_end={first_rise + (2*steps - 2)*period + 60n}
.param handover={first_rise + (steps - 1)*period + 58n}
.param stop={first_rise + (2*steps - 1)*period + 60n}

* SUPPLIES AND REFERENCES
vvdd vdd 0 {vdd}
vvss vss 0 0
vrefp vrefp 0 1.1
vrefn vrefn 0 0.5
vcm vcm 0 0.8
iibias vdd ibias 20u
vtrim3 trim3 0 {vdd}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0

* CLOCK
vclk clk_src 0 pulse(0 {vdd} {first_rise} 150p 150p 49.85n {period})
rclk clk_src clk 50

* STAGE 1 ON ITS OWN STRING
xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss clock_gen
xdelay p2 p2d trim0 trim1 trim2 trim3 ibd vdd vss delay_cell
xbias ibias ib1 ib2 ib3 ib4 ib5 ib6 ibd vdd vss bias
xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 vss ref_ladder
xladder1 vrefp vrefn s1tap3 s1tap5 vss stage1_ladder
xs1 vinp vinn o1p o1n d1h d1hb d1l d1lb vrefp vrefn vcm s1tap3 s1tap5 ib1 p1 p1b p1e p2 p2b p2e p2eb p2d vdd vss stage1

* STAGE 2 INPUT
* Stage 2's MDAC is held in its sampling phase, with its amplifier's output at VCM as in reset,
* and its two comparators run on their own clock. Against a whole stage_backend this moves the
* nominal thresholds by less than 0.3 mV, for about two thirds of the CPU time. Without the two
* comparators they move by 1.4 mV.
xmdac2 o1p o1n s2gp s2gn vcm vcm vrefp vrefn vcm vss vdd vss vdd vss vdd vss vdd vss vdd vdd vss mdac2
xcmp2hi o1p o1n tap5 tap3 p2eb d2h d2hb v2h vdd vss comparator
xcmp2lo o1p o1n tap3 tap5 p2eb d2l d2lb v2l vdd vss comparator

* LATER COMPARATOR GROUPS
* Stages 3 to 6 and the flash as comparators alone, clocked as in adc_core: stages 3 and 5 and
* the flash latch on P1EB as CLK rises, 7 to 13 ns before stage 1's P2D, and stages 4 and 6 with
* stage 2 on P2EB. In this search their stages' inputs lie near zero, as stage 2's residue does,
* so each group sees 30 mV of alternating sign from VCM through 1 kOhm in place of its stage's OTA.
vlatep latep 0 0.815
vlaten laten 0 0.785
rlate3p latep in3p 1k
rlate3n laten in3n 1k
rlate4p laten in4p 1k
rlate4n latep in4n 1k
rlate5p latep in5p 1k
rlate5n laten in5n 1k
rlate6p laten in6p 1k
rlate6n latep in6n 1k
rlatefp latep infp 1k
rlatefn laten infn 1k
xcmp3hi in3p in3n tap5 tap3 p1eb d3h d3hb v3h vdd vss comparator
xcmp3lo in3p in3n tap3 tap5 p1eb d3l d3lb v3l vdd vss comparator
xcmp4hi in4p in4n tap5 tap3 p2eb d4h d4hb v4h vdd vss comparator
xcmp4lo in4p in4n tap3 tap5 p2eb d4l d4lb v4l vdd vss comparator
xcmp5hi in5p in5n tap5 tap3 p1eb d5h d5hb v5h vdd vss comparator
xcmp5lo in5p in5n tap3 tap5 p1eb d5l d5lb v5l vdd vss comparator
xcmp6hi in6p in6n tap5 tap3 p2eb d6h d6hb v6h vdd vss comparator
xcmp6lo in6p in6n tap3 tap5 p2eb d6l d6lb v6l vdd vss comparator
xflash infp infn f1 f2 f3 tap2 tap4 tap6 p1eb vdd vss flash2

* WIRE ESTIMATES
* The clock trunks of adc_core
cwp1 p1 vss 60f
cwp1b p1b vss 60f
cwp2 p2 vss 60f
cwp2b p2b vss 60f
cwp1e p1e vss 40f
cwp1eb p1eb vss 40f
cwp2e p2e vss 40f
cwp2eb p2eb vss 40f
cwp2d p2d vss 10f

* INPUT
binp inp_src 0 v = 0.8 + 0.5*v(input)
binn inn_src 0 v = 0.8 - 0.5*v(input)
rinp inp_src vinp 50
rinn inn_src vinn 50

* SEARCH STATE
* Each search keeps its next input on an ideal capacitor. Early in every track phase a current
* pulse moves it by half the previous move, down after a high decision and up after a low one.
* The decision is the one that the comparator latched in the gain phase just ended and still holds.
vgate gate 0 pulse(0 1 {upper_begin + 0.5n} 0.5n 0.5n {window - 0.5n} {period})
vswap swap 0 pwl(0 0 {handover} 0 {handover + 2n} 1)
cupper upper 0 {hold_cap}
clower lower 0 {hold_cap}
bupper 0 upper i = {hold_cap*span/(4*window)} * v(gate) * (time < {upper_end})
+ * (v(d1h) > {vdd/2} ? -1 : 1) * pow(0.5, floor((time - {upper_begin})/{period}))
blower 0 lower i = {hold_cap*span/(4*window)} * v(gate) * (time > {lower_begin}) * (time < {lower_end})
+ * (v(d1l) > {vdd/2} ? -1 : 1) * pow(0.5, floor((time - {lower_begin})/{period}))
binput input 0 v = v(upper) + (v(lower) - v(upper))*v(swap)

* PRESETS
* The operating point is taken in the track phase, 40 ns before the first sample. The CMFB
* capacitors and the bootstrap capacitors of stage 1 have no DC path there, so they are preset.
* The CMFB capacitor is set through both of its plates, because ota1's common-mode gain makes its
* output a poor function of either plate alone. The values are those of the settled stage at tt,
* and the control block corrects them for the sample and corner before the search.
.param cmfb_start=0.7177 out_start=0.8015
.ic v(upper)={upper_start} v(lower)={lower_start}
.ic v(xs1.xota.vcmfb)={cmfb_start} v(o1p)={out_start} v(o1n)={out_start}
.ic v(xs1.xbootp.top)={0.8 + upper_start/2 + 0.9*vdd} v(xs1.xbootp.gate)={0.8 + upper_start/2 + 0.9*vdd}
.ic v(xs1.xbootn.top)={0.8 - upper_start/2 + 0.9*vdd} v(xs1.xbootn.gate)={0.8 - upper_start/2 + 0.9*vdd}

* KLU halves the CPU time of this circuit against the default solver. Device bypass, which keeps a
* device's last evaluation while its terminal voltages move less than the tolerances, saves
* another quarter and moves no threshold of the 30 samples by more than 0.01 mV.
.option klu bypass=1
.csparam period={period} first_rise={first_rise} steps={steps} stop={stop}
.csparam decide={vdd/2} vref=0.6 upper_ideal=150m lower_ideal=-150m resolution={span/pow(2, steps)}
.csparam cmfb_start={cmfb_start} out_start={out_start}
.save v(vinp) v(vinn) v(o1p) v(o1n) v(d1h) v(d1l) v(ib1)

.control
* CMFB START
* Mismatch and the corner move the balance of ota1's CMFB by tens of millivolts. A short run in
* the track phase shows the miss at the output, about 2.33 times larger, because the gates on the
* CMFB node carry 1.24 to 1.42 times the capacitance of its capacitors. Two rounds leave a miss
* under 0.2 mV. The voltage across the capacitors settles to the bias of ota1 less VCM, less 1.8 mV.
repeat 2
  tran 1n 30n
  let out_cm = (v(o1p) + v(o1n))/2
  meas tran start_cm find out_cm at=30n
  meas tran start_bias find v(ib1) at=30n
  let cmfb_next = cmfb_start + (start_cm - out_start)/2.33
  let out_next = cmfb_next - (start_bias - 0.8 - 1.8m)
  alterparam cmfb_start = $&cmfb_next
  alterparam out_start = $&out_next
  reset
end

* SEARCH
* Steps longer than 1 ns are allowed where nothing switches.
tran 1n $&stop 0 10n
let vin = v(vinp) - v(vinn)
let residue = v(o1p) - v(o1n)

* STEPS
* Every step must show a DAC step in its own residue, which needs both comparators valid in that
* gain phase. Without it the residue stays at the held input, at least 86 mV from that of any code.
* Comparisons are written gt and lt, since > would redirect the output of let.
let count = 2*steps
let inputs = vector(count)
let decisions = vector(count)
let void_upper = 0
let void_lower = 0
let k = 0
while k lt count
  let t_sample = first_rise + k*period
  let t_input = t_sample - 5n
  let t_end = t_sample + 50n
  let t_read = t_sample + 54.5n
  let step_input = 1e9
  let step_residue = 1e9
  let step_high = 1e9
  let step_low = 1e9
  meas tran step_input find vin at=$&t_input
  meas tran step_residue find residue at=$&t_end
  meas tran step_high find v(d1h) at=$&t_read
  meas tran step_low find v(d1l) at=$&t_read
  let high = step_high gt decide
  let low = step_low gt decide
  let expected = 2*step_input - vref*(high + low - 1)
  let bad = abs(step_residue - expected) gt 50m
  let bad = bad + (abs(step_high - decide) lt 0.8*decide) + (abs(step_low - decide) lt 0.8*decide)
  if k lt steps
    let decisions[k] = high
    let void_upper = void_upper + bad + (low eq 0)
  else
    let decisions[k] = low
    let void_lower = void_lower + bad + (high eq 1)
  end
  let inputs[k] = step_input
  let k = k + 1
end

* BRACKETS
let above = unitvec(2)*1e9
let below = -unitvec(2)*1e9
let k = 0
while k lt count
  let side = floor(k/steps)
  if decisions[k] eq 1
    let above[side] = min(above[side], inputs[k])
  else
    let below[side] = max(below[side], inputs[k])
  end
  let k = k + 1
end
let width = above - below
let upper_width_mv = 1000*width[0]
let lower_width_mv = 1000*width[1]
print void_upper void_lower upper_width_mv lower_width_mv

* ERRORS
* A search with a void step or without a closed bracket reports an error of 10 V.
let upper_error_mv = 1000*((above[0] + below[0])/2 - upper_ideal)
let lower_error_mv = 1000*((above[1] + below[1])/2 - lower_ideal)
if void_upper gt 0 or width[0] le 0 or width[0] gt 1.5*resolution
  let upper_error_mv = 1e4
end
if void_lower gt 0 or width[1] le 0 or width[1] gt 1.5*resolution
  let lower_error_mv = 1e4
end
print upper_error_mv lower_error_mv
rusage all
.endc
.end
