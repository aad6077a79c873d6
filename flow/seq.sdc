# Sequencer constraints: 40 MHz REFCLK, gated by EN at the input

current_design lirano_seq

set period 25.0
create_clock -name refclk -period $period [get_ports REFCLK]

# Gated clock
# OpenSTA would otherwise infer a clock-gating check on EN at the AND and time the synchroniser's
# release through it. The generated clock on the AND's output stands for the gated REFCLK.
set gate_pin [get_pins -of_objects [get_nets clock] -filter "direction == output"]
create_generated_clock -name clock_gated -combinational -source [get_ports REFCLK] $gate_pin

# EN is asynchronous
# Its rise is caught by the reset synchroniser and its fall clears every register at once.
set_false_path -from [get_ports EN]

# TRIP follows the falling CLKD edge by the comparator's delay (up to about 3 ns at slow).
set_input_delay -clock refclk -clock_fall -max 5.0 [get_ports TRIP]
set_input_delay -clock refclk -clock_fall -min 0.5 [get_ports TRIP]
set_input_transition 0.2 [get_ports {EN REFCLK TRIP}]

# Outputs into the analog blocks
set_output_delay -clock refclk 2.5 [get_ports {SETTLE READY}]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
