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

The rows ota1_swing_margin and ota1_swing_margin_slow_hot still stand open, for these reasons:

- The tail keeps 22 to 24 mV. It needs a wider input pair or a higher summing-node common mode.
- The PMOS cascode and the PMOS bias units keep 43 to 48 mV, since the bias grows faster with
  temperature than Vdsat does. A cascoded reference diode for MB0 and wider cascodes would widen
  the windows, at the price of redrawing the unit array and the PMOS row.
