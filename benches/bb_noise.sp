* bb_noise: sampling-network and OTA output noise, from .noise at each network's operating point
*
* ngspice has no periodic noise analysis, so every figure here is an estimate. Each sampling
* network is the switch and capacitors that hold the sample, at the state they have just before
* the bottom-plate switch opens. Each OTA network is the gain-phase network of its loop bench
* with the loop closed, and with the same DC paths on the floating nodes.
.include build/xschem/bias.spice
.include build/xschem/ota1.spice
.include build/xschem/ota2.spice
.include build/xschem/mdac1.spice
.include build/xschem/mdac2.spice
.include build/xschem/boot_switch.spice
.include build/xschem/comparator.spice

* SUPPLIES, BIAS AND REFERENCES
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 0.8
vrefp vrefp 0 1.1
vrefn vrefn 0 0.5
vtap5 tap5 0 0.875
vtap3 tap3 0 0.725
vhi hi 0 {vdd}
vlo lo 0 0
ibias1 vdd ibias1 20u
ibias2 vdd ibias2 20u
xbias1 ibias1 ib1 sink sink sink sink sink sink vdd vss bias
xbias2 ibias2 sink ib2 sink sink sink sink sink vdd vss bias
vsink sink vss 0.7
* The OTA networks are read against this source, which drives nothing.
vnref nref 0 dc 0 ac 1
rnref nref 0 1k

* STAGE-1 SAMPLING NETWORK
* The boot switch's main device at its tracking gate level, C1 and C2 of mdac1 on its output, and
* the bottom-plate switch on. The sources of the input and of the common mode are the network's own,
* so that an AC run reads the capacitance that the network charges.
vs1p s1inp 0 dc 0.8 ac 1
vs1n s1inn 0 dc 0.8 ac 1
vs1cm s1cm 0 0.8
vs1out s1out 0 0.8
vs1gp s1gatep 0 {0.8 + boot_overdrive}
vs1gn s1gaten 0 {0.8 + boot_overdrive}
xs1swp s1inp s1gatep s1tp vss @BOOT_DEVICE@
xs1swn s1inn s1gaten s1tn vss @BOOT_DEVICE@
xs1mdac s1tp s1tn s1tp s1tn s1gp s1gn s1out s1out vrefp vrefn s1cm lo hi lo hi lo hi lo hi vdd vss mdac1
es1 s1sense 0 vol='v(s1tp) - v(s1gp) - v(s1tn) + v(s1gn)'

* BACK-END SAMPLING NETWORK
* mdac2 in its sampling phase. The sampled charge is read as the mean voltage across C1 and C2.
vs2p s2inp 0 dc 0.8 ac 1
vs2n s2inn 0 dc 0.8 ac 1
vs2cm s2cm 0 0.8
vs2out s2out 0 0.8
xs2mdac s2inp s2inn s2gp s2gn s2out s2out vrefp vrefn s2cm lo hi lo hi lo hi lo hi lo hi vdd vss mdac2
es2 s2sense 0 vol='(v(xs2mdac.t1p) + v(xs2mdac.t2p))/2 - v(s2gp) - (v(xs2mdac.t1n) + v(xs2mdac.t2n))/2 + v(s2gn)'

* OTA1 GAIN PHASE
* The gain-phase network of ota1_loop with the loop closed: C1 on VCM, C2 around the OTA, stage 2
* sampling. The summing nodes and the CMFB node get their DC level through 1 MH, the CMFB node
* from the same filtered servo as in the loop bench.
xa1 g1p g1n o1p o1n vcm ib1 lo hi hi lo hi lo vdd vss ota1
e1cm raw1 0 vol='(v(o1p) + v(o1n))/2 + v(ib1) - v(vcm)'
r1sv raw1 srv1 1e9
c1sv srv1 0 1
l1cm srv1 xa1.vcmfb 1meg
l1gp g1p vcm 1meg
l1gn g1n vcm 1meg
r1inp vcm v1inp 50
r1inn vcm v1inn 50
x1bp v1inp t1pp t11p lo hi vdd vss boot_switch
x1bn v1inn t1pn t11n lo hi vdd vss boot_switch
x1mdac t1pp t1pn t11p t11n g1n g1p o1p o1n vrefp vrefn vcm lo hi lo hi hi lo hi lo vdd vss mdac1
x1next o1p o1n n1gp n1gn vcm vcm vrefp vrefn vcm lo hi lo hi lo hi lo hi lo hi vdd vss mdac2
x1cu o1p o1n tap5 tap3 lo q1u qb1u v1u vdd vss comparator
x1cl o1p o1n tap3 tap5 lo q1l qb1l v1l vdd vss comparator

* OTA2 GAIN PHASE
* The gain-phase network of ota2_loop with the loop closed, with its load of stage 6.
xa2 g2p g2n o2p o2n vcm ib2 lo hi hi lo vdd vss ota2
e2cm raw2 0 vol='min(1.2, max(0.3, 0.75 + 200*((v(o2p) + v(o2n))/2 - 0.8)))'
r2sv raw2 srv2 1e9
c2sv srv2 0 1
l2cm srv2 xa2.vcmfb 1meg
l2gp g2p vcm 1meg
l2gn g2n vcm 1meg
x2c2p o2p g2n sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
x2c2n o2n g2p sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
x2c1p g2p vcm sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
x2c1n g2n vcm sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=1
x2cdp o2p vcm sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=2
x2cdn o2n vcm sky130_fd_pr__cap_mim_m3_1 W=7 L=7 MF=2
x2cqp o2p vss sky130_fd_pr__cap_mim_m3_1 W=2.7 L=2.7 MF=1
x2cqn o2n vss sky130_fd_pr__cap_mim_m3_1 W=2.7 L=2.7 MF=1
x2cwp o2p vss sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1 MF=1
x2cwn o2n vss sky130_fd_pr__cap_mim_m3_1 W=3.1 L=3.1 MF=1

.param boot_overdrive=@BOOT_OVERDRIVE@
.csparam ota_start=@OTA_START@ ota1_stop=@OTA1_STOP@ ota2_stop=@OTA2_STOP@ ac_point=1e6

.control
* CAPACITANCE OF EACH SAMPLING NETWORK
* Both sides are driven together, and the return through the network's own VCM source is the
* current into C1 and C2 of both sides.
ac lin 1 $&ac_point $&ac_point
let s1_capacitance = abs(imag(i(vs1cm)))/(2*pi*ac_point)/2
let s2_capacitance = abs(imag(i(vs2cm)))/(2*pi*ac_point)/2
print s1_capacitance s2_capacitance

* SAMPLING NOISE
noise v(s1sense) vs1p dec 20 1e3 1e13
let s1_noise_rms = onoise_total
print s1_noise_rms
noise v(s2sense) vs2p dec 20 1e3 1e13
let s2_noise_rms = onoise_total
print s2_noise_rms

* OTA OUTPUT NOISE
* The summary gives each device's share, so that the OTA's own devices can be told apart from the
* switches and the next stage on its output.
noise v(o1p, o1n) vnref dec 20 $&ota_start $&ota1_stop 1000
let ota1_network_rms = onoise_total
echo "contributions of ota1 network"
print all
noise v(o2p, o2n) vnref dec 20 $&ota_start $&ota2_stop 1000
let ota2_network_rms = onoise_total
echo "contributions of ota2 network"
print all
echo "end of contributions"
rusage all
.endc
.end
