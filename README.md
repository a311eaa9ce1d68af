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
 IBIAS ──> BIAS        VREFP/VREFN ──> REF_LADDER ──> comparator thresholds
 15 decisions ──> STAGE_ALIGN + ERROR_CORRECT + ADC_DIGITAL (SystemVerilog) ──> DOUT[7:0], DVALID
```

## Results

The figures below come from `make check` in a clean clone of commit 5676e02 (its CI run, 8 cores),
except the ota1_loop rows, which are `signoff sim signoff/adc.toml ota1_loop` runs of the next
commit, whose bench keeps a DC path only on floating nodes (doc/failures/ota1-loop-bench.md). Stage 1
and ota1 are the extracted layouts (capacitance only) in every bench that holds them, and every other
block is its schematic with junction areas and estimated wire loads. None is from the model, which is
not built yet. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high R and C) and ff_hot
(1.98 V, 105 C, low R and C). A figure "at 105 C" is the slow corner at its hot end, the slowest point.

| Row of the specification | Bench | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Code error from a best-fit sine, 100 conversions of 4.9 MHz at -0.5 dBFS | adc_record | at most 3 LSB | 0.80 LSB | 0.57 LSB | 0.61 LSB |
| SNDR of the same record (no thermal noise) | adc_record | printed only | 48.6 dB | 49.1 dB | 49.3 dB |
| Start-up from the supply ramp | adc_record | at most 20 conversions | 7 | 7 | 7 |
| Power from VDD and the references at 10 MS/s | adc_record | at most 9 mW (stretch 4 mW) | 2.55 mW | 2.14 mW | 3.05 mW |
| Residue settling, largest step (extracted stage 1) | stage1_settle | at most 1.2 mV | 0.012 mV | 0.30 mV (0.003 mV at 105 C) | 0.015 mV |
| Delayed phase after trim, 1.62 to 1.98 V and -40 to 105 C | delay_trim | 12 to 25 % | 17.6 to 20.8 % (code 8) | 16.8 to 21.0 % (code 11) | 17.4 to 20.1 % (code 6) |
| Stage-1 sub-ADC threshold error, 3 sigma of 30 samples | subadc_threshold | within 60 mV | upper -31.5 to +32.7 mV, lower -32.8 to +33.6 mV | | |
| ota1 open-loop gain in the gain-phase network (extracted ota1) | ota1_loop | at least 60 dB | 69.2 dB | 68.3 dB (65.7 dB at 105 C) | 68.7 dB |
| ota1 phase margin, gain phase (extracted ota1) | ota1_loop | at least 60 deg | 93.7 | 97.4 (106.0 at 105 C) | 89.3 |
| ota1 phase margin, hold | ota1_loop | at least 45 deg | 84.5 | 69.2 | 82.7 |
| ota1 CM margin, worst of track, hold and gain | ota1_loop | at least 45 deg | 64.3 | 62.4 | 65.8 |
| ota2 phase margin with stage 6's load | ota2_loop | at least 60 deg | 80.9 | 79.6 | 79.8 |
| ota2 CM margin, worst network | ota2_loop | at least 45 deg | 66.7 | 65.3 | 68.4 |
| Model SNDR at 4.9 MHz | adc_model | at least 46 dB | not built | not built | not built |

The record trims the part first, as in production, by the search of the delay_trim bench at 1.8 V
and 27 C (codes 8, 11 and 6). The untrimmed code 8 spreads from 15.0 to 25.0 % over the corners,
supply and temperature. The sub-ADC thresholds are searched through the whole stage 1 (boot
switches, the MDAC hold with C1 floating, ota1 with its CMFB and the comparators latching at P2D)
with mismatch on every device. Over the 30 samples they have a mean of +0.6 mV (upper) and +0.4 mV
(lower) and a sigma of 10.7 and 11.1 mV. Without mismatch they sit at -0.5 and +2.0 mV at tt,
+2.5 and -2.5 mV at ss_cold and -5.5 and +6.5 mV at ff_hot.

The record's SNDR comes from transient devices, which are silent in ngspice, so it holds quantisation,
distortion and settling but no thermal noise.

### Stage 1 on the bench

stage1_settle also prints what the sub-ADC sees. The held output is read as P2D starts to rise,
against the sampled input of 160 mV, and the output common mode is given against VCM:

| Figure | tt | ss_cold | ff_hot | ss_cold at 105 C |
|---|---|---|---|---|
| Held output error | +0.57 % | -0.05 % | +0.70 % | -0.42 % |
| Common mode, end of the gain phase | +2.3 mV | +0.4 mV | +6.9 mV | -0.2 mV |
| Common mode, track | +1.6 mV | -0.4 mV | +6.0 mV | -1.7 mV |
| Common mode, at P2D | +3.5 mV | +3.6 mV | +8.3 mV | +1.1 mV |

The first cut had a held output 10 % low and a common mode 30 to 50 mV high
(doc/failures/held-output-charge.md and ota1-cmfb.md).

### Crossings

`make crossings` runs each block's shortest bench once at the crossings of the ranges, outside CI,
with the corners of benches/crossings.toml. These runs were made on commit 5ffdbaf (subadc_threshold
on 5676e02, ota1_loop on the commit after it), extracted stage 1 and ota1, mismatch off:

| Crossing | ota1 gain, margin, hold, CM | ota2 margin, CM | Settling, held error, CM range | Delayed phase | Thresholds |
|---|---|---|---|---|---|
| ss, 1.62 V, -40 C, typical R and C | 68.3 dB, 97.2, 69.4, 63.4 deg | 78.4, 66.0 deg | 0.14 mV, 0.00 %, -0.7 to +3.9 mV | 17.2 to 21.2 % (code 9) | +1.5, -2.5 mV |
| ff, 1.62 V, 105 C | 65.9 dB, 99.1, 85.6, 65.2 deg | 81.9, 67.9 deg | 0.014 mV, +0.09 %, -5.0 to -3.5 mV | 17.6 to 20.4 % (code 7) | +5.5, -4.5 mV |
| ss with low R and C, 1.62 V, -40 C | 68.3 dB, 96.6, 69.7, 64.5 deg | 76.9, 67.0 deg | 0.050 mV, +0.09 %, -0.8 to +4.3 mV | 16.6 to 20.4 % (code 8) | -0.5, -1.5 mV |
| ff with high R and C, 1.98 V, 105 C | 68.6 dB, 92.0, 85.8, 63.6 deg | 82.1, 66.7 deg | 0.014 mV, +0.61 %, +5.2 to +6.8 mV | 17.0 to 19.8 % (code 9) | -3.5, +4.5 mV |

Every block works at every crossing and meets every row there, so no crossing became a row of its
own. On the schematic, ota1's hold margin is at least 68.6 degrees and its CM margin at least 56.8
degrees at every corner and crossing (`signoff sim --schematic` with the bench of the commit after
5676e02).

### Stage 1 layout

![Stage 1 layout](doc/stage1_layout.png)

Stage 1 is drawn in Magic Tcl by layout/stage1.tcl as one cell of 255 x 117 um (29,908 um2), with
ota1 (64 x 54 um) as its own cell. From left to right it holds the two boot switches, the MDAC with
C1 and C2 of both sides in one common-centroid array of 6.9 um MIM units inside a ring of 16 dummies,
ota1, the two comparators and the DAC logic. The summing nodes run alone on metal2 between the MDAC
and ota1, and the outputs run beside VSS shields. The picture is drawn from the built GDS by
doc/plot_layout.py (`make layout-png`).

From the extracted stage 1, `make check` prints the coupling of each output to each summing node:
0.003 fF from OUTP to VGP and 0.005 fF from OUTP to VGN, none from OUTN. With the wiring of the bottom
plates, C1/C2 comes out +0.004 % (P side) and +0.018 % (N side) from one, +0.011 % differential.
The extracted ota1 has 497 fF of wiring capacitance and stage 1 1,823 fF (the extraction is
capacitance only). Against the schematic, extraction moves the residue settling from 0.011 to
0.012 mV and the held output error from +0.44 to +0.57 % at tt, and slows each comparator's decision
at 10 mV from 0.78 to 1.34 ns (CK to VALID, measured once on the comparator cell alone), which the
gain phase absorbs.

### CPU time

The same CI run took these CPU times, one ngspice thread each, as ngspice accounts for its analyses:

| Bench | tt | ss_cold | ff_hot | Plan |
|---|---|---|---|---|
| adc_record (112 conversions from the ramp, with its trim search) | 21.0 min | 23.8 min (20.9 for the record alone) | 21.7 min | 25 min |
| stage1_settle, extracted (15 cycles), in adc.toml | 180 s | 203 s (136 s at 105 C) | 170 s | 3 min |
| stage1_settle, extracted, in stage1.toml | 206 s | 215 s | 187 s | 3 min |
| delay_trim (17 short runs), each supply and temperature point | 111 to 181 s | 103 to 115 s | 122 to 130 s | 1 min |
| subadc_threshold, 30 samples | 1,322 s, 44 s a sample | | | 1 min a sample |
| ota1_loop, in adc.toml and ota1.toml | 9 and 21 s | 5 and 12 s (6 s at 105 C) | 7 and 20 s | 30 s |
| ota2_loop | 4 s | 7 s | 3 s | 30 s |

The three configurations run side by side, and the whole of .ci/run took 24 minutes 26 seconds of
wall time and 128 minutes of CPU (user time of every process, Magic and KLayout included). The record
sets trtol to 10 and uses device bypass (oroval/record.py). `make record-accuracy` compares it at tt
with a record at reltol = 1e-4, trtol = 7 and no bypass: over 107 gain phases stage 1's residue moved
by at most 0.17 mV (0.018 LSB at the input), no sub-ADC decision changed, and three codes of the 112
differ by one LSB (run on commit 5676e02). delay_trim exceeds its plan because P2D now drives the
real comparators and DAC logic, which doubled each of its 19 runs.

### Open points

- The Python model, the logic bench, reset test and OpenROAD flow, their two planted faults and the
  datasheet are not built yet; they stand in signoff/pending.
- At ss_cold the residue settling error is 0.30 mV against 0.01 to 0.02 mV at the other corners,
  and the threshold search saw the held output carry about 0.5 % of the previous period's residue
  there. Both are far inside their limits, and their cause is not found yet.
- Without mismatch the thresholds at ff_hot sit 5.5 and 6.5 mV inside their ideal values, against a
  systematic budget of 5 mV in the plan, inside the locked 60 mV.
- The extracted comparator takes 1.34 ns from CK to VALID at 10 mV, against the plan's 1 ns at 5 mV.

## Ports

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V, one domain for analog and logic |
| VINP, VINN | analog in | 1.2 Vpp differential full scale around VCM (0.5 to 1.1 V on each side) |
| VREFP, VREFN, VCM | analog in | 1.1 V, 0.5 V and 0.8 V; Vref = VREFP - VREFN = 0.6 V |
| IBIAS | analog in | 20 uA into an on-chip NMOS diode |
| CLK | digital in | 10 MHz, 50 % duty; CLK high is the stage-1 gain phase |
| RST_N | digital in | asynchronous reset of the logic, low active |
| TRIM[3:0] | digital in | delay-cell bias trim, static, set once in production |
| DOUT[7:0], DVALID | digital out | offset binary code, registered on the rising CLK edge, 4 cycles of latency |

## Timing

| Phase | Nominal | Notes |
|---|---|---|
| P1 (stage-1 track) | 48 ns | about 1 ns of non-overlap on each side |
| P1E falling | 0.5 ns before P1 | stage-1 bottom-plate switch opens, the one sampling instant |
| P2 (gain phase) | 48 ns | C2 flipped around the OTA at its start |
| P2 to P2D | 18 % of P2 after trim | the specification window is 12 to 25 % |
| stage-1 DAC | after both comparators are valid | the same rule holds in every stage |
| residue deadline | P2E falling | stage-2 bottom-plate switch opens |

Stages 2, 4 and 6 sample in P2 and amplify in P1, stages 3 and 5 the other way round. The logic
captures D1, D2, D4 and D6 on the rising edge of CLK and D3, D5 and the flash on the falling edge.

## Layout of the sources

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: ota1, ota2, bias, mdac1, mdac2, boot_switch, dac_logic, comparator, ref_ladder, delay_cell, clock_gen |
| spice/ | hand-written levels above the leaves: stage1, stage_backend (with stage 6's dummy load), flash2, adc_core, and adc_logic, which runs the logic in ngspice through d_cosim on Icarus |
| rtl/, tb/ | the logic, and the co-simulation wrapper that writes the output codes |
| layout/ | the Magic script that draws ota1 and the assembled stage 1 |
| benches/ | ngspice decks of the specification's benches, and the crossing corners |
| oroval/ | the record and trim benches, the sine fit, the residue and coupling readers and the ngspice runner |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| doc/ | the design review, the notes on design failures, and the layout picture with its script |
| tests/ | the tests of the Python code, its cases, and the planted faults |

`make netlist` exports the xschem leaves to build/xschem, `make rtl` compiles the logic for the
co-simulation, and `make layout` draws the layout into build/layout. Nothing that they generate is
committed, except doc/stage1_layout.png, which `make layout-png` draws from the built GDS.

## Tools and set-up

The project needs ngspice (with d_cosim), xschem, Icarus Verilog, Magic, netgen, KLayout (with its
Python module for the layout picture), Python 3 and `signoff`, the project's sign-off command, which
is installed on the design machines. The SKY130 kit is read from
`$PDK_ROOT`. The Python packages (numpy, scipy, pytest) are installed by the make targets below.

Two commands do all of the set-up on a fresh machine:

- `make record` runs the whole converter at the typical corner and prints its figures.
- `make check` runs the tests, then `signoff run` on signoff/adc.toml (the whole converter),
  signoff/stage1.toml (the drawn stage 1) and signoff/ota1.toml (the drawn ota1) side by side, prints
  the CPU time of each bench, the mismatch statistics and the extracted coupling, and then the open
  items of `signoff/pending`. CI runs this command.

The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`, which CI prints. A row of that list
names a figure not yet met, or a part not built yet.
