# Timing of the select decoder
# The block has no clock. The select pins are held for a whole DC reading at
# the tester, so we time every path against a 10 ns virtual clock with 2 ns
# outside the block at each end, which any select logic on the chip meets.
create_clock -name select -period 10
set_input_delay 2 -clock select [all_inputs]
set_output_delay 2 -clock select [all_outputs]

# Each enable drives four small inverter gates in lna_mux and its wire.
set_load 0.02 [all_outputs]
set_input_transition 0.2 [all_inputs]
