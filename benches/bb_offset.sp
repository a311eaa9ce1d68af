* bb_offset: input-referred offset of comparator instances, each with its own mismatch draw
*
* Run with the kit's local mismatch on and a fixed seed. All instances latch on one clock against
* fixed references at the nominal TAP5 and TAP3, and read one staircase ramp that steps in the
* middle of each reset.
.include build/xschem/comparator.spice

* SUPPLIES, REFERENCES AND CLOCK
vvdd vdd 0 {vdd}
vvss vss 0 0
vtap5 tap5 0 0.875
vtap3 tap3 0 0.725
vck ck 0 pulse(0 {vdd} @FIRST_RISE@ 150p 150p 49.85n 100n)

* INPUT
* KLU stalls on this circuit when the ramp comes from behavioural sources, so it is driven by
* plain PWL sources.
vinp inp 0 pwl(@INPUT_P@)
vinn inn 0 pwl(@INPUT_N@)

* COMPARATORS
@COMPARATORS@

* At a reltol of 1e-3 a comparator near its threshold decided the wrong way now and then at ff_hot,
* so the residue bench's 3e-4 is kept.
.option klu bypass=1 reltol=3e-4
.save v(ck) v(inp) v(inn) @OUTPUTS@
.csparam stop=@STOP@

.control
tran 5n $&stop 0 20n
set wr_singlescale
set wr_vecnames
wrdata bb_offsets.txt v(ck) v(inp)-v(inn) @OUTPUTS@
rusage all
.endc
.end
