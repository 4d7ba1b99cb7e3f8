# Decoder pins
# The enables leave at the bottom edge, which faces lna_core in lna_ip, and
# the selects at the top edge, which is the IP's control edge.
set_io_pin_constraint -pin_names {en_det en_rep en_bias en_high en_low} -region bottom:*
set_io_pin_constraint -pin_names {test_sel1 test_sel0 gain_low} -region top:*
