# stage1_settle: a 7 ns tail after the DAC step at ss_cold

## Design

In the gain phase of stage 1, ota1 first holds the sample with C2 around it. The comparators latch
on P2D, dac_logic closes the DAC switches on C1, and the residue then settles from the held output
for what is left of the phase. ota1's CMFB holds only its capacitors in this phase, so the output
common mode is kept by the sinks that the control node drives.

## What failed

stage1_settle read 0.30 mV at ss_cold against 0.012 mV at tt. A review run had ruled out memory of
the previous sample, and the old bench compared two conversions (the measured one and a longer one
after it), so it could not tell settling from a drift between conversions.

The bench now reads both figures in one long gain phase. On the extracted stage 1 at ss_cold (run of
the new deck with the waveform written out, trim code 8, P2D at 24 % of the phase):

| Input | Step after the DAC closes | Error at the end of the phase |
|---|---|---|
| -0.6 V after +0.6 V | none | 0.014 mV |
| +0.6 V after -0.6 V | none | 0.014 mV |
| +0.16 V after -0.6 V | 0.44 V | 0.31 mV |
| -0.16 V after +0.6 V | 0.44 V | 0.32 mV |

At ss, 1.62 V and 105 C the same steps leave 0.017 mV. The error is therefore made inside one gain
phase, and only after the DAC step. With the later cascode bias of ota1 (the failure note on its
swing margins) the figures are 0.376 mV at ss_cold and 0.023 mV at the slow-hot point.

## Cause

In the +0.16 V conversion P2 rises 3.2 ns after CLK, P2D at 14.7 ns, the comparators decide at 16.5
and 17.5 ns and the DAC switch gate crosses mid-supply at 18.4 ns, which leaves about 32 ns. The
residue error then falls from 30 mV at 25 ns to 2.6 mV at 35 ns. Below that a second component
with a time constant of about 7 ns takes over (1.27, 0.64 and 0.31 mV at 40, 45 and 50 ns), against
0.8 ns for the differential loop, which crosses at 203 MHz in ota1_loop at ss_cold. Extrapolated
back to the DAC edge, the slow component holds about 5 % of the step.

The DAC edge also moves the output common mode by 10 mV and the CMFB control node by 8 mV, and both
recover with the same 7 ns. The summing node's differential error decays with it too. We read this as
a common-mode transient, settled by the sinks through the control node, that converts into a
differential error while the two outputs sit 0.44 V apart. Why the tail is so much weaker at
105 C was not looked into.

This was not confirmed by a run that holds the output common mode during the step, which would
separate the two loops. That run is the next step if the margin shrinks.

## Fix

None. The worst error, 0.38 mV at ss_cold, leaves a factor of 3 to the specification's 1.2 mV, and
ss_cold is also the corner with the latest DAC edge. stage1_settle now measures the largest DAC
steps at the end of the delayed-phase window, so any growth of this tail from more drawn wiring
shows up in its figure.
