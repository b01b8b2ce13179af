# Constraints of the NCL full-adder stage
current_design ncl_fa_stage

# Clock domain of the synchronisers
create_clock -name clk -period 10.0 [get_ports CLK]
set_input_delay 2.0 -clock clk [get_ports REQ]
set_output_delay 2.0 -clock clk [get_ports ACK_SYNC]

# The NCL stage is delay-insensitive and crosses into the clock domain only through the synchronisers
set_false_path -from [get_ports {X0 X1 Y0 Y1 C0 C1 RESET_B}]
set_false_path -to [get_ports {S0 S1 CO0 CO1 KO CS}]

# Cut the handshake loop at the acknowledge inverter, so that the loop breaker leaves
# the path from the request synchroniser through the output rank into ack_sync timed
set_disable_timing [get_cells ko_out]
