# stage1_settle: decisions read wrong in the control section

## What failed

The first run of the reworked stage1_settle at ss_cold printed error_mv = 1000, the figure that the
bench forces when a decision of the sub-ADC is not the intended one, although every D1H and D1L was
right in the waveform.

## Cause

The decision was computed as `let decision_h = v(d1h) > $&clk_edge`. On an ngspice control line,
`>` redirects the output of the command to a file, so the line wrote a file named `0.81` and the
vector held the raw voltage of D1H. Compared with 0 or 1, every decision then counted as wrong.
The comparisons in the bench's `if` lines carried the same hazard.

## Fix

No control line of stage1_settle or stage1_gain holds `>` or `<`. The comparisons use ngspice's
word operators (`gt`, `ne`), and the decisions are read as voltages at the end of the phase and
turned into bits there. The bench prints D1H and D1L as bits for each measured conversion.
