# Oroval-Pipe

Oroval-Pipe is an 8-bit, 10 MS/s pipelined ADC hard macro in SKY130 for the receive channel of a
wearable ultrasound patch. It runs from one supply of 1.62 to 1.98 V over -40 to 105 C and takes a
1.2 Vpp differential full scale around 0.8 V.

The first stage has no front-end sample-and-hold. Its MDAC samples the input directly, and at the
start of the gain phase it holds that sample with C2 closed around the OTA and C1 floating, while the
stage-1 sub-ADC latches on the held output. Only then is the DAC applied and the gain of two formed,
so the MDAC and the sub-ADC share one sampling instant at any input frequency. A current-starved delay
cell, trimmed once in production through four pins, sets that delayed phase to 18 % of the gain phase.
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
ngspice through `signoff`. None is from an extracted layout, since nothing is drawn yet, and none is
from the model, which is not built yet.

RESULTS_TABLE

The record's SNDR comes from transient devices, which are silent in ngspice, so it holds quantisation,
distortion and settling but no thermal noise.

CPU_TABLE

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
