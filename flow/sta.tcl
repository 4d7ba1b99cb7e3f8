# Routed lna_decoder at one Liberty corner with a 5% derate
read_liberty $::env(STA_LIBERTY)
read_verilog $::env(STA_NETLIST)
link_design lna_decoder
read_spef $::env(STA_SPEF)
read_sdc $::env(STA_SDC)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks
report_checks -path_delay min_max -fields {slew cap input_pins} -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
