# Logic and co-simulation failures

## Every register clocked twice in d_cosim

The first co-simulation run of adc_logic showed two codes.txt lines for each CLK edge, and DVALID rose two rising edges after reset instead of four. The pipeline advanced twice per period, so each code came from the wrong samples.

The cause is the input bridge. With thresholds at 0.3 and 0.7 of VDD, adc_bridge reports the band between them as unknown, so a clean 150 ps edge reaches Icarus as 0 to x to 1. Verilog counts both 0 to x and x to 1 as a positive edge.

We fixed it in the wrapper (tb/adc_cosim.sv). CLK and RST_N now change only on a known level, which behaves like a gate with hysteresis between the two thresholds. The decision bits are passed unfiltered, so a decision that sits in the unknown band at its capture edge still shows up as an unknown code. The product RTL is unchanged. tests/test_logic_cosim.py fails if the filter is removed.

## ngspice hangs when the vvp file cannot be opened

ngspice lowers the case of the sim_args strings. If the resulting path does not exist, vvp prints "Unable to open input file", d_cosim warns that the co-simulator has 0 inputs and 0 outputs, and the transient analysis then stalls without using any CPU. Without a time limit, a wrong path looks like a run that never ends.

Every deck now refers to the file as `adc_cosim.vvp` in ngspice's working folder, and build/rtl/adc_cosim.vvp is linked there before the run. The test checks that the file exists and is newer than the RTL, runs ngspice with a time limit, and fails if the log contains either of those two messages.
