# Stage-1 thresholds: the ladder's kick and the kick balance

## What failed

subadc_threshold used to hold stage 1 and stage 2's comparators only. With the whole analog core
written out in the deck (every back-end stage with its OTA, and the flash), the systematic
thresholds moved against the two-group deck as follows (no mismatch, 1 mV brackets):

| Corner | Two groups (upper, lower) | Whole core (upper, lower) |
|---|---|---|
| tt | -0.5, +2.5 mV | -0.5, -0.5 mV |
| ss_cold | +2.5, -2.5 mV | +5.5, -5.5 mV |
| ff_hot | -5.5, +6.5 mV | -2.5, +4.5 mV |

Stages 3 and 5 and the flash latch as CLK rises and stages 2, 4 and 6 reset then, 7 to 13 ns before
stage 1's P2D. Their kick was still on TAP3 and TAP5 when stage 1 latched. At ss_cold it took the
error past the 5 mV systematic budget. The two-group deck was already past it at ff_hot, which no
bench had printed.

## Cause

Two effects add. The other groups' kick decays with the ladder's common-mode time constant and is
still there at P2D. Beside it, each stage-1 comparator kicks its own two pairs as CK rises, and the
threshold moves with the difference between the drop on the held output and the drop on the taps
(see comparator.md). The held output's share depends on how fast ota1 answers, so the balance moves
with the corner: outward at ss_cold, inward at ff_hot.

## Fix

Stage 1's two thresholds now come from a string of their own (stage1_ladder), the main ladder's
string with the same units and 300 fF on every node, which no other comparator group touches. Its
two taps carry 450 fF (14.9 um square MIM) to split the corner-dependent balance. The runs below
are `signoff sim` of subadc_threshold with no mismatch, each an attempt at the tap capacitance:

| Stage 1's string, TAP3 and TAP5 | tt | ss_cold | ff_hot |
|---|---|---|---|
| taps only, 300 fF, whole core | | +0.5, +5.5 mV | |
| a copy of the main ladder, 300 fF on every node | | -0.5, -0.5 mV | -7.5, +8.5 mV |
| taps only, 1.2 pF | | +11.5, -10.5 mV | +3.5, -2.5 mV |
| 300 fF on every node, 600 fF on the taps | | +7.5, -6.5 mV | -1.5, +2.5 mV |
| 300 fF on every node, 480 fF on the taps | | +5.5, -4.5 mV | -3.5, +4.5 mV |
| 300 fF on every node, 450 fF on the taps (kept) | -0.5, +0.5 mV | +4.5, -4.5 mV | -3.5, +5.5 mV |

No single tap capacitance holds both ends within 5 mV, because the two corners sit about 9 mV apart.
The kept value leaves 5.5 mV at ff_hot (lower), within one bracket of the budget, and the locked
mismatch row (60 mV at 3 sigma) keeps about 25 mV of margin. The row threshold_systematic_lower stands in
signoff/pending with that figure.

## Still open

The corner dependence is the comparator's own kick against ota1's output. A comparator whose input
pair is isolated from the latch (a preamplifier or cascoded input drains) would remove it at the
cause. The comparator is drawn inside stage 1, so that change belongs with the next revision of
the stage-1 layout.

## Bench

The deck holds stage 1 with its own string, stage 2's MDAC and comparators on the main ladder, and
the comparator groups of stages 3 to 6 and the flash, each clocked as in adc_core, in place of the
whole back end (whose OTAs made each run 5 times slower). At ff_hot with the shared ladder this
reduced deck gave -2.5 and +4.5 mV, the same brackets as the whole core.

## Thresholds after a sample at the opposite extreme

With stage 1 on its own string, stage1_settle at ss_cold decided +0.16 V and -0.16 V as the middle
code: the held outputs were +158.3 and -158.9 mV after samples at -0.6 and +0.6 V, while
subadc_threshold, whose samples all sit near the threshold, finds ±154.5 mV there. The thresholds
therefore carry a few millivolts of the previous decision, which the threshold search cannot see.
The settling bench now drives ±0.17 V, which is still beyond the thresholds, with a residue step
of 0.43 V in place of 0.44 V.

## After the merge with ota1's new bias and the boot switch's rework

The CI run of the merged tree gave ±1.5 mV at tt, +7.5 and -7.5 mV at ss_cold and -3.5 and
+4.5 mV at ff_hot, with the kept 450 fF. ss_cold moved 3 mV further out, so the two ends now sit
about 11 mV apart, and both systematic rows stand in signoff/pending.
