# ota1: hold-phase margin under 45 degrees at ss_cold

## Design

ota1 is a folded cascode with an LVT NMOS input pair and a switched-capacitor CMFB. In the hold network the feedback factor rises to about 0.8 with C1 floating, so the loop crosses over at two to three times the gain-phase frequency.

## What failed

The first sized ota1 (input pair W = 32 um, tail of ten 20 uA units, PMOS cascode W = 36 um) gave 43.2 degrees in the hold network at ss_cold in ota1_loop, against the 45 degree row. The same cut gave 78.9 degrees at tt and 72.3 degrees at ff_hot.

## Cause

At -40 C the input pair, close to weak inversion, has about 40 % more gm than at 27 C, and the hold loop crossed at 816 MHz. The second pole is the folding node, where the gate of the wide PMOS cascode and the drain of the top PMOS source dominate the capacitance.

## Fix

The tail went to eight units (160 uA), the top sources to seven PMOS units (140 uA each), the input pair to W = 24 um and the PMOS cascode to W = 28 um. The hold margin at ss_cold is now 49.1 degrees with the crossing at 748 MHz. The cost is open-loop gain at the slow hot point, 64.5 dB against the 66 dB budget (the locked row is 60 dB).

## Second look

The fix above treated the folding node, but the margin at ss_cold came mostly from the bench and
from the CMFB. At 1.62 V the standard switches of the bench's stage-2 load and of the CMFB were off,
which left a series RC on the output and lifted the crossing (see ota1-cmfb.md). With LVT switches
and the real stage 2 as the load, the same OTA core has 68 degrees in the hold at ss_cold.
