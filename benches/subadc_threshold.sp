Stage-1 sub-ADC thresholds through the held-output path
.param vdd=1.8 mc_mm_switch=1
.param rhold=2k

* SUPPLIES AND REFERENCES
VDD vdd 0 {vdd}
VREFP refp_src 0 1.1
VREFN refn_src 0 0.5
RREFP refp_src vrefp 5
RREFN refn_src vrefn 5
VCM cm 0 0.8

* LADDER AND THE TWO STAGE-1 COMPARATORS
XLADDER vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 0 ref_ladder
XUPPER holdp holdn tap5 tap3 ck qu qbu validu vdd 0 comparator
XLOWER holdp holdn tap3 tap5 ck ql qbl validl vdd 0 comparator

* HELD OUTPUT
* vd stands for the OTA's held differential output. The control block rewrites its ramp.
VD vd 0 pwl(0 -0.2 4u 0.2)
EP heldp cm vd 0 0.5
EN heldn cm vd 0 -0.5
RHP heldp holdp {rhold}
RHN heldn holdn {rhold}
XCHP holdp 0 sky130_fd_pr__cap_mim_m3_1 W=12.2 L=12.2 MF=1
XCHN holdn 0 sky130_fd_pr__cap_mim_m3_1 W=12.2 L=12.2 MF=1

* P2D
VCK ck_src 0 pulse(0 {vdd} 10n 150p 150p 39.4n 100n)
RCK ck_src ck 200

* OUTPUT LOADS
XLQU qu 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
XLQBU qbu 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
XLVU validu 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
XLQL ql 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
XLQBL qbl 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1
XLVL validl 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1

* Decisions near a threshold scatter by about 10 mV at the default reltol, so it is tightened.
.option reltol=1e-4
.save vd ql qu vdd

.control
* RAMP STEPS
* They are set before the first tran, in the constant plot, because vectors made later vanish with their plot.
let coarse_slope = 0.05e6
let fine_slope = 5e3
let fine_half = 0.25e-3

* COARSE RAMPS, 5 MV A DECISION
let lo0 = -0.2 - coarse_slope * 10n
let lo1 = lo0 + coarse_slope * 1.96u
let up0 = 0.1 - coarse_slope * 2.01u + coarse_slope * 1.97u
let up1 = up0 + coarse_slope * 1.98u
alter @vd[pwl] = [ 0 $&lo0 1.96u $&lo1 1.97u $&up0 3.95u $&up1 ]
tran 1n 3.95u
let vmid = v(vdd)[0] / 2
meas tran coarse_lower_time when v(ql)=$&vmid rise=1 from=15n
meas tran coarse_upper_time when v(qu)=$&vmid rise=1 from=15n
meas tran coarse_lower find v(vd) at=coarse_lower_time
meas tran coarse_upper find v(vd) at=coarse_upper_time

* FINE RAMPS, 0.5 MV A DECISION, FROM 6 MV BELOW EACH COARSE CROSSING
let lo0 = coarse_lower - 6e-3 - fine_slope * 10n
let lo1 = lo0 + fine_slope * 1.46u
let up0 = coarse_upper - 6e-3 - fine_slope * 1.51u + fine_slope * 1.47u
let up1 = up0 + fine_slope * 1.48u
alter @vd[pwl] = [ 0 $&lo0 1.46u $&lo1 1.47u $&up0 2.95u $&up1 ]
tran 1n 2.95u
let vmid = v(vdd)[0] / 2
meas tran fine_lower_time when v(ql)=$&vmid rise=1 from=15n
meas tran fine_upper_time when v(qu)=$&vmid rise=1 from=1.5u
meas tran fine_lower find v(vd) at=fine_lower_time
meas tran fine_upper find v(vd) at=fine_upper_time

* ERRORS, FROM THE MIDPOINT OF THE LAST LOW AND FIRST HIGH DECISION
let lower_error_mv = 1000 * (fine_lower - fine_half) + 150
let upper_error_mv = 1000 * (fine_upper - fine_half) - 150
print lower_error_mv upper_error_mv
rusage all
.endc
.end
