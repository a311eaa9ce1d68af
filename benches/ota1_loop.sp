* ota1 loop gain in the track, hold and gain-phase networks
*
* The differential loop is broken at the OTA input: a 1 MH inductor carries DC from the summing
* node and a 1 F capacitor carries the test signal. A replica OTA (xb*) has its inputs on the
* summing nodes and its outputs forced to the outputs of the OTA under test, so the summing node
* keeps its real input load. The input common mode of the OTA under test follows the summing
* node, so only the differential loop is opened.
*
* The common-mode loop is broken at the CMFB control node. The test signal drives the control
* node of the OTA under test through 1 F, and the return is read on the same node of the replica,
* which sees the same output voltages through its own sense and share capacitors. The control
* nodes get their DC level through 1 MH from a servo that puts the output common mode at VCM,
* standing in for the charge that the switched capacitors settle to. The servo is filtered to DC
* so that it adds nothing to the return.
*
* Loop gain is minus return over injection, and phase margin is 180 degrees plus its phase at
* the unity crossing.

.param vdd=1.8

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 0.8
ibias1 vdd ibias1 20u
ibias2 vdd ibias2 20u
xbias1 ibias1 ibg ibgb ibgb ibh ibh ibhb ibhb vdd vss bias
xbias2 ibias2 ibt ibtb ibtb unused unused unused unused vdd vss bias
vunused unused vss 0.7

* PHASE LEVELS
vhi hi 0 {vdd}
vlo lo 0 0

* TEST SOURCES
vdp dp 0 dc 0 ac 0
vdn dn 0 dc 0 ac 0
vcmt cmt 0 dc 0 ac 0

* GAIN PHASE
xag iapg iang oapg oang vcm ibg lo hi hi lo vdd vss ota1
xbg xpg xng obpg obng vcm ibgb lo hi hi lo vdd vss ota1
ebpg obpg 0 oapg 0 1
ebng obng 0 oang 0 1
lipg iapg xpg 1meg
ling iang xng 1meg
cipg iapg jpg 1
cing iang jng 1
ejpg jpg 0 vol='v(dp) + (v(xpg) + v(xng))/2'
ejng jng 0 vol='v(dn) + (v(xpg) + v(xng))/2'
ecmg rawg 0 vol='min(1.2, max(0.3, 0.75 + 200*((v(oapg) + v(oang))/2 - 0.8)))'
rsvg rawg srvg 1e9
csvg srvg 0 1
lcag srvg xag.vcmfb 1meg
lcbg srvg xbg.vcmfb 1meg
ccag xag.vcmfb cmt 1
lxpg xpg vcm 1meg
lxng xng vcm 1meg

xc2pg1 oapg xng sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
xc2pg2 oapg xng sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
xc2ng1 oang xpg sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
xc2ng2 oang xpg sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
xc1pg1 xpg vcm sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
xc1pg2 xpg vcm sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
xc1ng1 xng vcm sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
xc1ng2 xng vcm sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1

* stage-2 sampling switch and caps, two comparators, wire
xspng spg hi oapg vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xsppg spg lo oapg vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625
xsnng sng hi oang vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xsnpg sng lo oang vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625
xcspg1 spg vcm sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
xcspg2 spg vcm sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
xcsng1 sng vcm sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
xcsng2 sng vcm sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
xcqpg oapg vss sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=2
xcqng oang vss sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=2
xcwpg oapg vss sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1 MF=1
xcwng oang vss sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1 MF=1

* HOLD
xah iaph ianh oaph oanh vcm ibh lo hi hi lo vdd vss ota1
xbh xph xnh obph obnh vcm ibhb lo hi hi lo vdd vss ota1
ebph obph 0 oaph 0 1
ebnh obnh 0 oanh 0 1
liph iaph xph 1meg
linh ianh xnh 1meg
ciph iaph jph 1
cinh ianh jnh 1
ejph jph 0 vol='v(dp) + (v(xph) + v(xnh))/2'
ejnh jnh 0 vol='v(dn) + (v(xph) + v(xnh))/2'
ecmh rawh 0 vol='min(1.2, max(0.3, 0.75 + 200*((v(oaph) + v(oanh))/2 - 0.8)))'
rsvh rawh srvh 1e9
csvh srvh 0 1
lcah srvh xah.vcmfb 1meg
lcbh srvh xbh.vcmfb 1meg
ccah xah.vcmfb cmt 1
lxph xph vcm 1meg
lxnh xnh vcm 1meg

* C1 floats, so only a 5 fF estimate of its open plate and switch junctions stays on the summing node
xc2ph1 oaph xnh sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
xc2ph2 oaph xnh sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
xc2nh1 oanh xph sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
xc2nh2 oanh xph sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
xc1ph xph vss sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=1
xc1nh xnh vss sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.5 MF=1

xspnh sph hi oaph vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xspph sph lo oaph vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625
xsnnh snh hi oanh vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xsnph snh lo oanh vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625
xcsph1 sph vcm sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
xcsph2 sph vcm sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
xcsnh1 snh vcm sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
xcsnh2 snh vcm sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
xcqph oaph vss sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=2
xcqnh oanh vss sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=2
xcwph oaph vss sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1 MF=1
xcwnh oanh vss sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1 MF=1

