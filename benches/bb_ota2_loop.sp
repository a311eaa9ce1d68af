* bb_ota2_loop: the differential loop of ota2_loop.sp, read for its crossing as well
*
* These control lines take the place of those of benches/ota2_loop.sp, whose circuit is used as it
* stands. The common-mode loops are left to that bench.
.control
op
alter vdp ac = 0.5
alter vdn ac = -0.5
ac dec 40 1e4 1e10
let inj_g = v(iapg) - v(iang)
let t_g = -(v(xpg) - v(xng)) / inj_g
let a_g = (v(oapg) - v(oang)) / inj_g
let tdb_g = db(t_g)
let adb_g = db(a_g)
meas ac dc_gain_db find adb_g at=1e4
meas ac loop_gain_db find tdb_g at=1e4
meas ac gbw_hz when adb_g=0 cross=1
meas ac crossing_hz when tdb_g=0 cross=1
rusage all
.endc
