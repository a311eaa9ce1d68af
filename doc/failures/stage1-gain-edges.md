# Stage 1: gain at +-0.6 V above its gain at +-0.1 V

## Design

stage1_gain compares the gain of stage 1 at each residue level with the gain at +-0.1 V. For one
decision, the two conversions at +-0.1 V give the reference gain and the input where the residue
crosses zero. The gain at a level is its residue over its input measured from that zero. Our own
rows hold it within 0.1 % at +-0.6 V and within 0.3 % at +-0.72 V.

The bench reads each residue as CLK falls through mid-supply, before P2E opens the bottom-plate
switch of stage 2. In stage 1, dac_logic keeps the DAC on C1 closed until P2 falls, which is after
P2E, so the residue that stage 2 samples is formed with the DAC closed.

## What failed

The CI run of the merged tree, on the extracted ota1, gave:

| Figure | tt | ss_cold | ff_hot | slow-hot |
|---|---|---|---|---|
| Gain at +-0.6 V against +-0.1 V, worse polarity | 0.065 % | 0.349 % | 0.002 % | 0.183 % |
| Gain at +-0.72 V against +-0.1 V, worse polarity | 0.140 % | 0.376 % | 0.096 % | 0.266 % |

At ss_cold the slope between the two inputs of the reference pair was 1.9913, and between 0.35 and
0.6 V of input it was 1.9997. The stage seemed to have 0.2 to 0.35 % more gain between 0.1 and 0.6 V
of residue than around zero, which ota1's compression cannot give. Before the rework of the boot
switch the same figure was 0.185 % at ss_cold. At reltol 1e-4 the two polarities had been up to
0.26 % apart, and the deck has run at 1e-5 since.

## Cause

The bench, not the stage. The deck selected the DAC from its own sources and released it at 1350 ns,
1450 ns and so on, which is the instant at which CLK crosses mid-supply and the residue is read. At
that instant the DAC switches were turning off. A probed copy of the deck at ss_cold, which adds
only saved vectors, showed this at D = +1:

| At the read instant | Residue +0.1 V | -0.1 V | +0.6 V | +0.72 V |
|---|---|---|---|---|
| C1 bottom plates, P less N (ideally 0.6 V) | 0.6292 V | 0.6280 V | 0.6259 V | 0.6253 V |
| Summing nodes, P less N | 18.6 mV | 17.5 mV | 14.8 mV | 14.1 mV |
| Across the flip switches, P less N | 10.4 mV | 8.3 mV | 5.1 mV | 4.1 mV |
| Residue change until P2E crosses mid-supply, 0.59 ns later | -12.1 mV | -12.8 mV | -10.5 mV | -10.4 mV |

The release transient differs from level to level, so the reference pair and the outer levels were
read at different points of it. A read taken in the middle of a fast transient would also explain
why the figure moved with reltol and with the netlist. The probed copy read 0.338 % where the
product deck read 0.349 %.

With the DAC held through the read (the same probed copy, with the DAC driven as described under
Fix), the C1 bottom plates are 0.6000 V apart, the summing nodes 0.05 to 0.49 mV, which is ota1's
static error, and the flip switches carry no current.

The growth from 0.19 to 0.35 % with the boot switch's rework is explained by the first boot switch,
whose netlist from before the rework was put into the probed copy in place of the present one. With
the bench corrected, the first boot switch gives -0.20 % at +-0.6 V at ss_cold. The residue of its
conversion at 0.25 V of input, just after the one at 0.35 V, came out 0.47 mV lower than with the
reworked switch, and 0.45 mV of that was already on the summing nodes before the DAC closed. The
first switch therefore had a real gain error of about -0.2 %, which hid part of the +0.35 % of the
old read. The reworked switch removed that error, and only the artefact remained.

## Runs

The product deck was run with `signoff sim signoff/adc.toml stage1_gain --corner ss_cold --out
build/NAME`, which simulates ss_cold and the slow-hot point. Every other run is a copy of the deck
that this command wrote for ss_cold, run with ngspice on its own. ota1 is extracted and the other
leaves are schematics in all of them.

