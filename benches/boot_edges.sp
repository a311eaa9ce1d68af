* boot_edges: voltage stress and turn-off of both boot switches across both clock edges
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
* The two sides sit at the ends of the input range, so one run covers both.
vinp inp_src 0 pwl(0 0 200n 1.1)
vinn inn_src 0 pwl(0 0 200n 0.5)
rinp inp_src vinp 50
rinn inn_src vinn 50

* CLOCK
vclk clk_src 0 pulse(0 {vdd} 50n 150p 150p 49.85n 100n)
rclk clk_src clk 50

xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss clock_gen
xdelay p2 p2d trim0 trim1 trim2 trim3 ibd vdd vss delay_cell
xbias ibias ib1 ib2 ib3 ib4 ib5 ib6 ibd vdd vss bias
xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 vss ref_ladder
xs1 vinp vinn o1p o1n d1h d1hb d1l d1lb vrefp vrefn vcm tap3 tap5 ib1 p1 p1b p1e p2 p2b p2e p2eb p2d vdd vss stage1
xs2 o1p o1n o2p o2n d2h d2hb d2l d2lb vrefp vrefn vcm tap3 tap5 ib2 p2 p2b p2e p2eb p1 p1b vdd vss stage_backend

.save v(vdd) v(clk) v(p1) v(p1b) v(p2) v(vinp) v(vinn) v(xs1.tpp) v(xs1.tpn) v(xs1.t1p) v(xs1.t1n)
.save v(xs1.xbootp.gate) v(xs1.xbootp.top) v(xs1.xbootp.bot) v(xs1.xbootp.npass) v(xs1.xbootp.mid) v(xs1.xbootp.botg)
.save v(xs1.xbootn.gate) v(xs1.xbootn.top) v(xs1.xbootn.bot) v(xs1.xbootn.npass) v(xs1.xbootn.mid) v(xs1.xbootn.botg)
.csparam p2_edge={0.5*vdd}
.csparam p2_start={0.1*vdd}
.tran 100p 530n uic

.control
run

* NODES OF EACH SIDE
* Two full periods after the supply ramp, with both edges of P1 twice
let t_from = 305n
let t_to = 520n
define worst(a, b) (a + b + abs(a - b)) / 2
define lowest(a, b) (a + b - abs(a - b)) / 2
let vdd = v(vdd)
let ck = v(p1)
let ckb = v(p1b)
let vin_p = v(vinp)
let vout_p = v(xs1.tpp)
let vout1_p = v(xs1.t1p)
let gate_p = v(xs1.xbootp.gate)
let top_p = v(xs1.xbootp.top)
let bot_p = v(xs1.xbootp.bot)
let npass_p = v(xs1.xbootp.npass)
let mid_p = v(xs1.xbootp.mid)
let botg_p = v(xs1.xbootp.botg)
let vin_n = v(vinn)
let vout_n = v(xs1.tpn)
let vout1_n = v(xs1.t1n)
let gate_n = v(xs1.xbootn.gate)
let top_n = v(xs1.xbootn.top)
let bot_n = v(xs1.xbootn.bot)
let npass_n = v(xs1.xbootn.npass)
let mid_n = v(xs1.xbootn.mid)
let botg_n = v(xs1.xbootn.botg)

* STRESS OF EVERY DEVICE
* The rating is the kit's range for its 1.8 V devices (SkyWater SKY130 PDK documentation, Device
* Details, 1.8V NMOS FET and 1.8V PMOS FET, operating voltages where the SPICE models are valid):
* 1.95 V from gate to source, gate to drain and drain to source. Each figure is the larger side.
let ms_vgs = worst(abs(gate_p - vout_p), abs(gate_n - vout_n))
let ms_vgd = worst(abs(gate_p - vin_p), abs(gate_n - vin_n))
let ms_vds = worst(abs(vin_p - vout_p), abs(vin_n - vout_n))

let ms1_vgs = worst(abs(gate_p - vout1_p), abs(gate_n - vout1_n))
let ms1_vgd = worst(abs(gate_p - vin_p), abs(gate_n - vin_n))
let ms1_vds = worst(abs(vin_p - vout1_p), abs(vin_n - vout1_n))

