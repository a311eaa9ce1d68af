# Bias: NMOS mirror ratio off by 8 to 20 %

## Design

The bias leaf takes the 20 uA IBIAS into an NMOS diode, mirrors it into a cascoded PMOS reference, and copies that reference to every output (IB1 at 20 uA, IB2 to IB6 and IBD at 10 uA).

## What failed

The first cut scaled the NMOS mirrors by width and finger count (a W = 8 um, nf = 2 diode against a W = 4 um, nf = 1 mirror). Every output came out 5 to 8 % low, and a second cut with 2 um fingers throughout (W = 8 um, nf = 4 against W = 4 um, nf = 2) came out 15 to 20 % low at every corner.

## Cause

The kit's nfet_01v8 does not scale with total width at a fixed finger width. At L = 2 um, Vgs = 0.75 V and Vds = 0.6 V (tt, 27 C) we measured:

| W (um) | nf | Id (uA) | Id per um (uA) |
|---|---|---|---|
| 2 | 1 | 4.33 | 2.16 |
| 4 | 2 | 7.89 | 1.97 |
| 8 | 4 | 19.49 | 2.44 |
| 8 | 1 | 20.33 | 2.54 |
| 16 | 8 | 38.97 | 2.44 |

The model bin is picked from the device geometry, and neighbouring bins disagree by up to 25 %. The pfet_01v8 scaled exactly with nf in the same test.

## Fix

Every NMOS current mirror is built from one unit device repeated as separate instances, never from a wider or multi-finger copy. The bias leaf uses a W = 4 um, L = 2 um, nf = 2 unit (two for the 20 uA diode) and a W = 16 um, L = 1 um, nf = 2 PMOS unit for every 10 uA output. The outputs are now within -3.2 % and +1.2 % of nominal over ss, tt and ff, 1.62 to 1.98 V and -40 to 105 C, with the load node at 0.5 to 0.8 V. ota1 and ota2 follow the same rule for their tail and sink units.
