# MDAC: mid-rail switches off at ss, 1.62 V and -40 C

## What failed

stage1_settle at ss_cold gave a residue of -195 mV for an expected -280 mV, still drifting at the end of the gain phase (error 7.2 mV against 1.2 mV). At ss_cold with 105 C the sub-ADC decided differently in the measured and the final cycle (error 599 mV).

## Cause

The first MDACs used standard-threshold transmission gates for every switch that passes a signal near VCM: C1 to the sampled node, the flip switch, the bottom-plate switch, and the back-end input switches. At ss, 1.62 V and -40 C neither device of such a gate clears its threshold at 0.8 V, and a 4/8 um gate measured 27 kOhm. C1 never reached the input while tracking, and C2 reached the output only through tens of kOhm. The standard PMOS that connects C1 to VREFP (1.1 V across its gate) had the same problem, so C1 took more than 20 ns to reach the reference.

## Fix

Those switches are now LVT devices at L = 0.35 um, widened 2.5 times, and the VREFP switch is an LVT PMOS. The same gate measures 2 kOhm at that corner. stage1_settle now gives 0.25 mV at ss_cold, 0.014 mV at ss_cold with 105 C, 0.011 mV at tt and 0.012 mV at ff_hot (the same deck, run by hand on the new netlists).