let min_vgs = worst(abs(gate_p - vin_p), abs(gate_n - vin_n))
let min_vgd = worst(abs(gate_p - bot_p), abs(gate_n - bot_n))
let min_vds = worst(abs(bot_p - vin_p), abs(bot_n - vin_n))

let mbot_vgs = worst(abs(botg_p - 0), abs(botg_n - 0))
let mbot_vgd = worst(abs(botg_p - bot_p), abs(botg_n - bot_n))
let mbot_vds = worst(abs(bot_p - 0), abs(bot_n - 0))

let mtop_vgs = worst(abs(gate_p - vdd), abs(gate_n - vdd))
let mtop_vgd = worst(abs(gate_p - top_p), abs(gate_n - top_n))
let mtop_vds = worst(abs(top_p - vdd), abs(top_n - vdd))

let mpass_vgs = worst(abs(npass_p - top_p), abs(npass_n - top_n))
let mpass_vgd = worst(abs(npass_p - gate_p), abs(npass_n - gate_n))
let mpass_vds = worst(abs(gate_p - top_p), abs(gate_n - top_n))

let mhold_vgs = worst(abs(gate_p - top_p), abs(gate_n - top_n))
let mhold_vgd = worst(abs(gate_p - npass_p), abs(gate_n - npass_n))
let mhold_vds = worst(abs(npass_p - top_p), abs(npass_n - top_n))

let mon_vgs = worst(abs(ck - bot_p), abs(ck - bot_n))
let mon_vgd = worst(abs(ck - npass_p), abs(ck - npass_n))
let mon_vds = worst(abs(npass_p - bot_p), abs(npass_n - bot_n))

let mprot_vgs = worst(abs(vdd - mid_p), abs(vdd - mid_n))
let mprot_vgd = worst(abs(vdd - gate_p), abs(vdd - gate_n))
let mprot_vds = worst(abs(gate_p - mid_p), abs(gate_n - mid_n))

let moff_vgs = worst(abs(ckb - 0), abs(ckb - 0))
let moff_vgd = worst(abs(ckb - mid_p), abs(ckb - mid_n))
let moff_vds = worst(abs(mid_p - 0), abs(mid_n - 0))

let mvdd_vgs = worst(abs(ck - vdd), abs(ck - vdd))
let mvdd_vgd = worst(abs(ck - npass_p), abs(ck - npass_n))
let mvdd_vds = worst(abs(npass_p - vdd), abs(npass_n - vdd))

let mdp_vgs = worst(abs(ck - vdd), abs(ck - vdd))
let mdp_vgd = worst(abs(ck - botg_p), abs(ck - botg_n))
let mdp_vds = worst(abs(botg_p - vdd), abs(botg_n - vdd))

