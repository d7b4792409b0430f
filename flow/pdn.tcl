# supply nets
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# rails and stripes
# there is no ring: the stripes reach the die edge on TopMetal1, where the
# channel's own grid picks them up.
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {TopMetal1}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -pitch {7.56} -offset {0} -followpins \
  -extend_to_boundary
add_pdn_stripe -grid {grid} -layer {TopMetal1} -width {1.8} -spacing {4.0} -pitch {16.0} \
  -offset {4.0} -extend_to_boundary
add_pdn_connect -grid {grid} -layers {Metal1 TopMetal1}
