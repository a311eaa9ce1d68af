# ota1: cascodes out of saturation at +-0.72 V of residue

## Design

ota1 is a folded cascode. VCN comes from a small NMOS diode (MBND) fed by one PMOS unit, and VCP
from a small PMOS diode (MBPD) fed by one NMOS unit (MB2). The sub-ADC's 60 mV threshold budget
takes the residue to +-0.72 V, so each output must reach 0.44 V and 1.16 V. At 1.62 V that leaves
0.44 V for a sink and an NMOS cascode, and 0.46 V for a top source and a PMOS cascode.

## What failed

stage1_gain prints Vds minus Vdsat of every device class at +-0.72 V, read from replica devices that
copy the node voltages of the extracted ota1. Its first run, on ota1 as first drawn (MBND W = 1 um,
L = 1.5 um, MBPD W = 1 um, L = 0.5 um) with the input common mode at VCM, gave these least margins:

| Device | tt | ss_cold | ff_hot | ss, 1.62 V, 105 C |
|---|---|---|---|---|
| NMOS cascode (MNCP, MNCN) | -12 mV | 62 mV | -83 mV | -113 mV |
| PMOS cascode (MPCP, MPCN) | 200 mV | 99 mV | 324 mV | -32 mV |
| sinks | 179 mV | 163 mV | 176 mV | 188 mV |
| top sources | 125 mV | 94 mV | 133 mV | 132 mV |
| tail | 48 mV | 22 mV | 73 mV | 24 mV |
| MB2, VCP's current sink | 208 mV | 4 mV | 461 mV | 55 mV |
| MBP3C, VCN's PMOS cascode | 257 mV | 164 mV | 378 mV | -49 mV |

The NMOS cascode was in triode at three of the four points, and the stage's slope between 0.6 and
0.72 V of residue was 0.6 % below its slope around zero at the slow-hot point.

## Cause

The bias diodes gave the sinks and the top sources far more than they need, and more at 105 C than
at -40 C. The sinks sat at 0.28 V at ss_cold and 0.39 V at the slow-hot point, where each needs
about 0.21 V (Vdsat 0.16 V plus 50 mV). With the schematic's Vdsat values at the slow-hot point,
both devices of a branch keep 50 mV only inside a window of 19 mV for the sink node (0.206 to
0.225 V) and 14 mV for the folding node (1.398 to 1.412 V). MB2 sat on VCP, 0.10 V at ss_cold. The
tail's Vds is the summing node's 0.8 V minus the LVT pair's Vgs, which no cascode bias reaches.

## Attempts

Each was simulated with ota1 as schematic, in stage1_gain's netlist up to the +0.72 V conversion at
ss_cold and at the slow-hot point, and in ota1_loop at ff_hot and the slow-hot point. The tail is
left out of the least margin, since no attempt moved it by more than 10 mV.

| MBND W/L | MBPD W/L | Top source fingers | Least margin, ss_cold | Least margin, slow-hot | A0, slow-hot | Output CM error, ff_hot and slow-hot |
|---|---|---|---|---|---|---|
| 1/1.5 (first cut) | 1/0.5 | 8 um | 0 mV (MB2) | -112 mV (MNCN) | 65.7 dB | 9.0 and 10.7 mV |
| 1/0.7 | 1.4/0.5 | 8 um | 49 mV (MB2) | 18 mV (MPCP) | | |
| 1/0.6 | 1.2/0.5 | 8 um | 25 mV (MB2) | -12 mV (MPCP) | | |
| 1/0.6, PMOS cascodes L = 0.35 | 1.4/0.5 | 8 um | 49 mV (MB2) | 7 mV (MPCP) | | |
| 1/0.6 | 1.6/0.5 | 8 um | 39 mV (MBP3) | 41 mV (MPCP) | 61.2 dB | 16.0 and 16.0 mV |
| 1/0.6 | 1.3/0.5 | 7.8 um | 37 mV (MB2) | 9 mV (MPCP) | 64.0 dB | 8.7 and 9.0 mV |
| 1/0.6 | 1.5/0.5 | 7.8 um | 48 mV (MBP3) | 36 mV (MPCP) | 62.8 dB | 8.5 and 8.7 mV |