let mdn_vgs = worst(abs(ck - 0), abs(ck - 0))
let mdn_vgd = worst(abs(ck - botg_p), abs(ck - botg_n))
let mdn_vds = worst(abs(botg_p - 0), abs(botg_n - 0))
let stress = ms_vgs
let stress = worst(stress, ms_vgd)
let stress = worst(stress, ms_vds)
let stress = worst(stress, ms1_vgs)
let stress = worst(stress, ms1_vgd)
let stress = worst(stress, ms1_vds)
let stress = worst(stress, min_vgs)
let stress = worst(stress, min_vgd)
let stress = worst(stress, min_vds)
let stress = worst(stress, mbot_vgs)
let stress = worst(stress, mbot_vgd)
let stress = worst(stress, mbot_vds)
let stress = worst(stress, mtop_vgs)
let stress = worst(stress, mtop_vgd)
let stress = worst(stress, mtop_vds)
let stress = worst(stress, mpass_vgs)
let stress = worst(stress, mpass_vgd)
let stress = worst(stress, mpass_vds)
let stress = worst(stress, mhold_vgs)
let stress = worst(stress, mhold_vgd)
let stress = worst(stress, mhold_vds)
let stress = worst(stress, mon_vgs)
let stress = worst(stress, mon_vgd)
let stress = worst(stress, mon_vds)
let stress = worst(stress, mprot_vgs)
let stress = worst(stress, mprot_vgd)
let stress = worst(stress, mprot_vds)
let stress = worst(stress, moff_vgs)
let stress = worst(stress, moff_vgd)
let stress = worst(stress, moff_vds)
let stress = worst(stress, mvdd_vgs)
let stress = worst(stress, mvdd_vgd)
let stress = worst(stress, mvdd_vds)
let stress = worst(stress, mdp_vgs)
let stress = worst(stress, mdp_vgd)
let stress = worst(stress, mdp_vds)
let stress = worst(stress, mdn_vgs)
let stress = worst(stress, mdn_vgd)
let stress = worst(stress, mdn_vds)
meas tran ms_vgs_v max ms_vgs from=$&t_from to=$&t_to
meas tran ms_vgd_v max ms_vgd from=$&t_from to=$&t_to
meas tran ms_vds_v max ms_vds from=$&t_from to=$&t_to
meas tran ms1_vgs_v max ms1_vgs from=$&t_from to=$&t_to
meas tran ms1_vgd_v max ms1_vgd from=$&t_from to=$&t_to
meas tran ms1_vds_v max ms1_vds from=$&t_from to=$&t_to
meas tran min_vgs_v max min_vgs from=$&t_from to=$&t_to
meas tran min_vgd_v max min_vgd from=$&t_from to=$&t_to
meas tran min_vds_v max min_vds from=$&t_from to=$&t_to
meas tran mbot_vgs_v max mbot_vgs from=$&t_from to=$&t_to
meas tran mbot_vgd_v max mbot_vgd from=$&t_from to=$&t_to
meas tran mbot_vds_v max mbot_vds from=$&t_from to=$&t_to
meas tran mtop_vgs_v max mtop_vgs from=$&t_from to=$&t_to
meas tran mtop_vgd_v max mtop_vgd from=$&t_from to=$&t_to
meas tran mtop_vds_v max mtop_vds from=$&t_from to=$&t_to
meas tran mpass_vgs_v max mpass_vgs from=$&t_from to=$&t_to
meas tran mpass_vgd_v max mpass_vgd from=$&t_from to=$&t_to
meas tran mpass_vds_v max mpass_vds from=$&t_from to=$&t_to
meas tran mhold_vgs_v max mhold_vgs from=$&t_from to=$&t_to
meas tran mhold_vgd_v max mhold_vgd from=$&t_from to=$&t_to
meas tran mhold_vds_v max mhold_vds from=$&t_from to=$&t_to
meas tran mon_vgs_v max mon_vgs from=$&t_from to=$&t_to
meas tran mon_vgd_v max mon_vgd from=$&t_from to=$&t_to
meas tran mon_vds_v max mon_vds from=$&t_from to=$&t_to
meas tran mprot_vgs_v max mprot_vgs from=$&t_from to=$&t_to
meas tran mprot_vgd_v max mprot_vgd from=$&t_from to=$&t_to
meas tran mprot_vds_v max mprot_vds from=$&t_from to=$&t_to
meas tran moff_vgs_v max moff_vgs from=$&t_from to=$&t_to
meas tran moff_vgd_v max moff_vgd from=$&t_from to=$&t_to
meas tran moff_vds_v max moff_vds from=$&t_from to=$&t_to
meas tran mvdd_vgs_v max mvdd_vgs from=$&t_from to=$&t_to
meas tran mvdd_vgd_v max mvdd_vgd from=$&t_from to=$&t_to
meas tran mvdd_vds_v max mvdd_vds from=$&t_from to=$&t_to
meas tran mdp_vgs_v max mdp_vgs from=$&t_from to=$&t_to
meas tran mdp_vgd_v max mdp_vgd from=$&t_from to=$&t_to
meas tran mdp_vds_v max mdp_vds from=$&t_from to=$&t_to
meas tran mdn_vgs_v max mdn_vgs from=$&t_from to=$&t_to
meas tran mdn_vgd_v max mdn_vgd from=$&t_from to=$&t_to
meas tran mdn_vds_v max mdn_vds from=$&t_from to=$&t_to
meas tran stress_v max stress from=$&t_from to=$&t_to
print ms_vgs_v ms_vgd_v ms_vds_v ms1_vgs_v ms1_vgd_v ms1_vds_v min_vgs_v min_vgd_v min_vds_v
print mbot_vgs_v mbot_vgd_v mbot_vds_v mtop_vgs_v mtop_vgd_v mtop_vds_v mpass_vgs_v mpass_vgd_v mpass_vds_v
print mhold_vgs_v mhold_vgd_v mhold_vds_v mon_vgs_v mon_vgd_v mon_vds_v mprot_vgs_v mprot_vgd_v mprot_vds_v
print moff_vgs_v moff_vgd_v moff_vds_v mvdd_vgs_v mvdd_vgd_v mvdd_vds_v mdp_vgs_v mdp_vgd_v mdp_vds_v
print mdn_vgs_v mdn_vgd_v mdn_vds_v stress_v

