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

The record's .control sets `xtrtol = 7`, ngspice's own default for analog circuits, before the
transient. The count of the 12-period run fell back to 4,463 accepted points and its time to 159 s.
Against a reltol = 1e-4 run of 22 periods, stage 1's residue at the end of each gain phase moved by
at most 0.03 mV and every code was the same, while reltol = 1e-3 flipped sub-ADC decisions and
one code, so the record stays at reltol = 3e-4.