The fifth line was drawn first. ota1.toml ended SIGNOFF PASS, but the output common mode sat 16.5 mV
above VCM at ff_hot. Lowering the sinks' Vds makes them carry less current than the bias diode MB0,
which sits at 0.7 V, and the switched-capacitor CMFB turns that into an offset one for one. Taking
2.5 % off the top sources (fingers of 7.8 um in place of 8 um) moves the balance back.

## Fix

The last line is drawn: MBND W = 1 um, L = 0.6 um, MBPD W = 1.5 um, L = 0.5 um, and the 26 fingers
of the top sources at 7.8 um. On the extracted ota1, stage1_gain now gives at +-0.72 V:

| Device | ss_cold | ss, 1.62 V, 105 C |
|---|---|---|
| NMOS cascode | 161 mV | 49 mV |
| PMOS cascode | 150 mV | 43 mV |
| sinks | 67 mV | 63 mV |
| top sources | 48 mV | 66 mV |
| MBP1 and MBP3, the PMOS bias units | 46 mV | 64 mV |
| MB2 | 63 mV | 149 mV |
| tail | 22 mV | 24 mV |

The stage's slope between 0.6 and 0.72 V of residue at the slow-hot point is now within 0.1 % of
its slope between 0.1 and 0.6 V. The cost is open-loop gain: the extracted ota1 gives 64.9, 64.4
and 64.0 dB at tt, ss_cold and ff_hot and 62.7 dB at the slow-hot point, against 69.2, 68.3, 68.7
and 65.7 dB before. The phase margins moved by less than 1 degree and the output common mode stays
within 10 mV of VCM in ota1_loop.

## Attempts at the tail

The tail's Vds is the summing node's common mode less the Vgs of the LVT pair, so it can be raised
by a lower tail Vdsat, a lower pair Vgs or a higher summing node. We tried one of each on the
schematic. Each attempt was judged with `signoff sim signoff/adc.toml stage1_gain --corner ss_cold
--schematic` (ss_cold and the slow-hot point), with ota1_loop at tt, ss_cold and ff_hot and with
stage1_settle at ss_cold, all on the schematic. The first line is the drawn design in the same runs.

| Attempt | Tail, ss_cold and slow-hot | Least margin, ss_cold | Least margin, slow-hot | A0 at tt, ss_cold, ff_hot, slow-hot | Output CM in the gain phase, ss_cold and slow-hot | Residue settling, ss_cold |
|---|---|---|---|---|---|---|
| Drawn design | 23 and 26 mV | 23 mV (tail) | 26 mV (tail) | 65.1, 64.6, 64.2, 62.8 dB | -5.4 and +8.7 mV | 0.13 mV |
| Tail units at L = 0.5 um on their own diode | 56 and 65 mV | 46 mV (MPSN) | 38 mV (MPCN) | 64.8, 63.5, 64.5, 62.7 dB | +0.9 and +9.8 mV | 0.17 mV |
| Input pair doubled, W = 48 um, nf = 8 | 47 and 60 mV | 47 mV (tail) | 43 mV (MNCP) | 66.3, 66.0, 65.2, 64.1 dB | -9.0 and +4.2 mV | two wrong decisions |
| Summing nodes reset to 0.863 V | 74 and 77 mV | 49 mV (MBP3) | 41 mV (MNCP) | 66.3 dB at ss_cold, 64.4 dB at slow-hot | -12.6 and 0.0 mV | two wrong decisions |

