* stage1_gain: stage-1 gain at the edges of the residue swing, against its gain at +-0.1 V
.include build/xschem/clock_gen.spice
.include build/xschem/bias.spice
.include build/xschem/ref_ladder.spice
.include build/xschem/comparator.spice
.include build/xschem/dac_logic.spice
.include build/xschem/ota2.spice
.include build/xschem/mdac2.spice
.include build/xschem/boot_switch.spice
.include build/xschem/mdac1.spice
.include build/xschem/ota1.spice
.include spice/stage_backend.spice
.param vdd=1.8 vcm_in=0.8
* The gain is read to hundredths of a percent from residues 0.2 V apart. At the project's reltol of
* 1e-4 these scattered by 0.1 to 0.3 mV from run to run, so this deck tightens it.
.options reltol=1e-5

* SUPPLIES AND REFERENCES
vvdd vdd 0 pwl(0 0 200n {vdd})
vvss vss 0 0
vrefp vrefp 0 pwl(0 0 200n 1.1)
vrefn vrefn 0 pwl(0 0 200n 0.5)
vcm vcm 0 pwl(0 0 200n 0.8)
iibias vdd ibias pwl(0 0 200n 20u)

* CLOCK
vclk clk_src 0 pulse(0 {vdd} 300n 150p 150p 49.85n 100n)
rclk clk_src clk 50

* INPUT
* Ten mid-scale conversions let the CMFB settle from power-up. Then, for each decision D = +1
* and D = -1, come residues of +-0.1 V (inputs 0.35 and 0.25 V from the DAC level), 0.6 V and
* 0.72 V, first with the input common mode at VCM and then 0.1 V above and below it, without
* the 0.6 V point. Each level is set early in the gain phase before its own track phase.
vinp inp_src 0 pwl(0 0 200n {vcm_in} 1205n {vcm_in} 1207n {vcm_in + 0.175} 1305n {vcm_in + 0.175}
+ 1307n {vcm_in + 0.125} 1405n {vcm_in + 0.125} 1407n {vcm_in + 0.3} 1505n {vcm_in + 0.3}
+ 1507n {vcm_in + 0.33} 1605n {vcm_in + 0.33} 1607n {vcm_in - 0.175} 1705n {vcm_in - 0.175}
+ 1707n {vcm_in - 0.125} 1805n {vcm_in - 0.125} 1807n {vcm_in - 0.3} 1905n {vcm_in - 0.3}
+ 1907n {vcm_in - 0.33} 2005n {vcm_in - 0.33} 2007n {vcm_in + 0.1 + 0.175}
+ 2105n {vcm_in + 0.1 + 0.175} 2107n {vcm_in + 0.1 + 0.125} 2205n {vcm_in + 0.1 + 0.125}
+ 2207n {vcm_in + 0.1 + 0.33} 2305n {vcm_in + 0.1 + 0.33} 2307n {vcm_in + 0.1 - 0.175}
+ 2405n {vcm_in + 0.1 - 0.175} 2407n {vcm_in + 0.1 - 0.125} 2505n {vcm_in + 0.1 - 0.125}
+ 2507n {vcm_in + 0.1 - 0.33} 2605n {vcm_in + 0.1 - 0.33} 2607n {vcm_in - 0.1 + 0.175}
+ 2705n {vcm_in - 0.1 + 0.175} 2707n {vcm_in - 0.1 + 0.125} 2805n {vcm_in - 0.1 + 0.125}
+ 2807n {vcm_in - 0.1 + 0.33} 2905n {vcm_in - 0.1 + 0.33} 2907n {vcm_in - 0.1 - 0.175}
+ 3005n {vcm_in - 0.1 - 0.175} 3007n {vcm_in - 0.1 - 0.125} 3105n {vcm_in - 0.1 - 0.125}
+ 3107n {vcm_in - 0.1 - 0.33})
vinn inn_src 0 pwl(0 0 200n {vcm_in} 1205n {vcm_in} 1207n {vcm_in - 0.175} 1305n {vcm_in - 0.175}
+ 1307n {vcm_in - 0.125} 1405n {vcm_in - 0.125} 1407n {vcm_in - 0.3} 1505n {vcm_in - 0.3}
+ 1507n {vcm_in - 0.33} 1605n {vcm_in - 0.33} 1607n {vcm_in + 0.175} 1705n {vcm_in + 0.175}
+ 1707n {vcm_in + 0.125} 1805n {vcm_in + 0.125} 1807n {vcm_in + 0.3} 1905n {vcm_in + 0.3}
+ 1907n {vcm_in + 0.33} 2005n {vcm_in + 0.33} 2007n {vcm_in + 0.1 - 0.175}
+ 2105n {vcm_in + 0.1 - 0.175} 2107n {vcm_in + 0.1 - 0.125} 2205n {vcm_in + 0.1 - 0.125}
+ 2207n {vcm_in + 0.1 - 0.33} 2305n {vcm_in + 0.1 - 0.33} 2307n {vcm_in + 0.1 + 0.175}
+ 2405n {vcm_in + 0.1 + 0.175} 2407n {vcm_in + 0.1 + 0.125} 2505n {vcm_in + 0.1 + 0.125}
+ 2507n {vcm_in + 0.1 + 0.33} 2605n {vcm_in + 0.1 + 0.33} 2607n {vcm_in - 0.1 - 0.175}
+ 2705n {vcm_in - 0.1 - 0.175} 2707n {vcm_in - 0.1 - 0.125} 2805n {vcm_in - 0.1 - 0.125}
+ 2807n {vcm_in - 0.1 - 0.33} 2905n {vcm_in - 0.1 - 0.33} 2907n {vcm_in - 0.1 + 0.175}
+ 3005n {vcm_in - 0.1 + 0.175} 3007n {vcm_in - 0.1 + 0.125} 3105n {vcm_in - 0.1 + 0.125}
+ 3107n {vcm_in - 0.1 + 0.33})
rinp inp_src vinp 50
rinn inn_src vinn 50

