# Oroval-Pipe

Oroval-Pipe is an 8-bit, 10 MS/s pipelined ADC hard macro in SKY130 for the receive channel of a
wearable ultrasound patch. It runs from one supply of 1.62 to 1.98 V over -40 to 105 C and takes a
1.2 Vpp differential full scale around 0.8 V.

The first stage has no front-end sample-and-hold. Its MDAC samples the input directly, and at the
start of the gain phase it holds that sample with C2 closed around the OTA and C1 floating, while the
stage-1 sub-ADC latches on the held output. Only then is the DAC applied and the gain of two formed,
so the MDAC and the sub-ADC share one sampling instant at any input frequency. A current-starved delay
cell with its current sources between the inverter drains (I. Ahmed and D. A. Johns, "A High Bandwidth
Power Scalable Sub-Sampling 10-Bit Pipelined ADC With Embedded Sample and Hold", Section IV.C), trimmed
once in production through four pins, sets that delayed phase to 18 % of the gain phase.
Five copies of one plain 1.5-bit stage and a 2-bit flash follow, and the SystemVerilog logic aligns
the decisions and adds the overlapping codes.

```
 VINP/VINN ──> STAGE 1 (embedded S/H MDAC) ──> STAGE 2 ──> ... ──> STAGE 6 ──> 2-BIT FLASH
                 │ held output ──> SUB-ADC 1 (latched on P2D)     (stage_backend, five times)
 CLK ──> CLOCK_GEN ──> P1 P1E P2 P2E ──> DELAY_CELL (TRIM[3:0]) ──> P2D
                                 P2, P2D ──> DELAY_OUT (TEST, TEST_SELECT) ──> DELAY_OUT pin
 IBIAS ──> BIAS        VREFP/VREFN ──> STAGE1_LADDER ──> stage-1 thresholds
                                    REF_LADDER ──> thresholds of stages 2 to 6 and the flash
 15 decisions ──> STAGE_ALIGN + ERROR_CORRECT + ADC_DIGITAL (SystemVerilog) ──> DOUT[7:0], DVALID
```

The datasheet, doc/datasheet.md, gives the ports, timing, trim procedure, model curves, power by
block, layout and the notes on each part. The figures below come from runs named beside them.

## Results

Every figure in this section comes from the CI run of commit e56bec5 (`.ci/run` in a clean clone,
which runs `make check`), with stage 1 and ota1 extracted from layout/stage1.tcl and every other
block as schematic, unless the line says otherwise. The record trims the part first through
DELAY_OUT, as in production, and keeps that code at its corner. The slow-hot point is the ss
process at 1.62 V and 105 C. A row given at fewer corners is judged only there.

| Row of the specification | Limit | tt | ss_cold | ff_hot | slow-hot | Source |
|---|---|---|---|---|---|---|
| code_error, 100 conversions at 4.9 MHz, -0.5 dBFS | at most 3 LSB | 0.71 LSB | 0.60 LSB | 0.63 LSB | | transistor record |
| startup | at most 20 conversions | 7 | 7 | 7 | | transistor record |
| power, supply and references, judged at tt | at most 9 mW (4 mW stretch) | 2.553 mW | 2.151 mW | 3.059 mW | | transistor record |
| residue_settling | at most 1.2 mV | 0.0111 mV | 0.312 mV | 0.0141 mV | 0.0227 mV | stage1_settle |
| delay_phase, over 1.62 to 1.98 V and -40 to 105 C | 12 to 25 % | 17.58 to 20.84 % | 16.83 to 20.96 % | 17.43 to 20.14 % | | delay_trim, schematic |
| subadc_threshold_upper, 3 sigma of 30 samples | within 60 mV | -25.8 to +34.9 mV | | | | subadc_threshold |
| subadc_threshold_lower, 3 sigma of 30 samples | within 60 mV | -30.4 to +27.4 mV | | | | subadc_threshold |
| ota1_dc_gain | at least 60 dB | 64.9 dB | 64.4 dB | 64.0 dB | 62.7 dB | ota1_loop |
| ota1_phase_margin | at least 60 deg | 93.3 deg | 98.7 deg | 89.1 deg | 105.9 deg | ota1_loop |
| ota1_hold_phase_margin | at least 45 deg | 84.4 deg | 70.0 deg | 82.6 deg | | ota1_loop |
| ota1_cm_phase_margin | at least 45 deg | 63.7 deg | 62.1 deg | 64.8 deg | | ota1_loop |
| ota2_phase_margin | at least 60 deg | 80.9 deg | 79.6 deg | 79.8 deg | | ota2_loop, schematic |
| ota2_cm_phase_margin | at least 45 deg | 66.7 deg | 65.3 deg | 68.4 deg | | ota2_loop, schematic |
| model_sndr, median of 200 parts | at least 46 dB (48 dB stretch at tt) | 48.97 dB | 49.04 dB | 48.87 dB | 48.97 dB | model |
| model_agreement, gap between model and record | at most 2 dB | 0.16 dB | 0.47 dB | 0.08 dB | | model and record |
| logic_failures and logic_vectors | 0 of at least 1000 | 0 of 2176 | | | | logic bench, RTL |
| logic_reset | 0 unknown bits | 0 | | | | reset test, RTL |
| logic_route | 0 violations | 0 | | | | routed logic |
| logic setup and hold slack, slow library | at least 0 ns | 43.13 and 0.68 ns | | | | routed logic |
| logic setup and hold slack, fast library | at least 0 ns | 46.97 and 0.21 ns | | | | routed logic |
| wake | at most 3 conversions | not built yet | | | | |

The transistor records gave an SNDR of 48.91, 49.40 and 48.96 dB at tt, ss_cold and ff_hot, with
trim codes 8, 11 and 6, against 49.07, 48.93 and 48.88 dB for the model on the same input. Their
SNDR comes from transient devices, which are silent in ngspice, so it holds quantisation, distortion
and settling but no thermal noise. The model's noise is an estimate from .noise, because ngspice has
no periodic noise analysis.

Every row of the specification that is built is met. The power-down mode and its `wake` row belong
to a later revision and stand in signoff/pending.

### Rows of our own

These rows judge stage 1 at the edges of its range, the boot switches and the trim through the pin.
They come from the same CI run and are judged as the specification's rows are.

| Row | Limit | tt | ss_cold | ff_hot | slow-hot | Status |
|---|---|---|---|---|---|---|
| delay_out_window, pin window less internal, over the supply and temperature points | within 0.25 ns | +0.035 to +0.095 ns | +0.021 to +0.107 ns | +0.045 to +0.080 ns | | met |
| delay_core_gap, P2 to P2D in adc_core less the trim deck | within 1 % | +0.32 % | +0.21 % | +0.33 % | | met |
| threshold_systematic_upper | within 5 mV | +1.5 mV | +7.5 mV | -3.5 mV | | open at ss_cold |
| threshold_systematic_lower | within 5 mV | -1.5 mV | -7.5 mV | +4.5 mV | | open at ss_cold |
| stage1_gain_06, gain at ±0.6 V against ±0.1 V | at most 0.1 % | 0.008 % | 0.006 % | 0.012 % | 0.027 % | met |
| stage1_gain_072, gain at ±0.72 V against ±0.1 V | at most 0.3 % | 0.013 % | 0.011 % | 0.022 % | 0.057 % | met |
| ota1_swing_margin, least Vds above Vdsat at ±0.72 V | at least 50 mV | | 19.2 mV | | 19.3 mV | open |
| boot_stress, largest voltage across two terminals | at most 1.95 V | 1.91 V | 1.81 V | | | met |
| boot_stress_ff_hot | at most the 1.98 V supply | | | 2.09 V | | open |
| boot_off_margin, switch off before P2 | at least 0.25 ns | 1.10 ns | 1.67 ns | 0.86 ns | | met |

Three rows stay open, each after at least three recorded attempts:

- The systematic thresholds at ss_cold come from each comparator's own kick, whose balance against
  ota1's held output moves with the corner, as the failure note on the ladder kick gives. The
  locked mismatch row keeps about 25 mV of margin.
- ota1's tail keeps 19 mV at ±0.72 V of residue, with the input common mode 0.1 V either way. The
  failure note on ota1's swing margins gives nine attempts at the bias and the tail, none of which
  reaches 50 mV on every device. The stage's gain rows at ±0.72 V are met.
- At ff_hot every device of the boot switch that a clock edge reaches sees up to 0.11 V more than
  the supply, and P1B itself reaches 2.02 V. The failure note on the boot switch edges gives ten
  attempts.

### Mismatch and the trim's spread

`make check` printed these from the same run. The 30 samples of subadc_threshold at tt gave a mean
of +4.56 mV and a sigma of 10.12 mV for the upper threshold, and -1.47 mV and 9.64 mV for the lower.

| Process corner | Code | Delayed phase, trimmed | Untrimmed (code 8) |
|---|---|---|---|
| tt | 8 | 17.58 to 20.84 % | 17.58 to 20.84 % |
| ss | 11 | 16.83 to 20.96 % | 20.47 to 25.04 % |
| ff | 6 | 17.43 to 20.14 % | 15.00 to 17.42 % |

Each range covers the four points of 1.62 and 1.98 V by -40 and 105 C. Untrimmed, ss at 1.62 V and
-40 C would leave the 25 % window. From the extracted stage 1, each output couples at most 0.005 fF
to a summing node, and C1/C2 comes out +0.011 % from one (differential).

## Crossings

`make crossings` runs each block's shortest bench once at four crossings of the ranges that no
corner of the specification covers (benches/crossings.toml), with stage 1 and ota1 extracted. It
runs outside CI. We ran every bench on the tree of commit 0b4500c, whose circuits are those of
commit e56bec5, except delay_trim and ota2_loop, which ran on the tree of commit a9708d1. Nothing in
the blocks that these two hold has changed since then.

| Row | Limit | ss, 1.62 V, -40 C, typical RC | ff, 1.62 V, 105 C | ss, 1.62 V, -40 C, low RC | ff, 1.98 V, 105 C, high RC |
|---|---|---|---|---|---|
| residue_settling | at most 1.2 mV | 0.144 mV | 0.0129 mV | 0.054 mV | 0.0173 mV |
| delay_phase, over 1.62 to 1.98 V and -40 to 105 C | 12 to 25 % | 17.18 to 21.22 % | 17.65 to 20.42 % | 16.61 to 20.44 % | 17.03 to 19.81 % |
| ota1_dc_gain | at least 60 dB | 64.4 dB | 62.0 dB | 64.4 dB | 64.0 dB |
| ota1_phase_margin | at least 60 deg | 98.3 deg | 98.6 deg | 97.4 deg | 91.8 deg |
| ota1_hold_phase_margin | at least 45 deg | 70.1 deg | 85.9 deg | 70.4 deg | 85.6 deg |
| ota1_cm_phase_margin | at least 45 deg | 63.1 deg | 64.3 deg | 64.2 deg | 62.6 deg |
| ota2_phase_margin | at least 60 deg | 78.4 deg | 81.9 deg | 76.9 deg | 82.1 deg |
| ota2_cm_phase_margin | at least 45 deg | 66.0 deg | 67.9 deg | 67.0 deg | 66.7 deg |
| Own: delay_out_window | within 0.25 ns | +0.036 to +0.112 ns | +0.034 to +0.076 ns | +0.051 to +0.116 ns | +0.023 to +0.071 ns |
| Own: systematic thresholds, upper and lower | within 5 mV | +7.5 and -6.5 mV | +7.5 and -6.5 mV | +6.5 and -6.5 mV | -1.5 and +3.5 mV |
| Own: stage1_gain_06 | at most 0.1 % | 0.007 % | 0.026 % | 0.008 % | 0.011 % |
| Own: stage1_gain_072 | at most 0.3 % | 0.013 % | 0.050 % | 0.015 % | 0.020 % |
| Own: ota1 swing margin | at least 50 mV | 18.5 mV | 42.2 mV | 17.7 mV | 41.8 mV |
| Own: boot stress | 1.95 V, or the supply above it | 1.80 V | 1.73 V | 1.80 V | 2.09 V |
| Own: boot_off_margin | at least 0.25 ns | 1.67 ns | 1.20 ns | 1.67 ns | 0.86 ns |

Every row of the specification holds at every crossing. Of our own rows, the systematic thresholds
miss at the three crossings at 1.62 V, the swing margin misses at every crossing, and the boot stress
misses at ff, 1.98 V, high RC, as it does at ff_hot.

## Extracted against schematic

The same benches with stage 1 and ota1 as schematic (`signoff sim signoff/adc.toml BENCH --corner
CORNER --schematic`), beside the extracted figures of the CI run:

| Figure | Corner | Schematic | Extracted |
|---|---|---|---|
| residue_settling | tt | 0.0091 mV | 0.0111 mV |
| residue_settling | ss_cold | 0.130 mV | 0.312 mV |
| residue_settling | slow-hot | 0.0127 mV | 0.0227 mV |
| Held output at the latch, input ±0.6 V | tt | -0.6013 and +0.6013 V | -0.6055 and +0.6059 V |
| Held output at the latch, input ±0.6 V | ss_cold | -0.5960 and +0.5959 V | -0.5988 and +0.5990 V |
| stage1_gain_06 and stage1_gain_072 | ss_cold | 0.007 and 0.013 % | 0.006 and 0.011 % |
| stage1_gain_06 and stage1_gain_072 | slow-hot | 0.027 and 0.058 % | 0.027 and 0.057 % |
| boot stress | tt | 1.95 V (MPASS) | 1.91 V (MON) |
| boot stress | ss_cold | 1.95 V (MPROT) | 1.81 V (MPROT) |
| boot stress | ff_hot | 2.14 V (MON) | 2.09 V (MON) |

The settling runs on the schematic were made on the tree of commit 0b4500c. The stage1_gain runs on
the schematic were made on the same bench before the boot switch gained MDC, which moved the
extracted figures by 0.003 %. The boot switch's schematic figures come from attempt 10 of the failure
note on its edges, which has the drawn sizes. Extraction slows the residue's settling at ss_cold
from 0.13 to 0.31 mV, which the failure note on the slow corner's settling explains with the 7 ns
common-mode tail after the DAC step. It stays a quarter of the limit. The extracted stage 1 holds
its sample 0.5 to 0.7 % higher than the schematic. Only the sub-ADC decides on the held output, and
3 to 4 mV lies well inside its redundancy.

## CPU time

The CI run of commit e56bec5 took 27 minutes 31 seconds of wall time and 180 minutes of user CPU on
8 cores, with the three configurations side by side. One ngspice thread each:

| Bench | tt | ss_cold | ff_hot | slow-hot |
|---|---|---|---|---|
| adc_record, with its trim search and the model's block simulations | 1181 s | 1306 s | 1143 s | |
| adc_model, block simulations and 200 parts | 236 s | 237 s | 206 s | 208 s |
| stage1_gain | 229 s | 246 s | 209 s | 210 s |
| stage1_settle in signoff/adc.toml | 132 s | 170 s | 142 s | 93 s |
| stage1_settle in signoff/stage1.toml | 145 s | 167 s | 127 s | |
| delay_trim, each supply and temperature point | 80 to 95 s | 83 to 94 s | 80 to 86 s | |
| subadc_threshold, nominal | 69 s | 76 s | 73 s | |
| subadc_threshold, 30 samples | 2706 s | | | |
| boot_edges | 50 s | 50 s | 62 s | |
| ota1_loop in signoff/adc.toml and signoff/ota1.toml | 22 and 43 s | 6 and 12 s | 6 and 20 s | 8 s |
| ota2_loop | 3 s | 5 s | 3 s | |
| The three planted faults | 212 s of wall time | | | |

`make record-subsampling` runs its three corners side by side in about 22 minutes of wall time.

## Input above Nyquist

`make record-subsampling` runs the transistor record with its input at 14.9 MHz, in the third
Nyquist zone, fitted at its 4.9 MHz alias. We ran it on the tree of commit 0b4500c, whose circuits
are those of the CI run, with stage 1 and ota1 extracted and every other block schematic:

| Corner | 4.9 MHz record (CI run) | 14.9 MHz record | Difference | Model at 14.9 MHz |
|---|---|---|---|---|
| tt | 48.91 dB | 49.49 dB | +0.58 dB | 50.09 dB |
| ss_cold | 49.40 dB | 48.83 dB | -0.57 dB | 49.62 dB |
| ff_hot | 48.96 dB | 49.54 dB | +0.58 dB | 50.09 dB |

No corner loses more than 1 dB up to the third zone. The datasheet gives stage 1's own sampling error
from the same runs and what sets the records apart.

## What stays open

- The three own rows above: the systematic thresholds at ss_cold, ota1's swing margin, and the boot
  switch's stress at ff_hot.
- The power-down mode and its `wake` row.
- The model is held against the transistors on one SNDR figure a corner at 4.9 MHz and on the three
  records above Nyquist. Its sampling instant is assumed, and it is not compared code by code.
- The reset test, the logic flow's electrical checks and the logic's power are as the design review
  lists them.

## Layout of the sources

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: ota1, ota2, bias, mdac1, mdac2, boot_switch, dac_logic, comparator, ref_ladder, stage1_ladder, delay_cell, delay_out, clock_gen |
| spice/ | hand-written levels above the leaves: stage1, stage_backend (with stage 6's dummy load), flash2, adc_core, and adc_logic, which runs the logic in ngspice through d_cosim on Icarus |
| rtl/, tb/ | the logic, and the co-simulation wrapper that writes the output codes |
| layout/ | the Magic script that draws ota1 and the assembled stage 1 |
| benches/ | ngspice decks of the specification's benches, and the crossing corners |
| oroval/ | the record and trim benches, the trim spread, the sine fit, the residue and coupling readers and the ngspice runner |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| doc/ | the design review, the notes on design failures, and the layout picture with its script |
| tests/ | the tests of the Python code, its cases, and the planted faults |

`make netlist` exports the xschem leaves to build/xschem, `make rtl` compiles the logic for the
co-simulation, and `make layout` draws the layout into build/layout. Nothing that they generate is
committed, except doc/stage1_layout.png, which `make layout-png` draws from the built GDS.

## Tools and set-up

The project needs ngspice (with d_cosim), xschem, Icarus Verilog, Magic, netgen, OpenROAD with its
flow scripts in $FLOW_HOME, Yosys, KLayout (with its
Python module for the layout picture), Python 3 and `signoff`, the project's sign-off command, which
is installed on the design machines. The SKY130 kit is read from
`$PDK_ROOT`. The Python packages (numpy, scipy, pytest, matplotlib) are installed by the make targets below.

Two commands do all of the set-up on a fresh machine:

- `make record` runs the whole converter at the typical corner and prints its figures.
- `make check` runs the tests, then `signoff run` on signoff/adc.toml (the whole converter),
  signoff/stage1.toml (the drawn stage 1) and signoff/ota1.toml (the drawn ota1) side by side, prints
  the CPU time of each bench, the mismatch statistics and the extracted coupling, and then the open
  items of `signoff/pending`. CI runs this command.

The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`, which CI prints. A row of that list
names a figure not yet met, or a part not built yet.
