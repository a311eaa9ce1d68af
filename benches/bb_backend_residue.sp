* bb_backend_residue: back-end stage residue at stepped input levels, a back-end stage as its load
.include build/xschem/clock_gen.spice
.include build/xschem/bias.spice
.include build/xschem/ref_ladder.spice
.include build/xschem/comparator.spice
.include build/xschem/dac_logic.spice
.include build/xschem/ota2.spice
.include build/xschem/mdac2.spice
.include build/xschem/boot_switch.spice
.include spice/stage_backend.spice

* SUPPLIES AND REFERENCES
* Ramped from 0 V, since the switched-capacitor CMFB has no operating point of its own.
vvdd vdd 0 pwl(0 0 200n {vdd})
vvss vss 0 0
vrefp vrefp 0 pwl(0 0 200n 1.1)
vrefn vrefn 0 pwl(0 0 200n 0.5)
vcm vcm 0 pwl(0 0 200n 0.8)
iibias vdd ibias pwl(0 0 200n 20u)
* The bias outputs of the other stages are sunk near the voltage of the diodes they would feed.
vsink sink vss 0.7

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

* STAGE UNDER TEST AND ITS LOAD
* Wired as stages 2 and 3 of adc_core; stage 3 drives the dummy load of stage 6.
xbias ibias sink ib2 ib3 sink sink sink sink vdd vss bias
xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 vss ref_ladder
xs2 vinp vinn o2p o2n d2h d2hb d2l d2lb vrefp vrefn vcm tap3 tap5 ib2 p2 p2b p2e p2eb p1 p1b vdd vss stage_backend
xs3 o2p o2n o3p o3n d3h d3hb d3l d3lb vrefp vrefn vcm tap3 tap5 ib3 p1 p1b p1e p1eb p2 p2b vdd vss stage_backend
xload o3p o3n vss stage_load

* INPUT
* A new level in the middle of each amplify phase, so that it has settled when sampling starts.
vinp inp_src 0 pwl(@INPUT_P@)
vinn inn_src 0 pwl(@INPUT_N@)
rinp inp_src vinp 50
rinn inn_src vinn 50

* BOOTSTRAP LEVEL
* One boot switch on VCM, loaded as in stage 1 and clocked from its own sources, shows the gate
* level that its main device sees while it tracks.
vbck bck 0 pulse(0 {vdd} @FIRST_RISE@ 150p 150p 49.85n 100n)
vbckb bckb 0 pulse({vdd} 0 @FIRST_RISE@ 150p 150p 49.85n 100n)
xboot vcm bout bout1 bck bckb vdd vss boot_switch
xcb2a bout vcm sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1
xcb2b bout vcm sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1
xcb1a bout1 vcm sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1
xcb1b bout1 vcm sky130_fd_pr__cap_mim_m3_1 W=6.9 L=6.9 MF=1

.save v(clk) v(vinp) v(vinn) v(o2p) v(o2n) v(d2h) v(d2l) v(vcm) v(xboot.gate)
* Against reltol = 1e-4 without bypass, these options move the residues by 20 uV typically and
* 65 uV at most, in half the CPU time.
.option klu bypass=1 reltol=3e-4
.csparam stop=@STOP@ boot_read=@BOOT_READ@

.control
tran 1n $&stop 0 5n uic
meas tran boot_gate find v(xboot.gate) at=$&boot_read
meas tran boot_input find v(vcm) at=$&boot_read
let boot_overdrive = boot_gate - boot_input
print boot_overdrive
set wr_singlescale
set wr_vecnames
wrdata bb_residue.txt v(clk) v(vinp)-v(vinn) v(o2p)-v(o2n) (v(o2p)+v(o2n))/2 v(d2h) v(d2l)
rusage all
.endc
.end
