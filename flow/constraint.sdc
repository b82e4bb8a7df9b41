# culdi_agg_ctrl at the aggressor bench's clock: 250 MHz.
current_design culdi_agg_ctrl

create_clock -name clk -period 4.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# mode is set before a record and held; rst_n is released by the bench a cycle edge apart from clk. A fifth of the
# period each, as launched by the bench's own flops.
set_input_delay 0.8 -clock clk [get_ports {mode rst_n}]
set_input_transition 0.15 [all_inputs]

# d[7:0] drive the aggressor's chains and trig the bench: a fifth of the period for their wires, a 20 fF load each.
set_output_delay 0.8 -clock clk [all_outputs]
set_load 0.02 [all_outputs]

# 5 % on-chip variation on every delay, cells and wires: early paths 0.95, late paths 1.05.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
