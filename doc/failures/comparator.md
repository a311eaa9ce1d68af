# Comparator: kickback turned into a threshold gain error

## What failed

The first comparator (4/0.5 input pairs, 0.8 pF MIM on every ladder tap) put both stage-1 thresholds 12 to 17 mV too far out (upper +17.1 mV, lower -12.4 mV, no mismatch, tt) in subadc_threshold. The systematic budget is 5 mV.

## Cause

When CK rises, the four input transistors turn on and their drains fall, which pulls charge out of every gate. The held output (2 kOhm, 300 fF a side) dropped by about 12 mV, the taps by about 4 mV. At a threshold the input pair sits at 0.875/0.725 V against the reference pair at 0.725/0.875 V, so a common-mode drop that is larger on one pair than on the other changes its gain, and 150 mV times a few percent of gain is the error seen. The higher gate also conducts more and is kicked harder, which adds a differential part of the same sign.

The error follows the difference between the two kicks. With the held output made stiff (1 Ohm), the upper threshold moved inward instead.

## Fix

Each tap is now decoupled by about 300 fF (cap_mim_m3_1, 12.2 um square), close to the capacitance on the held output, so both pairs see nearly the same kick. The same bench then gives -1.8 mV (lower) and +3.8 mV (upper) as the mean of 30 mismatch samples at tt.

## Still open

Back-end comparators that latch together (stages 2, 4 and 6 on the falling edge of P2E) kick TAP3 and TAP5 three times as hard as the two stage-1 comparators do. Their threshold error has to be checked in the back-end stage bench.

## Later figures

The figures above come from the first subadc_threshold deck, which drove the comparators from an
ideal source. The deck now searches both thresholds through the whole stage 1 (held-output-charge.md),
where the held output's gain and common mode add a few millivolts of their own.
