# ota2: fatal model check on a narrow NMOS finger

## Design

ota2 is ota1 with every width halved, so that it runs at the same current densities from 10 uA.

## What failed

The first ota2 netlist stopped ngspice before the operating point, with `Fatal: Dsub = -0.197221 is negative` for `nshort_model.21`. The device was the NMOS current unit, which had become W = 4 um, L = 1 um, nf = 2 (2 um fingers). The CMFB switches at W = 0.5 um also fell into a bin that warns.

## Cause

The nfet_01v8 bin for a 2 um finger at L = 1 um has a negative Dsub in the kit, which BSIM4 rejects.

## Fix

The ota2 current unit keeps the 4 um finger of ota1 (W = 4 um, nf = 1), and the CMFB switches keep their ota1 sizes (NMOS W = 1 um, PMOS W = 2 um). Any new NMOS size should be simulated once on its own before it is repeated through a cell.
