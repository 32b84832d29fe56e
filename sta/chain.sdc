# Chain constraints

# Launch and capture on a virtual clock, because OpenSTA passes data through
# a latch only on a clocked path
create_clock -name launch -period 10
set_input_delay 0 -clock launch [get_ports in]
set_output_delay 0 -clock launch [get_ports out]

# Drive and load the chain
set_input_transition 0.1 [get_ports in]
set_load 0.005 [get_ports out]