| Run | +0.6 V | -0.6 V | +0.72 V | -0.72 V |
|---|---|---|---|---|
| Product deck, DAC released as CLK falls, ss_cold | +0.349 % | +0.345 % | +0.352 % | +0.376 % |
| The same, slow-hot point | +0.181 % | +0.183 % | +0.173 % | +0.266 % |
| Probed copy | +0.338 % | +0.340 % | +0.343 % | +0.371 % |
| Probed copy, stage 2's comparators held in reset | +0.342 % | +0.340 % | +0.346 % | +0.370 % |
| Probed copy, DAC through dac_logic, released as P2 falls | -0.006 % | -0.003 % | -0.011 % | -0.009 % |
| The same, slow-hot point | -0.026 % | -0.027 % | -0.056 % | -0.057 % |
| First boot switch, DAC released as CLK falls | +0.148 % | +0.144 % | +0.097 % | +0.120 % |
| First boot switch, DAC released as P2 falls | -0.201 % | -0.199 % | -0.263 % | -0.261 % |

Holding stage 2's comparators in reset moved nothing, so their kick at the end of the gain phase
plays no part. No run with the order of the conversions reversed, with the reference pair at D = 0
or with ideal switches was needed once the DAC release was found, and none was made.

## Fix

The bench now sets the decision of a dac_logic cell in each track phase and raises both of its valid
inputs 10 ns into the gain phase. dac_logic takes P2 as its phase, as in stage 1, so the DAC is
released as P2 falls, after the read. No circuit was changed. The rows stage1_gain_06,
stage1_gain_06_slow_hot and stage1_gain_072 left signoff/pending.

Figures of the corrected bench from `signoff sim signoff/adc.toml stage1_gain --corner CORNER --out
build/gfix_CORNER`, ota1 extracted. The gain errors are now negative at every point, which is ota1's
compression:

| Figure | Limit | tt | ss_cold | ff_hot | slow-hot |
|---|---|---|---|---|---|
| Gain at +-0.6 V against +-0.1 V, worse polarity | at most 0.1 % | 0.008 % | 0.006 % | 0.012 % | 0.027 % |
| Gain at +-0.72 V against +-0.1 V, worse polarity | at most 0.3 % | 0.013 % | 0.011 % | 0.022 % | 0.057 % |
| Stage gain at +-0.1 V | | 1.9969 | 1.9966 | 1.9965 | 1.9962 |
| Least Vds above Vdsat at +-0.72 V | at least 50 mV (ss_cold and slow-hot) | 43.1 mV | 19.2 mV | 41.5 mV | 19.3 mV |

The run at tt also gave 0.014 % and 0.025 % at 105 C. With ota1 as schematic (`--schematic`,
build/gfix_sch_ss_cold), ss_cold gave 0.007 % and 0.013 %, and the slow-hot point 0.027 % and
0.058 %.

The same bench reads ota1's swing margins, and the held DAC moves them. The tail keeps 19.2 mV at
ss_cold and 19.3 mV at the slow-hot point, against 21.8 and 24.1 mV from the read during the
release. At ss_cold the top PMOS sources come next with 44 mV. At the slow-hot point the PMOS and
NMOS cascodes keep 49 and 49.5 mV. Both margin rows stay in signoff/pending with these figures.

## Still open

With the DAC held, the residue of the probed copy still moves by up to 0.88 mV at ss_cold and
1.75 mV at the slow-hot point between CLK falling and P2E crossing mid-supply. In a probed copy of
the corrected deck at the slow-hot point, with the waveforms written out, the residue is still
within 1 uV of its value at the read 1 ns before it. It starts to move about 0.55 ns after CLK
falls, with the edges of P2E and P2EB, which cross within 20 ps of each other. By the time P2E has
fallen to 1.3 V, near where the bottom-plate switch of stage 2 opens, it has moved by 0.16 to
1.03 mV, and the largest moves are at 0.6 and 0.72 V of residue. Stage 2's comparators latch on P2EB,
and with them held in reset it moved by 0.11 to 0.66 mV. Part of the move is therefore their kick
and part comes from the clock edges. We have not found how much of it stage 2 keeps in its sample,
which a bench reading stage 2's own charge would show.