* DAC SELECTION
* In place of the comparators, the bench sets dac_logic's decision in each track phase and raises
* both valid inputs 10 ns into the gain phase, about when the comparators do after the delayed
* phase. dac_logic then releases the DAC as P2 falls, after the residue is read. A DAC released as
* CLK falls would disturb the residue at the instant it is read.
vhi hi_src 0 pwl(0 0 1255n 0 1255.15n {vdd} 1655n {vdd} 1655.15n 0 2055n 0 2055.15n {vdd}
+ 2355n {vdd} 2355.15n 0 2655n 0 2655.15n {vdd} 2955n {vdd} 2955.15n 0)
vhib hib_src 0 pwl(0 0 200n {vdd} 1255n {vdd} 1255.15n 0 1655n 0 1655.15n {vdd} 2055n {vdd}
+ 2055.15n 0 2355n 0 2355.15n {vdd} 2655n {vdd} 2655.15n 0 2955n 0 2955.15n {vdd})
vlo lo_src 0 pwl(0 0 200n {vdd} 1655n {vdd} 1655.15n 0 2055n 0 2055.15n {vdd} 2355n {vdd}
+ 2355.15n 0 2655n 0 2655.15n {vdd} 2955n {vdd} 2955.15n 0)
vlob lob_src 0 pwl(0 0 1655n 0 1655.15n {vdd} 2055n {vdd} 2055.15n 0 2355n 0 2355.15n {vdd}
+ 2655n {vdd} 2655.15n 0 2955n 0 2955.15n {vdd})
vvalid valid_src 0 pulse(0 {vdd} 310n 150p 150p 44.85n 100n)
rhi hi_src hi 200
rhib hib_src hib 200
rlo lo_src lo 200
rlob lob_src lob 200
rvalid valid_src valid 200
xdac hi hib lo lob valid valid p2 a ab b bb m vdd vss dac_logic

