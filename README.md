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

Every figure below is from the schematic with junction areas and estimated wire loads, simulated in
ngspice by `make check` in a clean clone of commit e6987a0 (the CI run of that commit, 8 cores). None
is from an extracted layout, since nothing is drawn yet, and none is from the model, which is not
built yet. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C, high R and C) and ff_hot
(1.98 V, 105 C, low R and C); a figure "at 105 C" is the slow corner at its hot end.

| Row of the specification | Bench | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| Code error from a best-fit sine, 100 conversions of 4.9 MHz at -0.5 dBFS | adc_record | at most 3 LSB | 0.65 LSB | 0.71 LSB | 0.62 LSB |
| SNDR of the same record (no thermal noise) | adc_record | printed only | 48.8 dB | 49.4 dB | 49.5 dB |
| Start-up from the supply ramp | adc_record | at most 20 conversions | 7 | 7 | 7 |
| Power from VDD and the references at 10 MS/s | adc_record | at most 9 mW (stretch 4 mW) | 2.58 mW | 2.20 mW | 3.05 mW |
| Residue settling, largest step | stage1_settle | at most 1.2 mV | 0.011 mV | 0.25 mV (0.014 mV at 105 C) | 0.012 mV |
| Delayed phase after trim, 1.62 to 1.98 V and -40 to 105 C | delay_trim | 12 to 25 % | 17.7 to 21.0 % (code 8) | 17.0 to 21.1 % (code 11) | 17.5 to 20.2 % (code 6) |
| Stage-1 sub-ADC threshold error, 3 sigma of 30 samples | subadc_threshold | within 60 mV | upper -24.2 to +31.9 mV, lower -27.0 to +23.4 mV | | |
| ota1 open-loop gain in the gain-phase network | ota1_loop | at least 60 dB | 67.9 dB | 66.9 dB (64.5 dB at 105 C) | 67.4 dB |
| ota1 phase margin, gain phase | ota1_loop | at least 60 deg | 86.3 | 72.9 (97.6 at 105 C) | 82.1 |
| ota1 phase margin, hold | ota1_loop | at least 45 deg | 82.9 | 49.1 | 75.8 |
| ota1 CM margin, worst of track, hold and gain | ota1_loop | at least 45 deg | 62.3 | 60.5 | 64.6 |
| ota2 phase margin with stage 6's load | ota2_loop | at least 60 deg | 80.9 | 79.6 | 79.8 |
| ota2 CM margin, worst network | ota2_loop | at least 45 deg | 66.7 | 65.3 | 68.4 |
| Model SNDR at 4.9 MHz | adc_model | at least 46 dB | not built | not built | not built |

The record trims the part first, as in production, by the search of the delay_trim bench at 1.8 V
and 27 C (codes 8, 11 and 6 at tt, ss_cold and ff_hot). The sub-ADC thresholds have a mean of
+3.9 mV (upper) and -1.8 mV (lower) with a sigma of 9.4 and 8.4 mV over the 30 samples.

The record's SNDR comes from transient devices, which are silent in ngspice, so it holds quantisation,
distortion and settling but no thermal noise.

The same run took these CPU times, one ngspice thread each, as ngspice accounts for its analyses:

| Bench | tt | ss_cold | ff_hot | Plan |
|---|---|---|---|---|
| adc_record (112 conversions from the ramp, about 1,400 MOSFETs) | 45.5 min | 49.3 min | 42.9 min | 45 min |
| stage1_settle (15 cycles) | 126 s | 157 s (95 s at 105 C) | 114 s | 2 min |
| delay_trim (17 short runs), each supply and temperature point | 63 to 76 s | 68 to 75 s | 68 to 77 s | 1 min |
| subadc_threshold, 30 samples | 410 s | | | 20 s a sample |
| ota1_loop | 10 s | 6 s (7 s at 105 C) | 9 s | 30 s |
| ota2_loop | 5 s | 7 s | 4 s | 30 s |

The three records run side by side, so the whole check took about 52 minutes on 8 cores. Even at
reltol 3e-4 (see doc/failures) the record is at or a little over its budget of 45 minutes. The run
needs about 170 CPU minutes in all, so on a 2-core machine it would take 90 to 100 minutes, near
CI's limit of 120.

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
| benches/ | ngspice decks of the specification's benches |
| oroval/ | the record and trim benches, the sine fit and the ngspice runner |
| signoff/ | the sign-off configuration, the locked limits and the list of open items |
| doc/ | the design review and the notes on design failures |

`make netlist` exports the xschem leaves to build/xschem, and `make rtl` compiles the logic for the
co-simulation. Nothing that they generate is committed.

## Tools and set-up

The project needs ngspice (with d_cosim), xschem, Icarus Verilog, Python 3 and `signoff`, the
project's sign-off command, which is installed on the design machines. The SKY130 kit is read from
`$PDK_ROOT`. The Python packages (numpy, scipy, pytest) are installed by the make targets below.

Two commands do all of the set-up on a fresh machine:

- `make record` runs the whole converter at the typical corner and prints its figures.
- `make check` runs the tests, then `signoff run signoff/adc.toml` over every corner, and prints the
  open items of `signoff/pending`. CI runs this command.

The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is listed in `signoff/pending`, which CI prints. A row of that list
names a figure not yet met, or a part not built yet.