- **Shorter tail.** The eight tail units go to W/L = 8/0.5 and mirror a diode MTD of the same size,
  fed by a ninth PMOS unit on VBP with a cascode on VCP, as MBP3 and MBP3C feed MBND. This adds
  20 uA. For this run the tail replica in stage1_gain was set to L = 0.5 um with its gate on the
  new diode. The tail then keeps 56 mV, but the fold takes more of the top sources' current and
  the top sources drop from 50 to 46 mV at ss_cold. An operating point of ota1_loop's gain network
  (ngspice run directly on a copy of the schematic deck) shows why: at ss_cold a tail unit carries 15.9 uA,
  where the diode carries 18.8 uA and a unit of the drawn design 17.2 uA. The same operating
  point rules out shortening the units on MB0 without their own diode, which gave 22.4 uA a unit
  at the slow-hot point and put the output common mode 45 mV below VCM. The gain-phase margins stay
  at 90 degrees or more, the hold and common-mode margins within 2 degrees of the drawn design's,
  and settling at the slow-hot point is 0.015 mV.
- **Wider pair.** Doubling the pair raises the tail's margin by 24 mV at ss_cold and 34 mV at the
  slow-hot point and A0 by 1.0 to 1.4 dB. The loop crossing stays within 4 % (242.7 against
  251.7 MHz at ss_cold, 120.2 against 119.7 MHz at the slow-hot point), the gain-phase margins
  are 89 degrees or more, and the hold and common-mode margins move by less than 1 degree.
  The tail still keeps only 47 mV at ss_cold. In stage1_settle at ss_cold two of the sub-ADC's
  decisions come out wrong, so residue_settling reads 1000 mV there, and the slow-hot point
  settles to 0.014 mV.
- **Higher summing node.** A divider from VREFP to VCM inside mdac1 (res_high_po_0p35 of L = 40 and
  10 um, with 800 fF of MIM to ground) sets the bottom-plate switches at 0.863 V, and draws
  5.4 uA from VREFP into VCM at ss. The tail gains 51 mV. ota1_loop returns the summing nodes to
  VCM through its inductors, so it cannot see this change. Its A0 and output common mode above
  come from copies of the two decks that signoff wrote for ss_cold and the slow-hot point, with
  those inductors returned to 0.863 V, run in ngspice directly (phase margin 95 and 108 degrees, tt and ff_hot not run). The
  output common mode moves to 12.6 mV below VCM at ss_cold, and stage1_settle at ss_cold again
  gives two wrong decisions.

We did not trace the wrong decisions of the second and third attempts. stage1_settle's held-output
error at ss_cold is -0.74 % and -0.62 % there, against -0.68 % in the drawn design.

None of the attempts meets 50 mV at either point, and no tail attempt can. With the tail out of
the count, the schematic's least margin is 48.5 mV at ss_cold (MBP3, a PMOS bias unit) and 38 mV at
the slow-hot point (the PMOS cascode), and the extracted ota1 gives 46 and 43 mV. The drawn design
is unchanged.

## What stays open

The rows ota1_swing_margin and ota1_swing_margin_slow_hot still stand open, for these reasons:

- The tail keeps 22 to 24 mV on the extracted ota1. The shorter tail on its own diode is the best
  of the three attempts, at 1.1 dB of A0 at ss_cold and 20 uA. It is worth drawing once the bias
  windows below are widened, with the top sources retuned for its lower unit current.
- The PMOS cascode and the PMOS bias units keep 43 to 48 mV, since the bias grows faster with
  temperature than Vdsat does. A cascoded reference diode for MB0 and wider cascodes would widen
  the windows, at the price of redrawing the unit array and the PMOS row.

The attempts above ran on the stage1_gain deck that released the DAC as CLK fell. With the DAC held
until P2 falls, as the failure note on stage 1's gain at the edges describes, the extracted ota1
keeps 19.2 mV at ss_cold and 19.3 mV at the slow-hot point, both on the tail (`signoff sim
signoff/adc.toml stage1_gain` at each point). The attempts were not rerun on that deck.