* STAGE 1 WITHOUT ITS COMPARATORS, AND STAGE 2
xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss clock_gen
xbias ibias ib1 ib2 ib3 ib4 ib5 ib6 ibd vdd vss bias
xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 vss ref_ladder
xbootp vinp tpp t1p p1 p1b vdd vss boot_switch
xbootn vinn tpn t1n p1 p1b vdd vss boot_switch
xmdac tpp tpn t1p t1n vgp vgn o1p o1n vrefp vrefn vcm a ab b bb m p1e p2 p2b vdd vss mdac1
xota vgn vgp o1p o1n vcm ib1 p1 p1b p2 p2b p2e p2eb vdd vss ota1
xs2 o1p o1n o2p o2n d2h d2hb d2l d2lb vrefp vrefn vcm tap3 tap5 ib2 p2 p2b p2e p2eb p1 p1b vdd vss stage_backend

* SATURATION MARGINS
* Each device class of ota1 has a replica here whose terminals copy the node voltages of the
* original, so its vdsat is read even where ota1 is extracted and its devices are renumbered.
* The replicas draw their current from the copying sources and load nothing in ota1.
xr_m1 d_m1 g_m1 0 b_m1 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
ed_m1 d_m1 0 vol='v(xota.fn) - v(xota.tail)'
eg_m1 g_m1 0 vol='v(vgn) - v(xota.tail)'
eb_m1 b_m1 0 vol='-v(xota.tail)'
xr_m2 d_m2 g_m2 0 b_m2 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.3 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
ed_m2 d_m2 0 vol='v(xota.fp) - v(xota.tail)'
eg_m2 g_m2 0 vol='v(vgp) - v(xota.tail)'
eb_m2 b_m2 0 vol='-v(xota.tail)'
xr_tail d_tail g_tail 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ed_tail d_tail 0 vol='v(xota.tail)'
eg_tail g_tail 0 vol='v(ib1)'
xr_mpsp d_mpsp g_mpsp 0 0 sky130_fd_pr__pfet_01v8 w=7.8 l=0.5 nf=1 ad=2.262 as=2.262 pd=16.18 ps=16.18
ed_mpsp d_mpsp 0 vol='v(xota.fp) - v(vdd)'
eg_mpsp g_mpsp 0 vol='v(xota.vbp) - v(vdd)'
xr_mpsn d_mpsn g_mpsn 0 0 sky130_fd_pr__pfet_01v8 w=7.8 l=0.5 nf=1 ad=2.262 as=2.262 pd=16.18 ps=16.18
ed_mpsn d_mpsn 0 vol='v(xota.fn) - v(vdd)'
eg_mpsn g_mpsn 0 vol='v(xota.vbp) - v(vdd)'
xr_mpcp d_mpcp g_mpcp 0 b_mpcp sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
ed_mpcp d_mpcp 0 vol='v(o1p) - v(xota.fp)'
eg_mpcp g_mpcp 0 vol='v(xota.vcp) - v(xota.fp)'
eb_mpcp b_mpcp 0 vol='v(vdd) - v(xota.fp)'
xr_mpcn d_mpcn g_mpcn 0 b_mpcn sky130_fd_pr__pfet_01v8 w=7 l=0.5 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
ed_mpcn d_mpcn 0 vol='v(o1n) - v(xota.fn)'
eg_mpcn g_mpcn 0 vol='v(xota.vcp) - v(xota.fn)'
eb_mpcn b_mpcn 0 vol='v(vdd) - v(xota.fn)'
xr_mncp d_mncp g_mncp 0 b_mncp sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
ed_mncp d_mncp 0 vol='v(o1p) - v(xota.sp)'
eg_mncp g_mncp 0 vol='v(xota.vcn) - v(xota.sp)'
eb_mncp b_mncp 0 vol='-v(xota.sp)'
xr_mncn d_mncn g_mncn 0 b_mncn sky130_fd_pr__nfet_01v8 w=6 l=1 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
ed_mncn d_mncn 0 vol='v(o1n) - v(xota.sn)'
eg_mncn g_mncn 0 vol='v(xota.vcn) - v(xota.sn)'
eb_mncn b_mncn 0 vol='-v(xota.sn)'
xr_mnsp d_mnsp g_mnsp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ed_mnsp d_mnsp 0 vol='v(xota.sp)'
eg_mnsp g_mnsp 0 vol='v(xota.vcmfb)'
xr_mnsn d_mnsn g_mnsn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ed_mnsn d_mnsn 0 vol='v(xota.sn)'
eg_mnsn g_mnsn 0 vol='v(xota.vcmfb)'
xr_mnsp0 d_mnsp0 g_mnsp0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ed_mnsp0 d_mnsp0 0 vol='v(xota.sp)'
eg_mnsp0 g_mnsp0 0 vol='v(ib1)'
xr_mnsn0 d_mnsn0 g_mnsn0 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ed_mnsn0 d_mnsn0 0 vol='v(xota.sn)'
eg_mnsn0 g_mnsn0 0 vol='v(ib1)'
xr_mb1 d_mb1 g_mb1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ed_mb1 d_mb1 0 vol='v(xota.vbp)'
eg_mb1 g_mb1 0 vol='v(ib1)'
xr_mb2 d_mb2 g_mb2 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ed_mb2 d_mb2 0 vol='v(xota.vcp)'
eg_mb2 g_mb2 0 vol='v(ib1)'
xr_mbp1 d_mbp1 g_mbp1 0 0 sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
ed_mbp1 d_mbp1 0 vol='v(xota.xbp) - v(vdd)'
eg_mbp1 g_mbp1 0 vol='v(xota.vbp) - v(vdd)'
xr_mbp1c d_mbp1c g_mbp1c 0 b_mbp1c sky130_fd_pr__pfet_01v8 w=4.665 l=0.5 nf=1 ad=1.353 as=1.353 pd=9.91 ps=9.91
ed_mbp1c d_mbp1c 0 vol='v(xota.vbp) - v(xota.xbp)'
eg_mbp1c g_mbp1c 0 vol='v(xota.vcp) - v(xota.xbp)'
eb_mbp1c b_mbp1c 0 vol='v(vdd) - v(xota.xbp)'
xr_mbp3 d_mbp3 g_mbp3 0 0 sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
ed_mbp3 d_mbp3 0 vol='v(xota.xbn) - v(vdd)'
eg_mbp3 g_mbp3 0 vol='v(xota.vbp) - v(vdd)'
xr_mbp3c d_mbp3c g_mbp3c 0 b_mbp3c sky130_fd_pr__pfet_01v8 w=4.665 l=0.5 nf=1 ad=1.353 as=1.353 pd=9.91 ps=9.91
ed_mbp3c d_mbp3c 0 vol='v(xota.vcn) - v(xota.xbn)'
eg_mbp3c g_mbp3c 0 vol='v(xota.vcp) - v(xota.xbn)'
eb_mbp3c b_mbp3c 0 vol='v(vdd) - v(xota.xbn)'

