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
| Gain at +-0.6 V against +-0.1 V, worse polarity | 0.058 % | 0.229 % | 0.041 % | 0.170 % |
| Gain at +-0.72 V against +-0.1 V, worse polarity | 0.116 % | 0.220 % | 0.082 % | 0.255 % |

The ota1 of the first cut gave 0.219 % and 0.113 % at +-0.6 V at ss_cold and at the slow-hot
point. Two runs whose netlists differed only in how the replica devices were written gave figures
up to 0.04 % apart, through the time steps, which is the resolution of these figures. The slopes
between neighbouring inputs at D = +1, from the earlier of those runs, show two separate effects:

| Slope | tt | ss_cold | ff_hot | slow-hot | slow-hot, first cut |
|---|---|---|---|---|---|
| 0.25 to 0.35 V of input (residue -0.1 to +0.1 V) | 1.9945 | 1.9945 | 1.9952 | 1.9929 | 1.9939 |
| 0.35 to 0.6 V | 1.9959 | 1.9997 | 1.9960 | 1.9972 | 1.9962 |
| 0.6 to 0.66 V (residue 0.6 to 0.72 V) | 1.9976 | 1.9941 | 1.9949 | 1.9957 | 1.9816 |

The last line is ota1's compression once a cascode leaves saturation. It was 0.6 % at the slow-hot
point in the first cut, and the new cascode bias removed it. The middle line is the failure: at
ss_cold the stage has 0.26 % more gain between 0.1 and 0.6 V of residue than around zero, which
alone takes the +-0.6 V figure over its row.

## Cause

Not found. A static error of ota1 would lower the gain as the residue grows, not raise it. The
output common mode still moves by 1 to 2 mV from one conversion to the next after the ten warm-up
conversions, and stage1_settle shows that a common-mode excursion turns into a differential error
while the outputs are apart. A common mode that drifts across the conversions of one decision is
therefore the first candidate. No run with more warm-up conversions or with the common mode settled
first has been made.

## Fix

None yet. The rows stage1_gain_06 and stage1_gain_06_slow_hot stand in signoff/pending with their
figures. The next runs are stage1_gain with twice the warm-up, and with the conversions of each
decision in the reverse order, which would show whether their order moves the figure.
