# mdac1: held output 10 % low from the C1 switch's charge

## Design

Stage 1 samples the input on C1 and C2 and, at the start of the gain phase, holds it with C2 around
ota1 while C1 floats. The two comparators of the sub-ADC decide on that held output at P2D, so its
gain sets where the thresholds sit in input terms.

## What failed

In stage1_settle at tt, a 160.0 mV input gave a held output of 144.6 mV, 9.6 % low, and 4.6 to
12 % low over the corners. The upper threshold then sat 7 to 20 mV further out than the ladder put it.

## Cause

C1 was connected to the sampled node TPP by a transmission gate (NMOS 5/0.35, PMOS 10/0.35, LVT)
driven by P1. When it opened, the channel charge it left on C1's plate depended on the input, about
22 fF a volt on each side, so 1.8 fC at 80 mV. C1 then floated through the hold and passed that
charge to the summing node, where C2 turned it into 9 mV of output on each side. The bottom-plate
switch does not help here, since C1's plate stays open until the DAC closes.

## Fix

C1 now has its own switch from the input, a second device (MS1, W = 2, L = 0.15) on the boosted gate
of each boot switch, and the transmission gate is gone. A bootstrapped channel holds a nearly
constant charge, and what is left follows the body effect and the gate overlap. We swept its width
on the schematic with the held output read as P2D starts to rise, before the comparators kick it:

| MS1 width (um) | tt | ss_cold | ff_hot |
|---|---|---|---|
| 6 | +1.4 % | +1.5 % | +2.1 % |
| 3 | +0.75 % | +0.64 % | +1.1 % |
| 2 | +0.47 % | +0.37 % | +0.70 % |

W = 2 gives about 430 ohm with VDD on the gate, which settles C1's 200 fF in 90 ps, and the
difference from C2's path is a common delay of a few tens of picoseconds, so it costs nothing at
4.9 MHz. stage1_settle prints the held error at every corner (held_error_pct).