.csparam clk_edge={0.5*vdd}
.save v(clk) v(o1p) v(o1n) v(vinp) v(vinn) v(vcm)
.save v(d_m1) v(d_m2) v(d_tail) v(d_mpsp) v(d_mpsn) v(d_mpcp) v(d_mpcn) v(d_mncp) v(d_mncn) v(d_mnsp)
.save v(d_mnsn) v(d_mnsp0) v(d_mnsn0) v(d_mb1) v(d_mb2) v(d_mbp1) v(d_mbp1c) v(d_mbp3) v(d_mbp3c)
.save @m.xr_m1.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xr_m2.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.xr_tail.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xr_mpsp.msky130_fd_pr__pfet_01v8[vdsat] @m.xr_mpsn.msky130_fd_pr__pfet_01v8[vdsat] @m.xr_mpcp.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xr_mpcn.msky130_fd_pr__pfet_01v8[vdsat] @m.xr_mncp.msky130_fd_pr__nfet_01v8[vdsat] @m.xr_mncn.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xr_mnsp.msky130_fd_pr__nfet_01v8[vdsat] @m.xr_mnsn.msky130_fd_pr__nfet_01v8[vdsat] @m.xr_mnsp0.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xr_mnsn0.msky130_fd_pr__nfet_01v8[vdsat] @m.xr_mb1.msky130_fd_pr__nfet_01v8[vdsat] @m.xr_mb2.msky130_fd_pr__nfet_01v8[vdsat]
.save @m.xr_mbp1.msky130_fd_pr__pfet_01v8[vdsat] @m.xr_mbp1c.msky130_fd_pr__pfet_01v8[vdsat] @m.xr_mbp3.msky130_fd_pr__pfet_01v8[vdsat]
.save @m.xr_mbp3c.msky130_fd_pr__pfet_01v8[vdsat]
.tran 1n 3260n uic

