* bb_mismatch: mismatch draws of the MDAC capacitor ratios and of the ladder taps
*
* Run with the kit's local mismatch on and a fixed seed. Every device instance draws its own
* mismatch, so each copy below is one draw.
.include build/xschem/ref_ladder.spice

* SUPPLIES AND REFERENCES
vvss vss 0 0
vrefp vrefp 0 1.1
vrefn vrefn 0 0.5

* CAPACITORS
* The MIM units of C1 and C2 of each side, as the MDAC schematics draw them. Each capacitor is
* driven from one AC source and returns through a source of its own, whose current gives it.
vdrive drive 0 dc 0 ac 1
@CAPACITORS@

* LADDERS
@LADDERS@

.csparam ac_point=@AC_POINT@

.control
op
@LADDER_READS@
ac lin 1 $&ac_point $&ac_point
@CAPACITOR_READS@
rusage all
.endc
.end
