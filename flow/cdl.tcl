# Routed decoder with its fill and decap cells, for LVS
# keep_netlist.tcl left every cell dont-touch, and write_cdl leaves the power
# pins of such cells unconnected, so we lift it and connect them again first.
read_db $::env(FLOW_ODB)
unset_dont_touch [get_cells *]
add_global_connection -net {vdd} -pin_pattern {^VDD$} -power
add_global_connection -net {vss} -pin_pattern {^VSS$} -ground
global_connect
write_cdl -include_fillers -masters $::env(KIT_CDL) $::env(FLOW_CDL)