.control
run
let residue = v(o1p) - v(o1n)
let input = v(vinp) - v(vinn)
let out_cm = (v(o1p) + v(o1n))/2 - v(vcm)
let margin_m1 = v(d_m1) - abs(@m.xr_m1.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin_m2 = v(d_m2) - abs(@m.xr_m2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
let margin_tail = v(d_tail) - abs(@m.xr_tail.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mpsp = -v(d_mpsp) - abs(@m.xr_mpsp.msky130_fd_pr__pfet_01v8[vdsat])
let margin_mpsn = -v(d_mpsn) - abs(@m.xr_mpsn.msky130_fd_pr__pfet_01v8[vdsat])
let margin_mpcp = -v(d_mpcp) - abs(@m.xr_mpcp.msky130_fd_pr__pfet_01v8[vdsat])
let margin_mpcn = -v(d_mpcn) - abs(@m.xr_mpcn.msky130_fd_pr__pfet_01v8[vdsat])
let margin_mncp = v(d_mncp) - abs(@m.xr_mncp.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mncn = v(d_mncn) - abs(@m.xr_mncn.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mnsp = v(d_mnsp) - abs(@m.xr_mnsp.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mnsn = v(d_mnsn) - abs(@m.xr_mnsn.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mnsp0 = v(d_mnsp0) - abs(@m.xr_mnsp0.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mnsn0 = v(d_mnsn0) - abs(@m.xr_mnsn0.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mb1 = v(d_mb1) - abs(@m.xr_mb1.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mb2 = v(d_mb2) - abs(@m.xr_mb2.msky130_fd_pr__nfet_01v8[vdsat])
let margin_mbp1 = -v(d_mbp1) - abs(@m.xr_mbp1.msky130_fd_pr__pfet_01v8[vdsat])
let margin_mbp1c = -v(d_mbp1c) - abs(@m.xr_mbp1c.msky130_fd_pr__pfet_01v8[vdsat])
let margin_mbp3 = -v(d_mbp3) - abs(@m.xr_mbp3.msky130_fd_pr__pfet_01v8[vdsat])
let margin_mbp3c = -v(d_mbp3c) - abs(@m.xr_mbp3c.msky130_fd_pr__pfet_01v8[vdsat])

* EACH CONVERSION
let res = vector(30)
let vin = vector(30)
let worst = vector(30)
let k = 0
while k < 30
  let n = k + 1
  meas tran t_sample when v(clk)=$&clk_edge rise=$&n
  meas tran t_end when v(clk)=$&clk_edge fall=$&n
  meas tran residue_end find residue at=$&t_end
  meas tran input_sampled find input at=$&t_sample
  meas tran cm_end find out_cm at=$&t_end
  meas tran mg_m1 find margin_m1 at=$&t_end
  meas tran mg_m2 find margin_m2 at=$&t_end
  meas tran mg_tail find margin_tail at=$&t_end
  meas tran mg_mpsp find margin_mpsp at=$&t_end
  meas tran mg_mpsn find margin_mpsn at=$&t_end
  meas tran mg_mpcp find margin_mpcp at=$&t_end
  meas tran mg_mpcn find margin_mpcn at=$&t_end
  meas tran mg_mncp find margin_mncp at=$&t_end
  meas tran mg_mncn find margin_mncn at=$&t_end
  meas tran mg_mnsp find margin_mnsp at=$&t_end
  meas tran mg_mnsn find margin_mnsn at=$&t_end
  meas tran mg_mnsp0 find margin_mnsp0 at=$&t_end
  meas tran mg_mnsn0 find margin_mnsn0 at=$&t_end
  meas tran mg_mb1 find margin_mb1 at=$&t_end
  meas tran mg_mb2 find margin_mb2 at=$&t_end
  meas tran mg_mbp1 find margin_mbp1 at=$&t_end
  meas tran mg_mbp1c find margin_mbp1c at=$&t_end
  meas tran mg_mbp3 find margin_mbp3 at=$&t_end
  meas tran mg_mbp3c find margin_mbp3c at=$&t_end
  let w = mg_m1
  let w = (w + mg_m2 - abs(w - mg_m2))/2
  let w = (w + mg_tail - abs(w - mg_tail))/2
  let w = (w + mg_mpsp - abs(w - mg_mpsp))/2
  let w = (w + mg_mpsn - abs(w - mg_mpsn))/2
  let w = (w + mg_mpcp - abs(w - mg_mpcp))/2
  let w = (w + mg_mpcn - abs(w - mg_mpcn))/2
  let w = (w + mg_mncp - abs(w - mg_mncp))/2
  let w = (w + mg_mncn - abs(w - mg_mncn))/2
  let w = (w + mg_mnsp - abs(w - mg_mnsp))/2
  let w = (w + mg_mnsn - abs(w - mg_mnsn))/2
  let w = (w + mg_mnsp0 - abs(w - mg_mnsp0))/2
  let w = (w + mg_mnsn0 - abs(w - mg_mnsn0))/2
  let w = (w + mg_mb1 - abs(w - mg_mb1))/2
  let w = (w + mg_mb2 - abs(w - mg_mb2))/2
  let w = (w + mg_mbp1 - abs(w - mg_mbp1))/2
  let w = (w + mg_mbp1c - abs(w - mg_mbp1c))/2
  let w = (w + mg_mbp3 - abs(w - mg_mbp3))/2
  let w = (w + mg_mbp3c - abs(w - mg_mbp3c))/2
  let res[k] = residue_end
  let vin[k] = input_sampled
  let worst_mv = w * 1000
  let worst[k] = worst_mv
  echo "input $&input_sampled V, residue $&residue_end V, common mode $&cm_end V, least margin $&worst_mv mV"
  if k = 13 or k = 17
    echo "margins in V at +-0.72 V: m1 $&mg_m1 m2 $&mg_m2 tail $&mg_tail mpsp $&mg_mpsp mpsn $&mg_mpsn mpcp $&mg_mpcp mpcn $&mg_mpcn mncp $&mg_mncp mncn $&mg_mncn mnsp $&mg_mnsp mnsn $&mg_mnsn mnsp0 $&mg_mnsp0 mnsn0 $&mg_mnsn0 mb1 $&mg_mb1 mb2 $&mg_mb2 mbp1 $&mg_mbp1 mbp1c $&mg_mbp1c mbp3 $&mg_mbp3 mbp3c $&mg_mbp3c"
  end
  let k = k + 1
end

* GAIN AGAINST THE +-0.1 V PAIR
* The pair at +-0.1 V around one decision's DAC level gives the reference gain and the input
* where the residue crosses zero. The gain at a level is its residue over its input from there.
let gain_ref_p = (res[10] - res[11]) / (vin[10] - vin[11])
let zero_p = vin[10] - res[10] / gain_ref_p
let error_06_p = 100 * (res[12] / (vin[12] - zero_p) / gain_ref_p - 1)
let error_072_p = 100 * (res[13] / (vin[13] - zero_p) / gain_ref_p - 1)
let gain_ref_n = (res[14] - res[15]) / (vin[14] - vin[15])
let zero_n = vin[14] - res[14] / gain_ref_n
let error_06_n = 100 * (res[16] / (vin[16] - zero_n) / gain_ref_n - 1)
let error_072_n = 100 * (res[17] / (vin[17] - zero_n) / gain_ref_n - 1)
let gain_ref_p_cm_high = (res[18] - res[19]) / (vin[18] - vin[19])
let zero_p_cm_high = vin[18] - res[18] / gain_ref_p_cm_high
let error_072_p_cm_high = 100 * (res[20] / (vin[20] - zero_p_cm_high) / gain_ref_p_cm_high - 1)
let gain_ref_n_cm_high = (res[21] - res[22]) / (vin[21] - vin[22])
let zero_n_cm_high = vin[21] - res[21] / gain_ref_n_cm_high
let error_072_n_cm_high = 100 * (res[23] / (vin[23] - zero_n_cm_high) / gain_ref_n_cm_high - 1)
let gain_ref_p_cm_low = (res[24] - res[25]) / (vin[24] - vin[25])
let zero_p_cm_low = vin[24] - res[24] / gain_ref_p_cm_low
let error_072_p_cm_low = 100 * (res[26] / (vin[26] - zero_p_cm_low) / gain_ref_p_cm_low - 1)
let gain_ref_n_cm_low = (res[27] - res[28]) / (vin[27] - vin[28])
let zero_n_cm_low = vin[27] - res[27] / gain_ref_n_cm_low
let error_072_n_cm_low = 100 * (res[29] / (vin[29] - zero_n_cm_low) / gain_ref_n_cm_low - 1)

let stage_gain = (gain_ref_p + gain_ref_n) / 2
let abs_error_06_p = abs(error_06_p)
let abs_error_06_n = abs(error_06_n)
let abs_error_072_p = abs(error_072_p)
let abs_error_072_n = abs(error_072_n)
let abs_error_072_p_cm_high = abs(error_072_p_cm_high)
let abs_error_072_n_cm_high = abs(error_072_n_cm_high)
let abs_error_072_p_cm_low = abs(error_072_p_cm_low)
let abs_error_072_n_cm_low = abs(error_072_n_cm_low)
compose errors_06 values $&abs_error_06_p $&abs_error_06_n
compose errors_072 values $&abs_error_072_p $&abs_error_072_n
compose errors_072_cm values $&abs_error_072_p_cm_high $&abs_error_072_n_cm_high $&abs_error_072_p_cm_low $&abs_error_072_n_cm_low
let gain_error_06_pct = vecmax(errors_06)
let gain_error_072_pct = vecmax(errors_072)
let gain_error_072_cm_pct = vecmax(errors_072_cm)
let swing_margin_mv = (worst[13] + worst[17] - abs(worst[13] - worst[17])) / 2
let cm_high_mv = (worst[20] + worst[23] - abs(worst[20] - worst[23])) / 2
let cm_low_mv = (worst[26] + worst[29] - abs(worst[26] - worst[29])) / 2
let swing_margin_cm_mv = (cm_high_mv + cm_low_mv - abs(cm_high_mv - cm_low_mv)) / 2
print stage_gain
print error_06_p error_06_n error_072_p error_072_n
print error_072_p_cm_high error_072_n_cm_high error_072_p_cm_low error_072_n_cm_low
print gain_error_06_pct gain_error_072_pct gain_error_072_cm_pct
print swing_margin_mv swing_margin_cm_mv
rusage all
.endc
.end
