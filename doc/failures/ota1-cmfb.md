# ota1: CMFB switches off at 1.62 V and an output common mode 20 to 50 mV high

## What failed

In stage1_settle the outputs of ota1 settled at 0.822 V in the gain phase and 0.839 V in track at
tt, against VCM = 0.800 V, and up to 0.866 V over the corners. In ota1_loop the hold margin at
ss_cold was 49 degrees, and the open-loop gain showed a pole-zero doublet between 3 and 30 MHz at
1.62 V that was absent at 1.8 V.

## Causes

- **Dead switches.** Every CMFB switch and the output short were standard devices passing 0.7 to
  0.8 V. At ss, 1.62 V and -40 C their gate drive was 0.82 to 0.85 V against thresholds of 0.96 to
  1.1 V, so the refresh capacitors barely reached the control node or the outputs. The loop bench
  modelled stage 2's sampling network the same way, with standard switches, so at 1.62 V its load
  hung on the output through tens of kilohms. That series RC was the doublet, and it moved the hold
  crossing up to 333 MHz.
- **Static imbalance.** The tail units sit at Vds = 0.18 V and the sinks at 0.31 V, against 0.71 V
  on the bias diode, so at tt a unit gave 18.3 and 19.1 uA instead of 19.9 uA. The sinks then had to
  carry 9 uA more than the diode asked for, and the control node settled 15 mV above VBN. In a
  switched-capacitor CMFB that offset appears one for one at the output.
- **Charge taken at the kick.** The refresh capacitors left the control node on the falling edge of
  PA, together with the flip switches and the output short. At that instant the clock edges kick
  the outputs and the control node by tens of millivolts, so each cycle the refresh capacitors
  carried away the charge of a disturbed voltage. This added 5 to 12 mV, most at 1.98 V.

## Fix

- Every CMFB switch and the output short are LVT. The control-node side switches are of minimum
  size with a PMOS complement, since their charge lands on the control node.
- The top sources have 13 fingers instead of 14, which balances the sinks with the control node at
  VBN at every corner, since the triode loss of the tail tracks the bias.
- The control-node side of the refresh capacitors opens on PAE (P2E in stage 1), half a nanosecond
  before the edges, and the output side on PA, after stage 2 has sampled.
- The sense capacitors are 145 fF and a 200 fF capacitor ties the control node to ground, which
  keeps the common-mode margin with the outputs shorted above 55 degrees.
- ota1_loop now holds the real stage 1 around the OTA in each network (its MDAC, boot switches and
  comparators) and stage 2's mdac2 as the load, and its servo holds the sense capacitors where the
  switched-capacitor loop settles instead of forcing the output to VCM.

On the schematic the common mode then sits between -4.5 and +7.1 mV of VCM in track and in the gain
phase at tt, ss_cold, ff_hot, the slow-hot point and the four crossings, and the hold margin is at
least 68 degrees.
