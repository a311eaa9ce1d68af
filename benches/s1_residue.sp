* s1_residue: stage-1 residue, held output and sub-ADC timing over a staircase of input levels
@INCLUDES@
.param vdd=@VDD@

* SUPPLIES, REFERENCES AND TRIM
vvdd vdd 0 {vdd}
vvss vss 0 0
vrefp vrefp 0 1.1
vrefn vrefn 0 0.5
vcm vcm 0 0.8
iibias vdd ibias 20u
@TRIM@

* CLOCK
vclk clk_src 0 pulse(0 {vdd} @FIRST_RISE@ 150p 150p @HIGH@ @PERIOD@)
rclk clk_src clk 50

* INPUT
* One DC level for each sample, stepped early in the track phase before it.
vinp inp_src 0 pwl(@INP@)
vinn inn_src 0 pwl(@INN@)
rinp inp_src vinp 50
rinn inn_src vinn 50

* STAGE 1 WITH STAGE 2 AS ITS LOAD
xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss clock_gen
xdelay p2 p2d trim0 trim1 trim2 trim3 ibd vdd vss delay_cell
xbias ibias ib1 ib2 ib3 ib4 ib5 ib6 ibd vdd vss bias
xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 vss ref_ladder
xladder1 vrefp vrefn s1tap3 s1tap5 vss stage1_ladder
xs1 vinp vinn o1p o1n d1h d1hb d1l d1lb vrefp vrefn vcm s1tap3 s1tap5 ib1 p1 p1b p1e p2 p2b p2e p2eb p2d vdd vss stage1
xs2 o1p o1n o2p o2n d2h d2hb d2l d2lb vrefp vrefn vcm tap3 tap5 ib2 p2 p2b p2e p2eb p1 p1b vdd vss stage_backend

* PRESETS
* The operating point is taken in the track phase, before the first sample. Stage 1's CMFB
* capacitors and bootstrap capacitors have no DC path there, and stage 2 is in its gain phase,
* where its summing nodes and CMFB node float, so all of them are preset. Stage 1's CMFB start
* is corrected in the control block as in subadc_threshold.sp. Stage 2's CMFB node starts at its
* bias voltage and settles about 18 mV higher within a few periods (tt). Stage 2 only loads
* stage 1 here, and the first sample, which sees that start, is only compared with the last one.
.param cmfb_start=0.7177 out_start=0.8015 stage2_cmfb=0.72
.ic v(@CMFB@)={cmfb_start} v(o1p)={out_start} v(o1n)={out_start}
.ic v(@BOOTP_TOP@)={0.8 + @FIRST_LEVEL@/2 + 0.9*vdd} v(@BOOTP_GATE@)={0.8 + @FIRST_LEVEL@/2 + 0.9*vdd}
.ic v(@BOOTN_TOP@)={0.8 - @FIRST_LEVEL@/2 + 0.9*vdd} v(@BOOTN_GATE@)={0.8 - @FIRST_LEVEL@/2 + 0.9*vdd}
.ic v(xs2.xota.vcmfb)={stage2_cmfb} v(xs2.vgp)=0.8 v(xs2.vgn)=0.8 v(o2p)=0.8 v(o2n)=0.8

* KLU and device bypass, as in subadc_threshold.sp.
.option klu bypass=1
.csparam cmfb_start={cmfb_start} out_start={out_start}
.save v(clk) v(p2) v(p2d) v(vinp) v(vinn) v(o1p) v(o1n) v(d1h) v(d1l) v(xs1.vh) v(xs1.vl) v(ib1) v(ib2)

.control
* CMFB START
* Two short runs in the track phase move the preset to where ota1's loop settles, with the
* factors that subadc_threshold.sp derives for the same amplifier.
repeat 2
  tran 1n 30n
  let out_cm = (v(o1p) + v(o1n))/2
  meas tran start_cm find out_cm at=30n
  meas tran start_bias find v(ib1) at=30n
  meas tran start_bias2 find v(ib2) at=30n
  let cmfb_next = cmfb_start + (start_cm - out_start)/2.33
  let out_next = cmfb_next - (start_bias - 0.8 - 1.8m)
  alterparam cmfb_start = $&cmfb_next
  alterparam out_start = $&out_next
  alterparam stage2_cmfb = $&start_bias2
  reset
end

* STAIRCASE
tran 1n @STOP@ 0 10n
set wr_singlescale
set wr_vecnames
wrdata @TABLE@ v(clk) v(p2) v(p2d) v(vinp)-v(vinn) v(o1p)-v(o1n) (v(o1p)+v(o1n))/2 v(d1h) v(d1l) v(xs1.vh) v(xs1.vl)
rusage all
.endc
.end
