# Decoder power grid
# No ring: Metal1 followpins under the rows and TopMetal1 straps at the
# platform's pitch, which carry the block's power pins and run from edge to
# edge of the die so that lna_ip can strap them. The ring and its via
# stacks held Metal2 to Metal5 under their minimum density on the small die.
add_global_connection -net {vdd} -pin_pattern {^VDD$} -power
add_global_connection -net {vss} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {vdd} -ground {vss}

define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {2.200} -pitch {75.6} -offset {13.600} \
    -extend_to_boundary
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
