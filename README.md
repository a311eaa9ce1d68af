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
 IBIAS ──> BIAS        VREFP/VREFN ──> REF_LADDER ──> comparator thresholds
 15 decisions ──> STAGE_ALIGN + ERROR_CORRECT + ADC_DIGITAL (SystemVerilog) ──> DOUT[7:0], DVALID
```

The datasheet, doc/datasheet.md, gives the ports, timing, trim procedure, every row of the
specification with its figure at each corner, the model curves, power by block, the layout and the
open points.

## CPU time

The CI run of commit ad865de took these CPU times, one ngspice thread each:

| Bench | tt | ss_cold | ff_hot | slow-hot |
|---|---|---|---|---|
| adc_record with its trim search and the model's block simulations | 18.8 min | 20.0 min | 18.4 min | |
| adc_model (block simulations and 200 parts) | 159 s | 177 s | 155 s | 148 s |
| stage1_settle, extracted, in adc.toml | 192 s | 187 s | 178 s | 86 s |
| delay_trim, each supply and temperature point | 105 to 161 s | 101 to 114 s | 103 to 106 s | |
| subadc_threshold, 30 samples | 989 s | | | |
| ota1_loop and ota2_loop | 6 and 3 s | 8 and 5 s | 6 and 3 s | 5 s |
| boot_edges, stage 1 extracted (run on its own, not in that CI run) | 77 s | 74 s | 78 s | |
| logic_flow | about 2 min | | | |

The three configurations run side by side, and the whole of .ci/run took 23 minutes 54 seconds of
wall time and 128 minutes of user CPU.

Two benches changed after that run. With the new cascode bias of ota1, the reworked stage1_settle
took 128, 138 and 120 s at tt, ss_cold and ff_hot in `signoff run` on signoff/stage1.toml, and
143 s at the slow-hot point in `signoff sim` on signoff/adc.toml. In `signoff sim` runs,
stage1_gain, with its DAC now driven through dac_logic, took 243, 266, 208 and 228 s at tt,
ss_cold, ff_hot and the slow-hot point at its own reltol of 1e-5. `signoff sim` also runs the
slow-hot rows at the corner it is given, so a run at tt or ff_hot simulates a second point at 105 C.
## Input above Nyquist

`make record-subsampling` runs the transistor record with its input at 14.9 MHz, in the third
Nyquist zone, fitted at its 4.9 MHz alias, at tt, ss_cold and ff_hot. It runs outside CI and takes
about 20 CPU minutes a corner. The datasheet gives the results beside the 4.9 MHz records and
explains what sets them apart:

| Corner | 4.9 MHz record | 14.9 MHz record |
|---|---|---|
| ss_cold, first boot switch | 49.3 dB (CI of commit ad865de) | 48.08 dB |
| ss_cold | 49.40 dB | 48.47 dB |
| tt | 48.46 dB | 49.49 dB |
| ff_hot | 49.2 dB (CI of commit ad865de) | 49.68 dB |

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
| TEST | digital in | trim test mode, low in operation |
| TEST_SELECT | digital in | in test mode, low shows the delayed-phase window on DELAY_OUT and high shows P2 |
| DOUT[7:0], DVALID | digital out | offset binary code, registered on the rising CLK edge, 4 cycles of latency |
| DELAY_OUT | digital out | the window or P2 in test mode, held low otherwise; drives 1 pF |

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
| xschem/ | leaf cells: ota1, ota2, bias, mdac1, mdac2, boot_switch, dac_logic, comparator, ref_ladder, delay_cell, delay_out, clock_gen |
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
