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

The attempts were run with the same deck, on the schematic except where the extracted stage 1 is named.

1. MOFF 2 um, MPROT 3 um, MHOLD 1/0.15 um and MIN 3 um. The turn-off improved at ss_cold (TOP
   stays above 1.54 V in P2), but BOT still fell to -0.42 V at the rising edge, with MON at 2.04 V.
2. The first attempt with MBOT on a delayed copy of CKB from a slow local inverter (MDN and MDP,
   L = 1 um). BOT still fell to -0.46 V, now at the falling edge, because MPASS was still on there.
3. The second attempt with MVDD, a PMOS from VDD to NPASS on CK, which lifts NPASS to VDD as P1
   falls, so MPASS feeds GATE only while TOP is more than a threshold above VDD. The largest stress
   fell to 1.99 V at ss_cold (MPROT) and 2.12 V at ff_hot.
4. MPROT wider than MOFF (3 and 1.5 um), so that MID stays higher while GATE is discharged. Without
   the delayed MBOT, BOT fell to -0.39 V again (2.34 V on MON at ff_hot), so the inverter stays.
5. The third and fourth attempts drawn, with MDP and MVDD in the TOP well. On the extracted stage 1
   the largest stress was 2.36 V at tt and 2.61 V at ff_hot, now on MDP and MDN. The L = 1 um
   inverter is weak against its own gate capacitance, so each CK edge kicks BOTG to 2.45 V or
   -0.62 V before the inverter answers.
6. The inverter at L = 0.15 um. The kicks went, but so did the delay, and BOT fell to -0.41 V at
   ff_hot (2.38 V on MON).
7. The inverter at L = 0.5 um, driving MBOT at W = 3 um and L = 0.5 um, whose gate of 1.5 um2 holds
   BOTG and sets the delay with the inverter.

## Fix

The seventh attempt is drawn: MIN 3 um, MBOT 3/0.5 um on the delayed phase BOTG, MOFF 1.5 um,
MPROT 3 um, MHOLD 1/0.15 um, MVDD 1/0.15 um, and MDN and MDP at 0.42/0.5 um. MVDD and MDP sit in the
TOP well next to MTOP. These figures come from boot_edges on the extracted stage 1
(`signoff sim signoff/adc.toml boot_edges --corner CORNER`):

| Figure | ss_cold | tt | ff_hot |
|---|---|---|---|
| Largest stress, and its device | 1.85 V (MON) | 2.05 V (MDP) | 2.27 V (MDP) |
| Lowest BOT | -0.23 V | -0.15 V | -0.13 V |
| Largest forward bias of the TOP well | 0.36 V | 0.32 V | 0.35 V |
| Lowest TOP while P2 is high | 1.43 V | 1.62 V | 1.80 V |
| Switch off before P2 starts | 1.66 ns | 1.10 ns | 0.86 ns |

## Still open

ss_cold meets the kit's 1.95 V. At tt and ff_hot the CK edges still kick BOTG past the rails
through the inverter's gates, by about 0.25 V at tt and 0.29 V at ff_hot, so MDP sees more than the
supply from drain to source. A capacitor on BOTG, or an inverter whose PMOS sits in a well of its
own on VDD, would take the kick. Both rows of the largest stress are listed as not yet met in
signoff/pending. The TOP well is still forward-biased by 0.32 to 0.36 V for about 100 ps at each edge.
