current_design adc_digital

# CLOCK
create_clock -name CLK -period 100 -waveform {0 50} [get_ports CLK]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DECISIONS LAUNCHED BY THE RISING EDGE
# Stage 1, captured on the next rising edge
set_input_delay -clock CLK -min 8 [get_ports {D1H D1L}]
set_input_delay -clock CLK -max 16 [get_ports {D1H D1L}]

# Stages 3 and 5 and the flash, captured on the falling edge
set_input_delay -clock CLK -min 0.2 [get_ports {D3H D3L D5H D5L F1 F2 F3}]
set_input_delay -clock CLK -max 3 [get_ports {D3H D3L D5H D5L F1 F2 F3}]

# DECISIONS LAUNCHED BY THE FALLING EDGE
# Stages 2, 4 and 6, captured on the rising edge
set_input_delay -clock CLK -clock_fall -min 0.2 [get_ports {D2H D2L D4H D4L D6H D6L}]
set_input_delay -clock CLK -clock_fall -max 3 [get_ports {D2H D2L D4H D4L D6H D6L}]

# RESET
# RST_N is asynchronous to CLK, so it has a false path rather than an input delay. Recovery and
# removal are left untimed because the reset is released once and DVALID waits out the fill after it.
set_false_path -from [get_ports RST_N]

# OUTPUTS
set_output_delay -clock CLK -max 10 [get_ports {DOUT[*] DVALID}]
set_output_delay -clock CLK -min 0 [get_ports {DOUT[*] DVALID}]

# PORT ENVIRONMENT
set_input_transition 0.3 [all_inputs]
set_load 0.005 [all_outputs]