* TRACK
* Outputs shorted inside the OTA, summing nodes on VCM through the bottom-plate switches, C1 and
* C2 on the input source, stage 2 in its own amplify phase behind open switches.
xat iapt iant oapt oant vcm ibt hi lo lo hi vdd vss ota1
xbt xpt xnt obpt obnt vcm ibtb hi lo lo hi vdd vss ota1
ebpt obpt 0 oapt 0 1
ebnt obnt 0 oant 0 1
lipt iapt xpt 1meg
lint iant xnt 1meg
cipt iapt jpt 1
cint iant jnt 1
ejpt jpt 0 vol='v(dp) + (v(xpt) + v(xnt))/2'
ejnt jnt 0 vol='v(dn) + (v(xpt) + v(xnt))/2'
ecmt rawt 0 vol='min(1.2, max(0.3, 0.75 + 200*((v(oapt) + v(oant))/2 - 0.8)))'
rsvt rawt srvt 1e9
csvt srvt 0 1
lcat srvt xat.vcmfb 1meg
lcbt srvt xbt.vcmfb 1meg
ccat xat.vcmfb cmt 1

xbpt xpt hi vcm vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xbnt xnt hi vcm vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xc12pt1 xpt vcm sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=4
xc12nt1 xnt vcm sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=4

xspnt spt lo oapt vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xsppt spt hi oapt vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625
xsnnt snt lo oant vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
xsnpt snt hi oant vdd sky130_fd_pr__pfet_01v8 L=0.15 W=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625
xcspt spt vcm sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=2
xcsnt snt vcm sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=2
xcqpt oapt vss sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=2
xcqnt oant vss sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=2
xcwpt oapt vss sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1 MF=1
xcwnt oant vss sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1 MF=1

.control
set num_threads=1
op
echo "gain_out_cm = $&v(oapg)"
echo "track_out_cm = $&v(oapt)"

* DIFFERENTIAL LOOPS
alter vdp ac = 0.5
alter vdn ac = -0.5
ac dec 40 1e4 1e10
let inj_g = v(iapg) - v(iang)
let t_g = -(v(xpg) - v(xng)) / inj_g
let a_g = (v(oapg) - v(oang)) / inj_g
let t_h = -(v(xph) - v(xnh)) / (v(iaph) - v(ianh))
let tdb_g = db(t_g)
let tph_g = 180/pi*cph(t_g)
let adb_g = db(a_g)
let tdb_h = db(t_h)
let tph_h = 180/pi*cph(t_h)
meas ac dc_gain_db find adb_g at=1e4
meas ac loop_gain_db find tdb_g at=1e4
meas ac gbw_hz when adb_g=0 cross=1
meas ac crossing_hz when tdb_g=0 cross=1
meas ac phase_at_crossing find tph_g when tdb_g=0 cross=1
meas ac hold_crossing_hz when tdb_h=0 cross=1
meas ac hold_phase_at_crossing find tph_h when tdb_h=0 cross=1
let phase_margin_deg = 180 + phase_at_crossing
let hold_phase_margin_deg = 180 + hold_phase_at_crossing
let gbw_mhz = gbw_hz / 1e6
let crossing_mhz = crossing_hz / 1e6
set dc_gain_db = "$&dc_gain_db"
set loop_gain_db = "$&loop_gain_db"
set gbw_mhz = "$&gbw_mhz"
set crossing_mhz = "$&crossing_mhz"
set phase_margin_deg = "$&phase_margin_deg"
set hold_phase_margin_deg = "$&hold_phase_margin_deg"

* COMMON-MODE LOOPS
alter vdp ac = 0
alter vdn ac = 0
alter vcmt ac = 1
ac dec 40 1e4 1e10
let tc_g = -v(xbg.vcmfb) / v(xag.vcmfb)
let tc_h = -v(xbh.vcmfb) / v(xah.vcmfb)
let tc_t = -v(xbt.vcmfb) / v(xat.vcmfb)
let tcdb_g = db(tc_g)
let tcdb_h = db(tc_h)
let tcdb_t = db(tc_t)
let tcph_g = 180/pi*cph(tc_g)
let tcph_h = 180/pi*cph(tc_h)
let tcph_t = 180/pi*cph(tc_t)
meas ac cm_gain_phase_at_crossing find tcph_g when tcdb_g=0 cross=1
meas ac cm_hold_phase_at_crossing find tcph_h when tcdb_h=0 cross=1
meas ac cm_track_phase_at_crossing find tcph_t when tcdb_t=0 cross=1
meas ac cm_track_crossing_hz when tcdb_t=0 cross=1

* FIGURES
let cm_gain_phase_margin_deg = 180 + cm_gain_phase_at_crossing
let cm_hold_phase_margin_deg = 180 + cm_hold_phase_at_crossing
let cm_track_phase_margin_deg = 180 + cm_track_phase_at_crossing
compose cm_margins values $&cm_gain_phase_margin_deg $&cm_hold_phase_margin_deg $&cm_track_phase_margin_deg
let cm_phase_margin_deg = vecmin(cm_margins)
echo "dc_gain_db = $dc_gain_db"
echo "loop_gain_db = $loop_gain_db"
echo "gbw_mhz = $gbw_mhz"
echo "crossing_mhz = $crossing_mhz"
echo "phase_margin_deg = $phase_margin_deg"
echo "hold_phase_margin_deg = $hold_phase_margin_deg"
echo "cm_gain_phase_margin_deg = $&cm_gain_phase_margin_deg"
echo "cm_hold_phase_margin_deg = $&cm_hold_phase_margin_deg"
echo "cm_track_phase_margin_deg = $&cm_track_phase_margin_deg"
echo "cm_phase_margin_deg = $&cm_phase_margin_deg"
rusage all
.endc

.end
