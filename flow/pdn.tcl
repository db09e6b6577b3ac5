# Sequencer power grid

# Connect the cells' supply pins
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# Build rails and a pair of upright straps
# The platform's grid rings the core in TopMetal1 and TopMetal2 and needs a core over 40 um
# wide, so this block gets Metal1 rails joined by Metal4 straps, which are also its supply pins.
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {Metal4}
add_pdn_stripe -grid {grid} -layer {Metal1} -width {0.44} -followpins
add_pdn_stripe -grid {grid} -layer {Metal4} -width {1.6} -spacing {1.6} -pitch {20.0} -offset {4.0} \
  -extend_to_boundary
add_pdn_connect -grid {grid} -layers {Metal1 Metal4}
