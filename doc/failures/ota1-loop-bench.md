# ota1_loop: a common-mode margin of -231 degrees at the slow-hot point

## What failed

In the CI run of the extracted ota1, the gain-phase network's common-mode loop at ss, 1.62 V and
105 C gave a loop gain of 25 dB at 10 kHz, 12 dB at 100 kHz and 22 dB at 1 MHz, with the phase
wandering past -900 degrees, and the bench printed a margin of -231 degrees. No row judges the CM
margin at that point, and the hold and track networks were normal there.

## Cause

The bench gave the C1 plates of every network a DC path to VCM through 1 MH. In the gain network
those plates are already on VCM through the DAC switch, and the inductor in parallel with the
conducting switch spoiled the solution of the 105 C small-signal matrix. The margin then also took
the unwrapped phase at face value, though it had started a full turn away from zero.

## Fix

Only the floating nodes keep their 1 MH path: C1's plates in the hold network and stage 2's
summing nodes in the track network. Every phase curve is shifted by whole turns so that it starts
within 180 degrees of zero before its margin is read. The same point now gives 83.6 degrees, and the
other figures moved by less than 0.2 degrees.
