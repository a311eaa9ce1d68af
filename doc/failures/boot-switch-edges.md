# Boot switch: overstress and a stuck turn-off at the clock edges

## Design

Each input of stage 1 has one bootstrapped switch with two outputs, MS onto C2 and MS1 onto C1,
both on the boosted node GATE. CB (200 fF) is charged to VDD in the hold and placed between VIN and
GATE in the track phase by MIN, MPASS and MON. MOFF and MPROT discharge GATE as P1 falls, and MHOLD,
gated by GATE, then keeps MPASS off.

## What failed

boot_edges runs stage 1 from clock_gen with the inputs at 0.5 and 1.1 V and prints, for every device
of both switches, the largest gate-source, gate-drain and drain-source voltage over two periods. On
the first schematic it gave these figures (`signoff sim signoff/adc.toml boot_edges --schematic`):

| Figure | ss_cold | ff_hot |
|---|---|---|
| Largest stress | 2.11 V (MPROT, drain-source) | 2.43 V (MON, gate-source) |
| Lowest BOT | -0.48 V | -0.48 V |
| Largest forward bias of the TOP well | 0.74 V | 0.85 V |
| Lowest TOP while P2 is high | 0.88 V | 1.13 V |

## Cause

There were two faults, one on each edge.

- As P1 falls, MON lets go of NPASS, and the fall of GATE couples NPASS down to -0.4 V through the
  gates of MPASS and MHOLD. MPASS then conducts harder than before, and MOFF and MPROT, both
  1 um wide, cannot pull GATE under TOP by a threshold, so MHOLD never turns on. GATE hangs at 0.2 to
  0.5 V for 2 to 5 ns while CB drains through MPASS, MPROT and MOFF, and MBOT drags BOT and TOP down
  with it. TOP falls to 0.88 V at ss_cold, and the VDD source of MTOP forward-biases its well.
- As P1 rises, MBOT releases BOT at the same instant that MON turns MPASS on. The charge that GATE
  takes then comes from a floating BOT, which undershoots to the junction clamp, and MON sees VDD
  plus that undershoot from gate to source.

## Attempts

Each attempt below was run on the schematic with the same deck.

1. MOFF 2 um, MPROT 3 um, MHOLD 1/0.15 um and MIN 3 um. The turn-off improved at ss_cold (TOP
   stays above 1.54 V in P2), but BOT still fell to -0.42 V at the rising edge, with MON at 2.04 V.
2. The first attempt with MBOT on a delayed copy of CKB from a slow local inverter (MDN and MDP,
   L = 1 um). BOT still fell to -0.46 V, now at the falling edge, because MPASS was still on there.
3. The second attempt with MVDD, a PMOS from VDD to NPASS on CK, which lifts NPASS to VDD as P1
   falls, so MPASS feeds GATE only while TOP is more than a threshold above VDD. The largest stress
   fell to 1.99 V at ss_cold (MPROT) and 2.12 V at ff_hot.
4. MPROT wider than MOFF (3 and 1.5 um), so that MID stays higher while GATE is discharged. Without
   the delayed MBOT, BOT fell to -0.39 V again (2.34 V on MON at ff_hot), so the inverter stays.

## Fix

The switch keeps the third and fourth attempts together: MIN 3 um, MBOT 2 um on the delayed phase
BOTG, MOFF 1.5 um, MPROT 3 um, MHOLD 1/0.15 um, and the new MVDD, MDN and MDP. MVDD and MDP sit in the
TOP well next to MTOP. With the extracted stage 1, ss_cold now gives 1.86 V at most (MON), BOT at
-0.24 V, TOP above 1.39 V in P2 and the switch off 1.67 ns before P2 starts.

## Still open

At ff_hot every device still sees its full 1.98 V supply, and the edges add to that. NPASS is
kicked above VDD through the gate of MVDD as P1 rises, and GATE dips just under ground, so MPASS
and MHOLD see 2.10 V from gate to drain on the schematic. The ff_hot row of boot_edges (at most the
supply) is listed as not yet met in signoff/pending. The TOP well is still forward-biased by 0.3 to
0.36 V for about 100 ps at each edge.
