* ota1 loop gain in the track, hold and gain-phase networks
*
* Each network holds the real stage 1 around the OTA: its MDAC with the switch states of that
* phase, both boot switches, both comparators, and stage 2's MDAC in its own phase as the load.
* Wire estimates are left out, which is conservative for a single-stage OTA.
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
* nodes get their DC level through 1 MH from a servo that holds the sense capacitors at VBN minus
* VCM, the voltage that the refresh capacitors carry, which is where the switched-capacitor loop
* settles. The servo is filtered to DC so that it adds nothing to the return.
*
* Loop gain is minus return over injection, and phase margin is 180 degrees plus its phase at
* the unity crossing, with the unwrapped phase taken to start within 180 degrees of zero.
.include build/xschem/bias.spice
.include build/xschem/ota1.spice
.include build/xschem/mdac1.spice
.include build/xschem/boot_switch.spice
.include build/xschem/mdac2.spice
.include build/xschem/comparator.spice

.param vdd=1.8

* SUPPLIES, BIAS AND REFERENCES
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 0.8
vrefp vrefp 0 1.1
vrefn vrefn 0 0.5
vtap5 tap5 0 0.875
vtap3 tap3 0 0.725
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
* C1 on VCM, C2 around the OTA, stage 2 sampling.
xag iagp iagn oagp oagn vcm ibg lo hi hi lo hi lo vdd vss ota1
xbg xgp xgn obgp obgn vcm ibgb lo hi hi lo hi lo vdd vss ota1
ebgp obgp 0 oagp 0 1
ebgn obgn 0 oagn 0 1
ligp iagp xgp 1meg
lign iagn xgn 1meg
cigp iagp jgp 1
cign iagn jgn 1
ejgp jgp 0 vol='v(dp) + (v(xgp) + v(xgn))/2'
ejgn jgn 0 vol='v(dn) + (v(xgp) + v(xgn))/2'
ecmg rawg 0 vol='(v(oagp) + v(oagn))/2 + v(ibg) - v(vcm)'
rsvg rawg srvg 1e9
csvg srvg 0 1
lcag srvg xag.vcmfb 1meg
lcbg srvg xbg.vcmfb 1meg
ccag xag.vcmfb cmt 1
lxgp xgp vcm 1meg
lxgn xgn vcm 1meg
ringp vcm vigp 50
ringn vcm vign 50
xbpg vigp tpgp t1gp lo hi vdd vss boot_switch
xbng vign tpgn t1gn lo hi vdd vss boot_switch
xmg tpgp tpgn t1gp t1gn xgn xgp oagp oagn vrefp vrefn vcm lo hi lo hi hi lo hi lo vdd vss mdac1
x2g oagp oagn s2gp s2gn vcm vcm vrefp vrefn vcm lo hi lo hi lo hi lo hi lo hi vdd vss mdac2
xcug oagp oagn tap5 tap3 lo qug qbug vug vdd vss comparator
xclg oagp oagn tap3 tap5 lo qlg qblg vlg vdd vss comparator
* HOLD
* C1 floats on the open DAC switches, C2 around the OTA, stage 2 sampling. The floating C1 plates
* get their DC level through 1 MH.
xah iahp iahn oahp oahn vcm ibh lo hi hi lo hi lo vdd vss ota1
xbh xhp xhn obhp obhn vcm ibhb lo hi hi lo hi lo vdd vss ota1
ebhp obhp 0 oahp 0 1
ebhn obhn 0 oahn 0 1
lihp iahp xhp 1meg
lihn iahn xhn 1meg
cihp iahp jhp 1
cihn iahn jhn 1
ejhp jhp 0 vol='v(dp) + (v(xhp) + v(xhn))/2'
ejhn jhn 0 vol='v(dn) + (v(xhp) + v(xhn))/2'
ecmh rawh 0 vol='(v(oahp) + v(oahn))/2 + v(ibh) - v(vcm)'
rsvh rawh srvh 1e9
csvh srvh 0 1
lcah srvh xah.vcmfb 1meg
lcbh srvh xbh.vcmfb 1meg
ccah xah.vcmfb cmt 1
lxhp xhp vcm 1meg
lxhn xhn vcm 1meg
rinhp vcm vihp 50
rinhn vcm vihn 50
xbph vihp tphp t1hp lo hi vdd vss boot_switch
xbnh vihn tphn t1hn lo hi vdd vss boot_switch
lthp t1hp vcm 1meg
lthn t1hn vcm 1meg
xmh tphp tphn t1hp t1hn xhn xhp oahp oahn vrefp vrefn vcm lo hi lo hi lo lo hi lo vdd vss mdac1
x2h oahp oahn s2hp s2hn vcm vcm vrefp vrefn vcm lo hi lo hi lo hi lo hi lo hi vdd vss mdac2
xcuh oahp oahn tap5 tap3 lo quh qbuh vuh vdd vss comparator
xclh oahp oahn tap3 tap5 lo qlh qblh vlh vdd vss comparator
* TRACK
* Outputs shorted inside the OTA, summing nodes on VCM, C1 and C2 on the input source through the
* boot switches, stage 2 amplifying behind its open input switches.
xat iatp iatn oatp oatn vcm ibt hi lo lo hi lo hi vdd vss ota1
xbt xtp xtn obtp obtn vcm ibtb hi lo lo hi lo hi vdd vss ota1
ebtp obtp 0 oatp 0 1
ebtn obtn 0 oatn 0 1
litp iatp xtp 1meg
litn iatn xtn 1meg
citp iatp jtp 1
citn iatn jtn 1
ejtp jtp 0 vol='v(dp) + (v(xtp) + v(xtn))/2'
ejtn jtn 0 vol='v(dn) + (v(xtp) + v(xtn))/2'
ecmt rawt 0 vol='(v(oatp) + v(oatn))/2 + v(ibt) - v(vcm)'
rsvt rawt srvt 1e9
csvt srvt 0 1
lcat srvt xat.vcmfb 1meg
lcbt srvt xbt.vcmfb 1meg
ccat xat.vcmfb cmt 1
lxtp xtp vcm 1meg
lxtn xtn vcm 1meg
rintp vcm vitp 50
rintn vcm vitn 50
xbpt vitp tptp t1tp hi lo vdd vss boot_switch
xbnt vitn tptn t1tn hi lo vdd vss boot_switch
xmt tptp tptn t1tp t1tn xtn xtp oatp oatn vrefp vrefn vcm lo hi lo hi lo hi lo hi vdd vss mdac1
x2t oatp oatn s2tp s2tn vcm vcm vrefp vrefn vcm lo hi lo hi hi lo hi lo hi lo vdd vss mdac2
lstp s2tp vcm 1meg
lstn s2tn vcm 1meg
xcut oatp oatn tap5 tap3 lo qut qbut vut vdd vss comparator
xclt oatp oatn tap3 tap5 lo qlt qblt vlt vdd vss comparator
.control
set num_threads=1
op
echo "gain_out_cm = $&v(oagp)"
echo "track_out_cm = $&v(oatp)"
alter vdp ac = 0.5
alter vdn ac = -0.5
ac dec 40 1e4 1e10
let inj_g = v(iagp) - v(iagn)
let t_g = -(v(xgp) - v(xgn)) / inj_g
let a_g = (v(oagp) - v(oagn)) / inj_g
let t_h = -(v(xhp) - v(xhn)) / (v(iahp) - v(iahn))
let tdb_g = db(t_g)
let tph_g = 180/pi*cph(t_g)
let tph_g = tph_g - 360*floor(tph_g[0]/360 + 0.5)
let adb_g = db(a_g)
let tdb_h = db(t_h)
let tph_h = 180/pi*cph(t_h)
let tph_h = tph_h - 360*floor(tph_h[0]/360 + 0.5)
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
let tcph_g = tcph_g - 360*floor(tcph_g[0]/360 + 0.5)
let tcph_h = 180/pi*cph(tc_h)
let tcph_h = tcph_h - 360*floor(tcph_h[0]/360 + 0.5)
let tcph_t = 180/pi*cph(tc_t)
let tcph_t = tcph_t - 360*floor(tcph_t[0]/360 + 0.5)
meas ac cm_gain_phase_at_crossing find tcph_g when tcdb_g=0 cross=1
meas ac cm_hold_phase_at_crossing find tcph_h when tcdb_h=0 cross=1
meas ac cm_track_phase_at_crossing find tcph_t when tcdb_t=0 cross=1
meas ac cm_track_crossing_hz when tcdb_t=0 cross=1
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
