# Record: twice the time points once the logic is in

## What failed

A 12-period record took 240 s at tt with the co-simulated logic and 124 s without it, with 9,406
against 4,452 accepted time points. Removing the output bridges, shortening every bridge and
d_cosim delay to 1 ps, or bridging a single node (RST_N, which changes once) left the count where
it was. trtol = 20 in the options did not change it either.

## Cause

ngspice lowers trtol to 1 for the whole circuit as soon as the deck holds any XSPICE 'A' device,
and prints "Reducing trtol to 1 for xspice 'A' devices". Every analog step is then held to a
seventh of its usual truncation error, and an option card cannot raise it again.

## Fix

The record's .control sets `xtrtol` before the transient. At 7, ngspice's own default for analog
circuits, the 12-period run fell back to 4,463 accepted points and 159 s, and against a reltol =
1e-4 run of 22 periods stage 1's residue at the end of each gain phase moved by at most 0.03 mV with
every code the same. reltol = 1e-3 flipped sub-ADC decisions and one code, so reltol stays at 3e-4.

The record now runs at trtol 10 with device bypass, which the same 22 periods took in 185 s
against 344 s at trtol 7 without bypass. Over the whole record at tt, `make record-accuracy`
found stage 1's residue within 0.17 mV of a reltol = 1e-4, trtol = 7 record without bypass (0.018
LSB at the input), no sub-ADC decision changed, and three of the 112 codes differed by one LSB.
