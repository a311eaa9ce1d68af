# Stage 1: gain at +-0.6 V above its gain at +-0.1 V

## Design

stage1_gain compares the gain of stage 1 at each residue level with the gain at +-0.1 V. For one
decision, the two conversions at +-0.1 V give the reference gain and the input where the residue
crosses zero. The gain at a level is its residue over its input measured from that zero. Our own
rows hold it within 0.1 % at +-0.6 V and within 0.3 % at +-0.72 V.

## What failed

The signoff sim runs of stage1_gain on the extracted ota1, with the cascode bias of the failure note
on ota1's swing margins, gave:

| Figure | tt | ss_cold | ff_hot | slow-hot |
|---|---|---|---|---|
| Gain at +-0.6 V against +-0.1 V, worse polarity | 0.062 % | 0.185 % | 0.005 % | 0.185 % |
| Gain at +-0.72 V against +-0.1 V, worse polarity | 0.137 % | 0.193 % | 0.094 % | 0.267 % |

Both polarities agree to 0.004 % at +-0.6 V. The slopes between neighbouring inputs at D = +1 show
two separate effects:

| Slope | ss_cold | slow-hot | slow-hot, first-cut ota1 |
|---|---|---|---|
| 0.25 to 0.35 V of input (residue -0.1 to +0.1 V) | 1.9947 | 1.9928 | 1.9939 |
| 0.35 to 0.6 V | 1.9992 | 1.9971 | 1.9962 |
| 0.6 to 0.66 V (residue 0.6 to 0.72 V) | 1.9966 | 1.9953 | 1.9816 |

The last line is ota1's compression once a cascode leaves saturation. It was 0.6 % at the slow-hot
point with the first-cut ota1, and the new cascode bias removed it. The middle line is the failure:
the stage has about 0.22 % more gain between 0.1 and 0.6 V of residue than around zero, which alone
takes the +-0.6 V figure over its row.

## What the figure can resolve

The first runs used the project's reltol of 1e-4. The same deck then gave 0.229 % at ss_cold, and
0.248 % at ss_cold and 0.445 % at the slow-hot point with twenty warm-up conversions in place of
ten, with the two polarities up to 0.26 % apart. The residues scattered by 0.1 to 0.3 mV between
runs, which is 0.1 % or more of the 0.2 V between the reference pair. The deck now sets reltol to
1e-5, at about twice the CPU time, and two runs whose netlists differ only in how the replica
devices are written then agree within 0.04 %.

## Cause

Not found. A static error of ota1 would lower the gain as the residue grows, not raise it. The
output common mode still moves by 1 to 2 mV from one conversion to the next after the ten warm-up
conversions, and stage1_settle shows that a common-mode excursion turns into a differential error
while the outputs are apart. A common mode that drifts across the conversions of one decision is
the first candidate, but twenty warm-up conversions did not remove the excess at reltol 1e-4.

## Fix

None yet. The rows stage1_gain_06 and stage1_gain_06_slow_hot stand in signoff/pending with their
figures. The next runs are stage1_gain at reltol 1e-5 with the conversions of each decision in the
reverse order, and with the reference pair taken at D = 0, which would show whether the order of
the conversions or the DAC step moves the figure.

## After the boot switch's rework

With the boot switch of the failure note on its edges (delayed bottom-plate phase, VDD clamp on the
pass gate), the CI run of the merged tree gave 0.349 % at ±0.6 V and 0.376 % at ±0.72 V at ss_cold,
against 0.185 and 0.193 % before, while tt, ff_hot and the slow-hot point barely moved. The excess
now takes the ±0.72 V row over its limit at ss_cold as well, and stage1_gain_072 stands in
signoff/pending beside stage1_gain_06. The gains at ±0.6 and ±0.72 V are almost equal there, so
the excess again lies between the reference pair at ±0.1 V and the rest, not in ota1's compression.
The boot switch changes what the sampling network leaves on C1 and C2, which is the next place to
look. No run has separated it yet.
