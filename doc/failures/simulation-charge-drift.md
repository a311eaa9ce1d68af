# Simulation: stage 1 residue off by 10 mV at the default reltol

## What failed

The first stage1_settle run gave a residue of -267 mV for an input of +160 mV, where 2 x 160 - 600 = -280 mV is expected. Shortening the time step moved the result by several millivolts, and a maximum step of 0.5 ns flipped the sub-ADC decision.

## Cause

At ngspice's default reltol of 1e-3 the Newton iterations stop while the charge on the floating summing nodes is still wrong by about 1e-3 of the node's swing. Each switching event leaves that error behind, and stage 1 has several of them per cycle.

## Fix

Every simulation runs at reltol = 1e-4 (the `[spice]` options of signoff/adc.toml). The same deck then gives -280.8 mV, and time steps from 0.05 to 1 ns agree within 0.1 mV, so the decks use a 1 ns maximum step. The whole-converter record runs at 3e-4 to fit its time budget, which moved the stage 1 residue by 0.9 mV against 1e-4 (about 0.1 LSB at the input).
