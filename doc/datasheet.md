# Oroval-Pipe datasheet

Oroval-Pipe is an 8-bit, 10 MS/s pipelined ADC hard macro in SKY130 for the receive channel of a
wearable ultrasound patch. It runs from one supply of 1.62 to 1.98 V over -40 to 105 C, takes a
1.2 Vpp differential full scale around 0.8 V and is trimmed once in production.

The first stage has no front-end sample-and-hold. Its MDAC samples the input directly, and at the
start of the gain phase it holds that sample with C2 closed around the OTA and C1 floating, while the
stage-1 sub-ADC latches on the held output. Only then is the DAC applied and the gain of two formed,
so the MDAC and the sub-ADC share one sampling instant at any input frequency (I. Ahmed and
D. A. Johns, "A High Bandwidth Power Scalable Sub-Sampling 10-Bit Pipelined ADC With Embedded Sample
and Hold", Section II). A current-starved delay cell with its current sources between the inverter
drains (the same paper, Section IV.C) sets that delayed phase. Five copies of one plain 1.5-bit stage
and a 2-bit flash follow, and the logic aligns the decisions and adds the overlapping codes.

## Block diagram

```
 VINP/VINN ──> STAGE 1 (embedded S/H MDAC) ──> STAGE 2 ──> ... ──> STAGE 6 ──> 2-BIT FLASH
                 │ held output ──> SUB-ADC 1 (latched on P2D)     (stage_backend, five times)
 CLK ──> CLOCK_GEN ──> P1 P1E P2 P2E ──> DELAY_CELL (TRIM[3:0]) ──> P2D
                                 P2, P2D ──> DELAY_OUT (TEST, TEST_SELECT) ──> DELAY_OUT pin
 IBIAS ──> BIAS        VREFP/VREFN ──> REF_LADDER ──> comparator thresholds
 15 decisions ──> STAGE_ALIGN + ERROR_CORRECT + ADC_DIGITAL (SystemVerilog) ──> DOUT[7:0], DVALID
```

| Block | Contents |
|---|---|
| stage1 | two bootstrapped input switches, mdac1 (C1 = C2 = 200 fF a side, MIM), ota1 (folded cascode, switched-capacitor CMFB), two dynamic comparators and the DAC logic |
| stage_backend | ota2, mdac2 (C1 = C2 = 100 fF a side), two comparators and the DAC logic, used for stages 2 to 6 |
| flash2 | three comparators on the ladder taps at -Vref/2, 0 and +Vref/2 |
| clock_gen, delay_cell | non-overlapping phases for every stage, and P2D from P2 with a 4-bit bias trim |
| delay_out | the trim test mode, which brings the delayed-phase window or P2 to the DELAY_OUT pin |
| bias, ref_ladder | mirrors of IBIAS for the OTAs and the delay cell, and a res_high_po string for the thresholds |
| logic | stage_align, error_correct and adc_digital in SystemVerilog, placed and routed on sky130hd |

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

Stages 2, 4 and 6 sample in P2 and amplify in P1, stages 3 and 5 the other way round. The decisions
reach the logic at these times, which are also the input delays of the flow's constraints:

| Decisions | Change after | Captured on |
|---|---|---|
| D1H, D1L | 8 to 16 ns after CLK rises | the next rising edge |
| D2, D4, D6 | 0.2 to 3 ns after CLK falls | the rising edge |
| D3, D5, F1 to F3 | 0.2 to 3 ns after CLK rises | the falling edge |

DVALID rises on the fourth rising edge after RST_N is released, with the first code whose decisions
were all captured after the release.

## Trim procedure

The delayed phase is trimmed once in production by TRIM[3:0], at 1.8 V and 27 C with the 10 MHz
clock running. A test mode brings the delayed phase to the DELAY_OUT pin, where the tester times it
with the pin loaded by 1 pF.

| TEST | TEST_SELECT | DELAY_OUT |
|---|---|---|
| low | either | held low |
| high | low | the window, high from P2 rising to P2D rising (6 to 12 ns in every period) |
| high | high | P2 (48 ns in every period) |

1. Set TEST and TEST_SELECT high and measure the high time of DELAY_OUT, which is P2's own high time.
2. Set TEST_SELECT low and, for each TRIM code, measure the width of the window on DELAY_OUT.
3. Divide each window by P2's high time from step 1 and keep the code nearest 18 %. The window
   narrows as the code rises.
4. Set TEST low. The code is kept at every supply and temperature.

We divide by P2's high time rather than by half the CLK period (50 ns), because the latter moves
the target by about two thirds of a trim step.

Both edges of each pulse pass through the same gates and output buffer, so the 1 pF load delays the
pulse but hardly changes its width. The pin's window must be within 0.25 ns of the internal P2 to P2D
at every corner and at every supply and temperature point. With TEST low, the test gates add 1.6 fF
to P2D (the charge drawn by a 0 to 1.8 V ramp on P2D, tt schematic).

oroval/trim.py runs this procedure in simulation as the delay_trim bench. At each supply and
temperature point it then prints the internal delayed phase at the chosen code (delay_pct), the
pin's figure (pin_pct), the width difference between the pin and the internal window
(window_error_ns) and the untrimmed delay (code 8). The search runs the 16 codes in turn in one
transient, one gain phase each, with each new code set in the P1 before it. Against a separate
transient for each code, this moved no figure of the tt search by more than 0.02 % of the gain phase
and picked the same code at tt and ss_cold, for about 40 % less CPU time. `make check` prints the
least and greatest delayed phase of each process corner, trimmed and untrimmed.

We ran `signoff sim signoff/adc.toml delay_trim` once at each corner on the schematic of every block
(clock_gen, delay_cell, delay_out, bias, comparator and dac_logic), at the four points of 1.62 and
1.98 V by -40 and 105 C. The figures below are from those runs.

| Corner | Code | Delayed phase, trimmed | Untrimmed (code 8) | On the pin, trimmed | Pin window less internal |
|---|---|---|---|---|---|
| tt | 8 | 17.58 to 20.84 % | 17.58 to 20.84 % | 17.75 to 20.91 % | +0.036 to +0.095 ns |
| ss_cold | 11 | 16.83 to 20.96 % | 20.46 to 25.02 % | 17.01 to 20.99 % | +0.020 to +0.106 ns |
| ff_hot | 6 | 17.43 to 20.14 % | 15.00 to 17.43 % | 17.58 to 20.22 % | +0.045 to +0.080 ns |

At 1.8 V and 27 C the pin reads 0.10 to 0.13 % of the gain phase above the internal figure for every
code, against trim steps of 1 to 1.5 % near the target, and it picks the same code as the internal figure
at each corner.
Untrimmed, ss at -40 C and 1.62 V reaches 25.02 %, just outside the window.

The reduced trim deck drives the delay cell from clock_gen with 1 pF MIM loads on the phases and the
stage-1 comparators and DAC logic on P2D. To show that these stand-ins are close enough, the
transistor record measures P2 to P2D inside adc_core at its own code and prints it beside the trim
deck's figure at the same code, corner, supply and temperature. The two must agree within 1 % of
the gain phase. The record reads P2 to P2D in three periods near its end and prints their mean.

| Corner | Code | P2 to P2D in adc_core | Trim deck | Difference |
|---|---|---|---|---|
| tt | 8 | 18.46 % | 18.14 % | +0.32 % |
| ss_cold | 11 | 21.17 % | 20.96 % | +0.21 % |
| ff_hot | 6 | 19.39 % | 19.06 % | +0.33 % |

These come from adc_record in the CI run of commit e56bec5, with stage 1 and ota1 extracted and
every other block schematic. The core runs 0.2 to 0.3 % later than the trim deck at every corner,
and at ss_cold, the slowest point of the delayed-phase row, it reads 21.17 % against the window's
25 %. The reduced deck therefore stands. The README gives the CPU time of both benches.

## Results

The README gives every row of the specification and every row of our own with its figure at each
corner and the CPU time from one CI run, and the crossings and the comparison of the extracted stage
1 with its schematic from the runs it names. The record trims the part first through DELAY_OUT, as
in production, and keeps that code at the corner. Its SNDR comes from transient devices, which are
silent in ngspice, so it holds quantisation, distortion and settling but no thermal noise. The
model's noise is an estimate from .noise, because ngspice has no periodic noise analysis.

## Stage 1 at the edges of its swing

The sub-ADC's 60 mV threshold budget takes stage 1's residue to ±0.72 V, so one output of ota1
reaches 0.44 V and the other 1.16 V. stage1_gain drives the boot switches, mdac1 and ota1 with its
bias, with stage 2 as the load, through residues of ±0.1, ±0.6 and ±0.72 V at both decisions, with
the input common mode at VCM and 0.1 V either way. The bench sets the decision of a dac_logic cell,
which closes the DAC 10 ns into the gain phase and releases it as P2 falls, as in stage 1. It
prints the gain at each level against the gain at ±0.1 V, read as CLK falls, and the least Vds
above Vdsat of every device class of ota1, read from replica devices that copy the node voltages
of the extracted ota1.

We moved the cascode bias of ota1 so that the sinks and the top sources give up headroom to the
cascodes: the VCN diode is now W/L = 1/0.6, the VCP diode 1.5/0.5, and the top sources' fingers
7.8 um wide, which keeps the output common mode where it was. Figures from the CI run of commit
e56bec5, ota1 extracted:

| Figure | Limit (own row) | tt | ss_cold | ff_hot | slow-hot |
|---|---|---|---|---|---|
| Gain at ±0.6 V against ±0.1 V, worse polarity | at most 0.1 % | 0.008 % | 0.006 % | 0.012 % | 0.027 % |
| Gain at ±0.72 V against ±0.1 V, worse polarity | at most 0.3 % | 0.013 % | 0.011 % | 0.022 % | 0.057 % |
| Least Vds above Vdsat at ±0.72 V, any device | at least 50 mV (ss_cold and slow-hot) | 43 mV | 19 mV | 41 mV | 19 mV |

The deck runs at reltol 1e-5. Every gain error is a compression, and the gain rows are met. The
least margin is the tail's, which the input common mode sets, except at ff_hot, where the sinks keep
41.5 mV. Of the cascodes and sources, the PMOS cascode keeps 49 mV and the NMOS cascode 49.5 mV at
the slow-hot point, where the NMOS cascode was 113 mV into triode before. The margin rows stand in
signoff/pending. The failure note on ota1's swing margins gives their attempts, and the one on stage
1's gain at the edges explains why an earlier deck, which released the DAC as CLK fell, read up to
0.38 % of excess gain. Three attempts at the tail on the schematic (a shorter tail on its own diode,
a doubled input pair, and summing nodes reset to 0.863 V) raised it to 47 to 77 mV, but none is
drawn, since the PMOS bias units and the PMOS cascode still keep less than 50 mV on the schematic
(48.5 mV at ss_cold, 38 mV at the slow-hot point).

## The model

oroval/model.py converts each sample through stage 1, the five back-end stages and the flash, one
function for each step, and adds the codes as error_correct.sv does. Its parameters come from block
simulations that adc_model (and the record, for its own comparison) runs at the corner:

| Part of the model | Parameters | Simulation |
|---|---|---|
| Sampling | boot switch delay, gain error and cubic term at 4.9 MHz; kT/C of stage 1 and the back end | boot-switch transient with mdac1's capacitors; .noise of the sampling networks |
| Held output | held gain at P2D, hold time constant, delayed phase, decision time | stage-1 transient (extracted); AC of ota1's hold network |
| Sub-ADC | systematic thresholds of stage 1 through the real path, of the back end with stages 2, 4 and 6 latching together, and of the flash; random offset of the comparator and of the ladder | subadc_threshold deck; a transient of the ladder and nine comparators; mismatch transient of 30 comparators and op of 30 ladders |
| Residue | stage gain, DAC step and compression; A0, feedback factor and crossing of both OTAs; C1/C2 spread | stage-1 and stage_backend transients; AC of the loop benches; mismatch AC of 100 capacitor draws |
| Noise | OTA output noise in the gain-phase network | .noise of the closed loop |

The residue of a stage is r = ((1 + c) v - c D Vref) A0 beta / (1 + A0 beta), settled from its
starting value with the loop's time constant over the time left in the phase, then compressed by
k r^3. The ratio c is the one that gives the measured stage gain through the measured loop gain, and
each part draws its own error on it. Stage 1 starts from its held output, the back end from zero.

`sndr_db` is the median of 200 seeded parts, each with its own capacitor ratios and comparator
offsets and with thermal noise, converting 4096 samples of a coherent 4.90 MHz sine at -0.5 dBFS.
The first percentile and the lowest part are printed beside it.

The kit gives cap_mim_m3_1 a local mismatch of 4.7e-3 over the square root of the area in um2, so a
100 fF unit spreads by 0.07 % and stage 1's C1/C2 by 0.046 % (1 sigma, differential). The plan had
assumed 0.41 % a unit. Capacitor matching therefore costs far less than its budget, and the model's
spread between parts is small.

### Model curves

These come from `make model-curves` (oroval/curves.py) on the parameters of an adc_model run at tt
on the tree of commit ad865de, a nominal part with thermal noise:

| Curve | Result |
|---|---|
| SNDR from 0.5 to 25 MHz (five Nyquist zones) | 48.9 to 49.1 dB |
| SNDR against the delayed phase, 2 to 40 % | 48.98 dB at 2 %, 48.99 dB from 6 to 40 % |
| SNDR against level | 49.4 dB at 0 dBFS, 39.6 dB at -10 dBFS, 29.8 dB at -20 dBFS |
| DNL and INL from 2^18 conversions | largest 0.14 LSB and 0.21 LSB |

![SNDR against input frequency](model_sndr_frequency.png)
![SNDR against delayed phase](model_sndr_delay.png)
![SNDR against level](model_sndr_level.png)
![DNL](model_dnl.png)
![INL](model_inl.png)
![Output spectrum](model_spectrum.png)

The curve against input frequency reaches the fifth Nyquist zone. The model's only frequency
dependence is the boot switch's distortion, which is scaled with the input frequency from its value
at 4.9 MHz, so the flat curve says that nothing else in the model moves with frequency. That is the
point of the embedded sample-and-hold, because the MDAC and the sub-ADC see one sampling instant.
The transistor records in the third zone are in the section on input above Nyquist.

Against the delayed phase, Ahmed and Johns ("A High Bandwidth Power Scalable Sub-Sampling 10-Bit
Pipelined ADC With Embedded Sample and Hold", Section V, Figs. 20 and 21) measured MSB errors only
below 10 % of the settling time and a loss of SNDR only above 25 %. Our model shows neither between
2 and 40 %. With a hold time constant of 0.78 ns, the held output at 2 % is already 71 % of its final
value, which the redundancy of ±Vref/4 absorbs, and at 40 % the residue still has 17 time constants
to settle. The model's hold settling is linear and has no slewing, so it is optimistic at the short
end. `make record-short-delay` runs the transistor record at the shortest delay that the trim
reaches, beside the model at the same delay, as a check. It has not been run yet.

## Power by block

`make power-blocks` runs 20 conversions at tt (code 8) with a 0 V probe in each block's VDD, in a
copy of adc_core that only this measurement uses. The logic is not in this run. Run on the tree of
commit ad865de:

| Block | Power |
|---|---|
| Stage 1 (ota1, boot switches, comparators, DAC logic) | 0.606 mW |
| Stages 2 to 6, each | 0.308 mW |
| Bias | 0.179 mW |
| Clock generator | 0.118 mW |
| Delay cell | 0.046 mW |
| Flash | 0.006 mW |
| References (VREFP, VREFN, VCM) | 0.025 mW |
| Total | 2.55 mW |

## Logic

The logic is checked by three benches, which run with no analog corner:

- logic_bench drives adc_digital in Icarus with 2,176 decision vectors from the model (a full-scale
  ramp, a coherent sine, over-range and random inputs of a part with drawn offsets). Each decision
  changes at a time drawn across its window in the table above, and the bench checks DOUT and
  DVALID at every rising edge against the model's codes.
- logic_reset asserts RST_N seven times in a running stream, the first while every register is
  still unknown, and counts the output bits that are ever unknown after that.
- logic_flow takes the RTL through the stock OpenROAD flow on sky130hd (flow/config.mk) and times the
  routed design at ss, 1.60 V, 100 C and at ff, 1.95 V, -40 C, one corner at a time, with a 5 %
  derate and the input delays of the table above (flow/adc_digital.sdc).

## Stage 1 layout

![Stage 1 layout](stage1_layout.png)

Stage 1 is drawn in Magic Tcl by layout/stage1.tcl as one cell of 255 x 117 um, with ota1
(64 x 54 um) as its own cell. From left to right it holds the two boot switches, the MDAC with C1
and C2 of both sides in one common-centroid array of 6.9 um MIM units inside a ring of 16 dummies,
ota1, the two comparators and the DAC logic. The summing nodes run alone on metal2 between the MDAC
and ota1, and the outputs run beside VSS shields. From the extraction, each output couples at most
0.005 fF to a summing node, and C1/C2 comes out +0.011 % from one (differential).

## Boot switch

Each input of stage 1 has one bootstrapped switch with two outputs, MS (6 um) onto C2 and MS1 (2 um)
onto C1, both on the boosted node GATE. CB (200 fF) is charged to VDD while P1 is low and is placed
between VIN and GATE while P1 is high. As P1 falls, MVDD lifts the gate of the pass device MPASS to
VDD, so that MOFF and MPROT can discharge GATE without draining CB. The bottom plate of CB is
grounded by MBOT, which follows a copy of P1B delayed by a small local inverter (MDN and MDP). MBOT
therefore keeps the plate grounded while GATE charges as P1 rises, and grounds it as P1 falls only
once MIN is off. MDC, a PMOS capacitor on VDD, loads the delayed phase so that the clock edges that
reach it through the inverter's gates stay within about 0.08 V of the rails.

boot_edges runs the extracted stage 1 from clock_gen with one input at 0.5 V and the other at 1.1 V,
and reads every device of both switches over two periods. The rating is the kit's range for its
1.8 V devices, 1.95 V between any two terminals (SkyWater SKY130 PDK documentation, Device Details).
At ff_hot the supply itself is 1.98 V, and there the row asks for no more than the supply. These
figures come from `signoff sim signoff/adc.toml boot_edges --corner CORNER` on the tree of commit
2621fc8:

| Figure | Limit | ss_cold | tt | ff_hot |
|---|---|---|---|---|
| Largest stress between two terminals, and its device | 1.95 V (1.98 V at ff_hot) | 1.81 V (MPROT) | 1.91 V (MON) | 2.09 V (MON) |
| Switch off before P2 reaches 10 % of VDD | at least 0.25 ns | 1.67 ns | 1.10 ns | 0.86 ns |
| Lowest TOP while P2 is high | printed | 1.44 V | 1.62 V | 1.80 V |
| Lowest drive (GATE above the lower channel end) in the last 20 ns of track | printed | 1.30 V | 1.40 V | 1.47 V |
| Lowest BOT | printed | -0.11 V | -0.11 V | -0.11 V |
| Forward bias of the TOP well | printed (the kit allows 0.1 V) | 0.25 V | 0.29 V | 0.33 V |

The first switch gave 2.11 V at ss_cold and 2.43 V at ff_hot, with TOP down to 0.88 V at ss_cold
after P1 fell. The row at ff_hot is still missed. There, every device that a clock edge reaches
sees up to 0.11 V more than the 1.98 V supply, and P1B itself reaches 2.02 V. The failure note on
the boot switch edges gives each attempt.

## Input above Nyquist

`make record-subsampling` runs the transistor record with a 14.9 MHz input, in the third Nyquist
zone, and fits it at its 4.9 MHz alias. It then reads stage 1's residue at the end of every gain
phase against the residue of an ideal stage on the same sine, at the sampling instant that fits best
(oroval/sampling.py). That error, in LSB at the input, is the sampling network's own share, and
`sampling_loss_db` is what it costs against the quantisation noise of an ideal converter.

These are the transistor records, stage 1 extracted, at 4.9 and 14.9 MHz, with stage 1's sampling
error at 14.9 MHz and the model at 14.9 MHz from the same run. The 4.9 MHz records come from the CI
run of commit e56bec5, and the 14.9 MHz records from `make record-subsampling` on the tree of commit
0b4500c, whose circuits are the same. The earlier lines ran with the boot switch before MDC was
added (the first switch on the tree of commit e7987ab, the second on the trees of commits 09a6fdd
and aaa3c8e), and their 4.9 MHz figures marked CI come from the CI run of commit ad865de.

| Corner | 4.9 MHz SNDR | 14.9 MHz SNDR | 14.9 against 4.9 MHz | Model at 14.9 MHz | Sampling error at 14.9 MHz, rms and largest | Largest code error at 14.9 MHz |
|---|---|---|---|---|---|---|
| tt | 48.91 dB | 49.49 dB | +0.58 dB | 50.09 dB | 0.0098 and 0.038 LSB | 0.62 LSB |
| ss_cold | 49.40 dB | 48.83 dB | -0.57 dB | 49.62 dB | 0.052 and 0.125 LSB | 0.64 LSB |
| ff_hot | 48.96 dB | 49.54 dB | +0.58 dB | 50.09 dB | 0.013 and 0.058 LSB | 0.61 LSB |
| ss_cold, first boot switch | 49.3 dB (CI) | 48.08 dB | -1.22 dB | 49.54 dB | 0.057 LSB rms | 0.64 LSB |
| ss_cold, second boot switch | 49.40 dB | 48.47 dB | -0.93 dB | 49.62 dB | 0.054 LSB rms | 0.62 LSB |
| tt, second boot switch | 48.46 dB | 49.49 dB | +1.03 dB | 50.09 dB | 0.015 LSB rms | 0.62 LSB |
| ff_hot, second boot switch | 49.2 dB (CI) | 49.68 dB | +0.48 dB | 49.99 dB | 0.014 LSB rms | 0.53 LSB |

No corner loses more than 1 dB up to the third zone. With MDC in the boot switch, ss_cold loses
0.57 dB, and tt and ff_hot gain 0.58 dB, which shows how far 100 conversions move on their own. The
commands were `make record-subsampling` and, for the 4.9 MHz records, `.ci/run`. The sampling error
is `python3 -m oroval.sampling` on each record's residue.txt, which the make target runs.

Two things set these records apart from one another.

- Stage 1's sampling error grows about seven times from 4.9 to 14.9 MHz at ss_cold, but stays near
  0.05 LSB rms, which costs 0.15 dB. It follows no power of the input or of its slope, so it is
  neither the on-resistance moving with the signal nor C1 and C2 sampled at different instants
  (which would be linear, and is fitted out). We expect that it comes from the record's time step at
  a fast input (reltol = 3e-4, trtol = 10 and bypass), but we have not run the record at
  reltol = 1e-4 without bypass at 14.9 MHz.
- Over 100 conversions, where the samples fall on the code grid moves the SNDR by up to about 1 dB.
  An ideal 8-bit quantiser at the instants fitted above gives 49.04 dB at 4.9 MHz and 49.60 dB at
  14.9 MHz at ss_cold, and moves by up to 0.7 dB when the instant moves by 50 ps. A difference of
  1 dB between two records of 100 conversions is at the edge of what they can show.

The review of the built converter had seen a loss of more than 4 dB at ss_cold. With the first
boot switch we measured 1.22 dB at 14.9 MHz, and we did not find a larger loss.

## What stays open

The README lists the open points of this revision with the CI run's CPU time. These remain from
earlier revisions:

- The model's hold settling has no slewing, and `make record-short-delay` has not been run.
- adc_model's block simulations still find their own trim code by bisecting the internal P2 to P2D,
  not on the pin. In the delay_trim runs above, the internal figure and the pin pick the same code
  at each corner, but the bisection was not rerun. The record hands its pin code to the model.
- When stages 2, 4 and 6 latch together, their kick moves the back-end thresholds to about
  ±103 mV and the flash's to ±266 mV, against ±150 and ±300 mV. Both lie inside the redundancy, and
  the model uses the measured values.
- The noise of the sampling networks reads about 14 % below kT/C in .noise with the kit's
  transistor noise model.
- The extracted comparator takes 1.34 ns from CK to VALID at 10 mV, against a plan of 1 ns.
- ota2 keeps standard-threshold CMFB switches, which have a dead zone at ss, 1.62 V, -40 C. No row
  of the back-end stages failed.
