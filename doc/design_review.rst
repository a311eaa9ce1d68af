Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases
by hand at the worst corner. A second review of the plan added two more cases (rows 11 and 12). The
first cut of the whole converter was then reviewed from its netlists, benches and waveforms (rows 13
to 17), and the plan as changed for that cut was reviewed once more (rows 18 to 22). A review of
the built converter added rows 23 to 40, and a review of the plan for power-down and the trim's
test mode rows 41 to 46. Rows that belong to later parts say so.
Each row below gives the failing case, how serious it was, what we changed, and the test or run
that now covers it. Where a part is not built yet, the rule is written into its description and
the row stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A comparator built to 20 mV (1 sigma) sits exactly on the 60 mV limit at 3 sigma, and a
       30-sample estimate exceeds it in nearly half of the seed sets.
     - major
     - Comparator budget of 12 mV random and 5 mV systematic with the ladder. The sub-ADC's
       redundancy is split as 45 mV mismatch, 30 mV held-output settling and 75 mV margin.
     - ``subadc_threshold``, 30 seeded samples, mean and sigma printed beside each figure.
   * - 2
     - ota1 was checked in the gain phase only. In the hold the feedback factor rises to about 0.8,
       and in the track phase the shorted outputs leave the CM loop with a much smaller load.
     - major
     - ``ota1_loop`` runs the track, hold and gain networks; C1 floats during the hold.
     - ``ota1_loop`` at every corner (gain, hold and worst CM margin rows).
   * - 3
     - The slowest point (ss, 1.62 V, 105 C, high R and C) was never simulated, and it has the
       lowest GBW and gain.
     - major
     - Rows at ``ss_cold`` with ``temp = 105`` for settling, the OTA loop and the model.
     - ``stage1_settle``, ``ota1_loop`` and ``adc_model`` at that point in every sign-off run.
   * - 4
     - The co-simulated logic had no clock or reset, and the bridge thresholds read a 1.62 V high
       as unknown.
     - blocker
     - One input vector with CLK, RST_N and the 15 decisions; bridge thresholds at 0.3 and 0.7 of
       the corner's VDD; RST_N low through the supply ramp.
     - ``adc_record`` at every corner; ``tests/test_logic_cosim.py`` at 1.8 V and 1.62 V.
   * - 5
     - D3, D5 and the flash change just after CLK rises, so a rising-edge capture could take the
       next sample's bits.
     - major
     - D3, D5 and the flash are captured on the falling edge, the others on the rising edge.
     - ``tests/test_logic_cosim.py`` and ``adc_record``; the logic bench with arrival spread is
       not built yet (``logic_bench`` in the pending list).
   * - 6
     - Stage 6 was loaded by the flash alone, so an ota2 sized for stages 2 to 5 had about 40
       degrees there.
     - major
     - A MIM dummy load of one stage's sampling capacitance on stage 6 (``stage_load``).
     - ``ota2_loop`` with stage 6's load.
   * - 7
     - A 0.1 % capacitor ratio needs 1.6 pF per capacitor in this kit, and the noise table booked
       gain error as a fixed line.
     - major
     - mdac1 at 0.3 % and mdac2 at 0.4 % (1 sigma); the budget shows the 3-sigma error after a
       sine fit.
     - ``adc_model`` median and 3-sigma SNDR over 200 seeded draws (the model is not built yet).
   * - 8
     - The CPU table did not close within CI's time.
     - major
     - ``adc_record`` budgeted at 45 minutes a corner, with saved vectors cut to the supply
       currents and the codes written by the logic.
     - The CPU time printed by each record run, recorded in the README.
   * - 9
     - ``dc_gain_db`` could be read as loop gain, about 7 dB below the open-loop gain.
     - major
     - ``dc_gain_db`` is the open-loop gain at the gain-phase bias and load, with loop gain printed
       beside it.
     - ``ota1_loop``.
   * - 10
     - A slow back-end decision applied the previous DAC code for a nanosecond.
     - minor
     - Every DAC closes only when both comparators of its stage are valid, inside its amplify
       phase (``dac_logic``).
     - ``stage1_settle`` and ``adc_record``.
   * - 11
     - A delay trim searched again at each supply point hides the supply drift of the delay, so a
       part could leave the window at 1.62 V with every row passing.
     - major
     - The search always runs at 1.8 V and 27 C with the corner's process and passives, and the
       one code it picks is then run at every supply and temperature point.
     - ``delay_trim`` prints the code beside each point's figure.
   * - 12
     - An extracted first stage that leaves out the wires between its leaves misses the output to
       virtual-ground coupling, where 2 fF moves C1/C2 by 1 %.
     - major
     - Stage 1 is to be drawn as one assembled layout, comparators included, and DRC, LVS and
       extraction run on the whole.
     - Not built yet: ``stage1_layout`` in the pending list.
   * - 13
     - The sub-ADC threshold bench drove the comparators from an ideal source at exactly 0.8 V, so it
       never saw the hold path. In stage1_settle the held output was 144 mV for a 160 mV input,
       since the C1 switch left signal-dependent charge on the floating C1 plate.
     - major
     - C1 gets its own bootstrapped switch (W = 2 um) on the boot switch's gate, in place of the
       transmission gate from the sampled node. The threshold bench holds the whole stage 1.
     - ``subadc_threshold`` through the real path, 30 seeded samples with mismatch on every device;
       ``held_error_pct`` of ``stage1_settle`` at every corner.
   * - 14
     - The hold-phase margin of ota1 was 49 degrees at ss_cold, with nothing left for layout.
     - major
     - The cause was in the bench and the CMFB: standard switches in the modelled stage-2 load and in
       the CMFB were off at 1.62 V. ``ota1_loop`` now holds the real stage 1 and stage 2's MDAC, and
       every CMFB switch is LVT.
     - ``ota1_loop`` at every corner and crossing, on the extracted ota1 in ``signoff/ota1.toml``
       and ``signoff/adc.toml``.
   * - 15
     - The output common mode of ota1 sat 30 to 50 mV above VCM in the transient, while the loop
       bench forced it to VCM.
     - major
     - Top sources of 13 fingers balance the sinks, the refresh capacitors leave the control node on
       the early phase before the clock edges, and the sense capacitors are larger. The loop bench's
       servo holds the sense capacitors where the switched-capacitor loop settles.
     - ``stage1_settle`` prints ``cm_gain_mv``, ``cm_track_mv`` and ``cm_hold_mv`` at every corner;
       ``ota1_loop`` prints the common mode it is biased at.
   * - 16
     - The record took 43 to 49 CPU minutes a corner in CI, and the co-simulated logic doubled its
       time points.
     - major
     - ngspice cuts trtol to 1 once any XSPICE device is present; the record sets ``xtrtol`` back
       to 7 and uses device bypass. Same 100 fitted conversions, logic in the run.
     - The CPU table of every CI run; ``make record-accuracy`` compares stage 1's residue with a
       reltol = 1e-4 record without bypass.
   * - 17
     - ``delay_trim`` loaded P2D with a 50 fF capacitor in place of the comparators' clock inputs.
     - minor
     - Both stage-1 comparators, deciding on a held output, and the DAC logic they drive.
     - ``delay_trim`` at every corner and supply point.
   * - 18
     - The project's CPU total did not close: the model's block simulations, the real-path threshold
       search and the faults add to the record.
     - major
     - The record within 25 CPU minutes a corner, every fault aimed at a one-point row, and the three
       configurations run side by side.
     - The CPU table of every CI run, with the sum and the wall time.
   * - 19
     - A real-path threshold search cannot fit 30 s a sample.
     - major
     - A budget of 1 CPU minute a sample, with a search steered around the stage that converges in a
       bounded count of periods, the CMFB capacitors preset and stage 2's sampling network as load.
     - ``subadc_threshold``'s CPU per sample in the CI table.
   * - 20
     - In a configuration of kind analog, a row fails when its bench holds a listed cell that has no
       layout, and an unlisted leaf is unknown to ngspice.
     - major
     - ``signoff/stage1.toml`` and ``signoff/ota1.toml`` list only their drawn cell, and each deck
       includes the netlists of the undrawn leaves it uses.
     - All three configurations in every CI run.
   * - 21
     - A circuit fault planted in a drawn cell moves no figure, since every bench simulates the
       extraction of the unchanged layout.
     - major
     - The circuit faults are planted in the bias block and in mdac2, which stay schematic, and the
       layout fault in the layout script.
     - The faults check of ``signoff/adc.toml`` (``ota1_dc_gain_slow_hot`` for the bias block,
       ``model_sndr_slow_hot`` for mdac2, ``logic_failures`` for the RTL) and of
       ``signoff/stage1.toml`` (LVS).
   * - 22
     - The model's SNDR had three definitions, about 2 dB apart at 46 dB.
     - major
     - ``sndr_db`` is the median of 200 seeded draws, as the locked row says, with the 1st percentile
       and the lowest printed beside it under their own names.
     - ``adc_model`` at every corner and at the slow-hot point, which prints all three.
   * - 23
     - The trim measures P2 to P2D for each code, but no pin shows P2D, so it cannot be done on a
       part. Untrimmed, the delayed phase spans 15.0 to 25.0 % and reaches 25.02 % at ss, 1.62 V,
       -40 C.
     - major
     - A test mode in transistors (delay_out): with TEST high, DELAY_OUT carries the window (P2 high
       and P2D low), or P2 itself with TEST_SELECT high, through one buffer into 1 pF. It adds
       1.6 fF to P2D. delay_trim searches on the pin as a tester would.
     - ``delay_trim`` at every corner and supply and temperature point, with the pin's window
       against the internal one (row ``delay_out_window``, within 0.25 ns).
   * - 24
     - The trim is judged on a reduced deck with stand-in loads, and P2 to P2D was never measured
       in the whole converter.
     - major
     - The record measures P2 to P2D inside adc_core at its own trim code and prints it beside the
       reduced deck's figure at the same code and corner. The reduced deck stands while the two
       agree within 1 % of the gain phase.
     - ``adc_record`` at every corner (row ``delay_core_gap``).
   * - 25
     - The untrimmed spread is not printed beside the trimmed result.
     - minor
     - ``make check`` prints the least and greatest delayed phase of each process corner, trimmed
       and untrimmed, from the points' own figures.
     - ``delay_trim`` and ``oroval.spread`` in every CI run.
   * - 26
     - subadc_threshold held stage 1 and stage 2's comparators only, while in adc_core stages 3 and
       5 and the flash latch on the same taps 7 to 13 ns before stage 1's P2D.
     - major
     - subadc_threshold holds every comparator group, clocked as in adc_core. Their kick took the
       systematic error past 5 mV at ss_cold, so stage 1's thresholds now come from a string of their
       own (stage1_ladder) with 450 fF on its two taps. The comparator's own kick, whose balance
       moves with the corner, still leaves +7.5 and -7.5 mV at ss_cold.
     - ``subadc_threshold``: 30 seeded samples at tt, and rows ``threshold_systematic_upper`` and
       ``threshold_systematic_lower`` at every corner (both pending at ss_cold).
   * - 27
     - ota1 was never driven to the edges of its swing. The sub-ADC's 60 mV threshold budget takes
       the residue to ±0.72 V (0.44 V on one output at 1.62 V), where the NMOS cascode's bias leaves
       the sinks at 0.3 V and no bench went beyond ±0.58 V.
     - major
     - ``stage1_gain`` drives stage 1 (boot switches, mdac1, ota1 and its bias, stage 2 as load)
       through residues of ±0.1, ±0.6 and ±0.72 V with the DAC selected through dac_logic, and with the
       input common mode at VCM and 0.1 V either way. It prints the gain at each level against the
       gain at ±0.1 V and the least Vds above Vdsat of every device class of ota1. At ±0.72 V the
       NMOS cascode was 113 mV into triode at the slow-hot point. The VCN diode is now 1/0.6, the
       VCP diode 1.5/0.5 and the top-source fingers 7.8 um, which leaves both cascodes 43 to 49 mV
       there at 4.5 dB of open-loop gain. The gain rows are met. The tail (19 mV, set by the input
       common mode) keeps the margin rows open after three attempts on the schematic, which the
       failure note on ota1's swing margins gives.
     - ``stage1_gain`` at every corner and at the slow-hot point: rows ``stage1_gain_06``,
       ``stage1_gain_072``, ``ota1_swing_margin`` and their slow-hot rows.
   * - 28
     - At ff_hot, MON saw 2.38 V from gate to source as BOT undershot to -0.4 V when P1 rose, and TOP
       drooped 0.85 V below VDD after P1 fell, forward-biasing MTOP's well. At ss_cold MPROT saw
       2.04 V from drain to source. MHOLD, gated by GATE itself, left MPASS on while MOFF and MPROT
       pulled GATE down.
     - major
     - MVDD lifts MPASS's gate to VDD as P1 falls, MBOT follows a delayed copy of CKB from a slow
       local inverter so that it holds BOT until GATE is up, and MPROT is wider than MOFF. The delayed
       phase is loaded by MDC, a PMOS capacitor on VDD, so that the clock edges no longer kick it
       past the rails (1.91 V at tt). At ff_hot every device that an edge reaches still passes the
       1.98 V supply, by up to 0.11 V on MON, which stays open.
     - ``boot_edges`` at every corner: the largest stress of every device against the kit's 1.95 V
       (the supply at ff_hot) and the margin from turn-off to P2.
   * - 29
     - ``stage1_settle`` measured one step of 440 mV from a DC input, with trim code 8 at every
       corner and the decisions never checked.
     - minor
     - Four measured conversions, each after a sample at the opposite extreme: inputs of ±0.17 V,
       just beyond the thresholds, and ±0.6 V. P2D runs at the code nearest 25 % at each corner, and
       a wrong decision forces a failing figure. Each residue is compared with its own value at the
       end of a 250 ns gain phase.
     - ``stage1_settle`` at every corner and at the slow-hot point, in ``signoff/adc.toml`` and
       ``signoff/stage1.toml``.
   * - 30
     - The model's agreement with the record is one SNDR figure at an assumed sampling instant.
     - major
     - Not built yet: the measured sampling instant and the code-by-code comparison belong to the
       model's next revision.
     - To be covered by ``adc_record``.
   * - 31
     - A transistor record above Nyquist at ss_cold lost more than 4 dB against its 4.9 MHz figure,
       while the model's frequency curve is flat.
     - major
     - The record takes its input frequency in any Nyquist zone and is fitted at its alias. Stage 1's
       residue is compared with the ideal residue of the same sine at a fitted instant, which sets
       the sampling network's own share apart from where 100 samples fall on the code grid. At
       14.9 MHz no corner lost more than 1 dB (-0.57 dB at ss_cold with the final boot switch), and
       stage 1's own sampling error stayed near 0.05 LSB rms, so the sampling network was left as
       it is. The model's
       frequency term from a block simulation is not built yet.
     - ``make record-subsampling`` at tt, ss_cold and ff_hot, results in the datasheet.
   * - 32
     - bb_backend_thresholds leaves out stages 3 and 5, and the model gives them the mean of the others.
     - minor
     - Not built yet: every back-end group in that block simulation belongs to the model's next revision.
     - To be covered by ``adc_model``'s block simulations.
   * - 33
     - The model's back-end dead time is a constant, its parameter table accepts unknown and duplicate
       names, and its statistics have no tests.
     - minor
     - Not built yet: part of the model's next revision.
     - To be covered by pytest.
   * - 34
     - The power row leaves out the logic, which the record runs as RTL.
     - minor
     - Not built yet: the routed logic's power from the flow.
     - To be covered by ``logic_flow``.
   * - 35
     - The reset test cannot see three registers that load known data on a falling edge before the
       first rising one.
     - major
     - Not built yet: releases at and near both edges, and one mutation for each register group.
     - To be covered by ``logic_reset`` and its tests.
   * - 36
     - The reset release is a false path, so a release in the recovery window can free one register
       an edge before the others.
     - major
     - Not built yet: asynchronous assertion, release through two flops, recovery and removal timed.
     - To be covered by ``logic_flow`` and ``logic_reset``.
   * - 37
     - The flow reads slack only, so electrical violators, unconstrained endpoints and antenna
       violations pass unseen.
     - major
     - Not built yet: each read as a figure up to an end marker and held at zero.
     - To be covered by ``logic_flow``.
   * - 38
     - Documents lost and stale: the results table, crossings table and extracted comparison were
       gone from the README, three rows of this table said "not built yet" for built parts, and
       ``make layout-png`` could not run.
     - minor
     - The README opens again with the results table, and the crossings table and the
       extracted-against-schematic comparison are back, each naming its run. The stale rows and
       ``make layout-png`` are not mended yet.
     - Reading.
   * - 39
     - The combined models and the classic library give MIM mismatch sixfold apart.
     - minor
     - Not built yet: the model's SNDR with the classic coefficient as a sensitivity line.
     - To be covered by a make target of the model.
   * - 40
     - At ss_cold the residue settled to 0.30 mV against 0.012 mV at tt, cause unknown.
     - minor
     - The error arises inside one gain phase, after the DAC step only. A tail of about 7 ns that
       carries about 5 % of the step follows a 10 mV common-mode excursion from the DAC edge. It
       leaves 0.31 mV against the 1.2 mV limit and is not mended.
     - ``stage1_settle`` at ss_cold.
   * - 41
     - In power-down, 43 flops clocked at 10 MHz add about 28 uW, which a record that runs the logic
       as RTL cannot see.
     - major
     - Not built yet: the logic's clock gated in power-down, and the routed logic's power-down power
       in power_down_uw.
     - To be covered by ``adc_wake`` and ``logic_flow`` (``adc:spec:wake`` stands in
       ``signoff/pending``).
   * - 42
     - A PD synchronised on CLK misses a stopped clock, and with CLK running marks codes valid that
       were made with the OTAs off.
     - major
     - Not built yet: PD asserted asynchronously and released through two flops.
     - To be covered by ``logic_reset`` and ``adc_wake``.
   * - 43
     - 100 us of power-down held to a 1 ns step costs 20 to 36 CPU minutes.
     - major
     - Not built yet: the long case as a make target with tmax set, and short cases in CI.
     - To be covered by ``make wake-long`` and the CPU table.
   * - 44
     - The wake rebuilds the bias chain while the CMFB samples its last node first, leaving about
       65 mV of common-mode error at the 4th conversion.
     - major
     - Not built yet: biases on at PD's release, phases parked with the holds closed for a fixed
       count, the CMFB held on one live node in power-down.
     - To be covered by ``adc_wake`` at ss_cold.
   * - 45
     - P2D is not parked, so a PD inside the window freezes the starved chain near the NAND's
       threshold and half-clocks both stage-1 comparators.
     - major
     - Not built yet: the delay cell's input gated by PD.
     - To be covered by ``adc_wake`` with PD inside the window.
   * - 46
     - Dividing the window by CLK's high time instead of P2's moves the trim target by about two
       thirds of a step, and the pin's error had no budget.
     - minor
     - P2 on DELAY_OUT in a second test state (TEST_SELECT high), so the window is divided by P2's own
       high time, and a budget of 0.25 ns for the pin's window against the internal one.
     - ``delay_trim`` (row ``delay_out_window``).
