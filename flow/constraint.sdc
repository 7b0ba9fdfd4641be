# Loop logic constraints

source /opt/signoff/sdc.tcl

# Clocks
# div8 is timed at the range top plus margin, since the coarse search runs the DCO to 4.450 GHz,
# where div8 has a period of 1.80 ns.
create_clock -name ref_clk -period 8.0 [get_ports ref_clk]
create_clock -name div8 -period 1.75 [get_ports div8]

# Allow for reference jitter and for the flow's parasitics against extraction
set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Derate both Liberty corners by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Budget the inputs against ref_clk
# The detector's latch sets bb_up within a quarter period and holds it for at least 100 ps.
# The bus comes from registers elsewhere on ref_clk, with the same quarter period as every other port.
set detector_inputs [get_ports bb_up]
set bus_inputs [get_ports {addr[*] wdata[*] wr}]
set outside [at_mean_arrival ref_clk]
set_input_delay {*}$outside -max 2.0 $detector_inputs
set_input_delay {*}$outside -min 0.1 $detector_inputs
set_input_delay {*}$outside -max 2.0 $bus_inputs
set_input_delay {*}$outside -min 0.1 $bus_inputs

# Budget the outputs against ref_clk
# The bank drivers and the divider take a quarter period after the codes, div_rst and status.
# The bus master takes a quarter period after rdata, which is combinational from addr.
set analog_outputs [get_ports {coarse[*] inter[*] fine_th[*] fine_integer[*] div_rst lock cal_fail}]
set bus_outputs [get_ports {rdata[*]}]
set_output_delay {*}$outside -max 2.0 $analog_outputs
set_output_delay {*}$outside -min 0.0 $analog_outputs
set_output_delay {*}$outside -max 2.0 $bus_outputs
set_output_delay {*}$outside -min 0.0 $bus_outputs

# Time the asynchronous reset
set_input_delay {*}$outside -max 2.0 [get_ports rst_n]
set_input_delay {*}$outside -min 0.0 [get_ports rst_n]
# rst_n only asserts reset, and the reference synchroniser and the Gray word take its release, so its
# removal check is left out.
set_false_path -hold -from [get_ports rst_n]

# Bound the Gray crossing to one div8 period
# The clocks get no clock groups, since OpenSTA then drops the bound. No other path crosses from div8.
# The Gray word changes one bit a div8 edge, so a bound of one div8 period keeps every sample within one count.
set_max_delay 1.75 -ignore_clock_latency -from [get_clocks div8] -to [get_pins {counter.gray_meta*/D}]
set_false_path -hold -from [get_clocks div8] -to [get_pins {counter.gray_meta*/D}]

# Bound the reset into the Gray flip-flops on div8 to one reference period
set_max_delay 8.0 -ignore_clock_latency -from [get_ports rst_n] -to [get_clocks div8]