* WELL AND SUBSTRATE
* Every PMOS of the switch sits in one well on TOP, so a source or drain above TOP forward-biases
* it. The kit allows 0.1 V of forward bias.
let well_p = worst(worst(vdd - top_p, gate_p - top_p), npass_p - top_p)
let well_n = worst(worst(vdd - top_n, gate_n - top_n), npass_n - top_n)
let well = worst(well_p, well_n)
meas tran well_forward_v max well from=$&t_from to=$&t_to
let bot = lowest(bot_p, bot_n)
meas tran bot_min_v min bot from=$&t_from to=$&t_to
print well_forward_v bot_min_v

* BOOTSTRAP NODE AND GATE DRIVE
* TOP is read while P2 is high, when MTOP recharges it, and the drive of the switch over the last
* 20 ns of each track phase, where it sets the on-resistance at the sampling instant.
let drive_p = gate_p - lowest(vin_p, lowest(vout_p, vout1_p))
let drive_n = gate_n - lowest(vin_n, lowest(vout_n, vout1_n))
let drive = lowest(drive_p, drive_n)
let top = lowest(top_p, top_n)
meas tran p2_rise_a when v(p2)=$&p2_edge rise=1 td=340n
meas tran p2_fall_a when v(p2)=$&p2_edge fall=1 td=340n
meas tran p2_rise_b when v(p2)=$&p2_edge rise=1 td=440n
meas tran p2_fall_b when v(p2)=$&p2_edge fall=1 td=440n
meas tran top_a min top from=$&p2_rise_a to=$&p2_fall_a
meas tran top_b min top from=$&p2_rise_b to=$&p2_fall_b
meas tran drive_a min drive from=330n to=350n
meas tran drive_b min drive from=430n to=450n
let top_p2_min_v = lowest(top_a, top_b)
let drive_min_v = lowest(drive_a, drive_b)
print top_p2_min_v drive_min_v

* TURN-OFF BEFORE THE FLIP
* The switch counts as off once its gate is within 0.3 V of the lower of its channel ends, below
* any threshold of the kit's corners. The margin runs from there to P2 reaching 10 % of VDD, where
* the flip switch starts to conduct.
meas tran p2_start_a when v(p2)=$&p2_start rise=1 td=340n
meas tran p2_start_b when v(p2)=$&p2_start rise=1 td=440n
meas tran off_pa when drive_p=0.3 fall=1 td=340n
meas tran off_na when drive_n=0.3 fall=1 td=340n
meas tran off_pb when drive_p=0.3 fall=1 td=440n
meas tran off_nb when drive_n=0.3 fall=1 td=440n
let margin_a = p2_start_a - worst(off_pa, off_na)
let margin_b = p2_start_b - worst(off_pb, off_nb)
let off_margin_ns = 1e9 * lowest(margin_a, margin_b)
meas tran drive_p2_pa find drive_p at=$&p2_start_a
meas tran drive_p2_na find drive_n at=$&p2_start_a
meas tran drive_p2_pb find drive_p at=$&p2_start_b
meas tran drive_p2_nb find drive_n at=$&p2_start_b
let gate_at_p2_v = worst(worst(drive_p2_pa, drive_p2_na), worst(drive_p2_pb, drive_p2_nb))
print off_margin_ns gate_at_p2_v
rusage all
.endc
.end
