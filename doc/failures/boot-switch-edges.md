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
8. MDC, a PMOS of 2/2 um with its gate on BOTG and its source, drain and well on VDD, in a well of
   its own. On the schematic the largest stress fell to 1.949 V at tt (MPASS, gate-drain), and MDP
   fell from 2.257 to 2.033 V at ff_hot, where MON now led with 2.141 V
   (`signoff sim signoff/adc.toml boot_edges --corner CORNER --schematic`).
9. MDC at 2.2/2 um. On the schematic the largest stress was 1.948 V at tt (MPASS, gate-drain) and
   1.948 V at ss_cold (MPROT, drain-source). The lowest BOT rose to -0.135 V at tt and -0.098 V at
   ss_cold, since BOTG now falls more slowly as P1 rises.
10. MDC at 1.9/2 um, the largest that fits in a well on VDD beside the TOP well, drawn. On the
    schematic the largest stress was 1.948 V at tt (MPASS, gate-drain), 1.949 V at ss_cold (MPROT,
    drain-source) and 2.141 V at ff_hot (MON), with MDP at 1.845, 1.655 and 2.035 V. The schematic
    leaves MPASS and MPROT within 2 mV of the rating, and the extracted stage 1 below keeps 40 mV.

## The kick on BOTG

We printed the nodes of both switches around each edge from a copy of the extracted ff_hot deck,
in which the supply was left at 1.8 V. P1 falls in about 60 ps. Within that time BOTG drops to
-0.25 V on both sides alike, although BOT and TOP move differently on the two sides, so the path is
CK itself, through the gates of MDN and MDP. MDN is still on as the edge starts and cannot hold
BOTG through an edge that fast, and MDP turns on late because its body sits on TOP, at VDD plus VIN.
BOTG is back at 0 V about 0.13 ns after its lowest point. As P1 rises, the same path lifts BOTG
about 0.13 V above VDD. The only other load on BOTG was the 1.5 um2 gate of MBOT, so the kick was
about 14 % of the supply. MDC adds 3.8 um2 of gate to BOTG. As a PMOS on VDD it is inverted while
BOTG is low, where the falling edge kicks, and an NMOS capacitor to VSS would be depleted there.
Its size is set by the space between the TOP well and the left cell edge, since both wells must
keep 1.27 um apart.

## Fix

The tenth attempt is drawn: MIN 3 um, MBOT 3/0.5 um on the delayed phase BOTG, MOFF 1.5 um,
MPROT 3 um, MHOLD 1/0.15 um, MVDD 1/0.15 um, MDN and MDP at 0.42/0.5 um, and MDC at 1.9/2 um.
MVDD and MDP sit in the TOP well next to MTOP, and MDC in a well on VDD left of it. These figures
come from boot_edges on the extracted stage 1
(`signoff sim signoff/adc.toml boot_edges --corner CORNER`), beside those of the seventh attempt:

| Figure | ss_cold | tt | ff_hot |
|---|---|---|---|
| Largest stress, and its device | 1.808 V (MPROT) | 1.910 V (MON) | 2.088 V (MON) |
| Seventh attempt | 1.85 V (MON) | 2.05 V (MDP) | 2.27 V (MDP) |
| Stress of MDP | 1.796 V | 1.863 V | 2.058 V |
| Lowest BOT | -0.108 V | -0.111 V | -0.109 V |
| Largest forward bias of the TOP well | 0.254 V | 0.290 V | 0.326 V |
| Lowest TOP while P2 is high | 1.441 V | 1.619 V | 1.797 V |
| Switch off before P2 starts | 1.666 ns | 1.099 ns | 0.860 ns |
| Lowest drive in the last 20 ns of track | 1.297 V | 1.398 V | 1.471 V |

The drive of the switch at the end of the track phase is about 0.01 V lower than with the seventh
attempt (1.31, 1.41 and 1.48 V), and the other figures held or improved. The drawn stage 1 passes
`signoff run signoff/stage1.toml -j 2`, with stage1_settle at 0.0111, 0.312 and 0.0141 mV at tt,
ss_cold and ff_hot.

## Still open

The row at ff_hot asks that no device see more than its supply of 1.98 V, and every device that a
clock edge reaches still does. Past MON, these were over 1.98 V in the extracted run above:

- MPASS and MHOLD, 2.069 V from gate to drain as P1 rises, and MTOP, 2.056 V as P1 falls.
- MBOT and MDN, 2.063 V, and MDP, 2.058 V, from the remaining kick on BOTG.
- MPROT, 2.015 V, and MOFF, 2.017 V. On MOFF this is P1B itself, which reaches 2.017 V, while P1
  dips to -0.023 V. We have not traced whether clock_gen or its loads cause that, but while the
  clock passes the supply, the row cannot be met inside the boot switch.

The TOP well is still forward-biased by 0.29 to 0.33 V for about 100 ps at each edge.

