source $::env(PLATFORM_DIR)/global_connect.tcl

set_voltage_domain -name {CORE} -power {VPWR} -ground {VGND}

# Cell grid
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met5}
add_pdn_stripe -grid {grid} -layer {met1} -width {0.48} -followpins
add_pdn_stripe -grid {grid} -layer {met4} -width {1.6} -pitch {26.88} -offset {6.72}
add_pdn_stripe -grid {grid} -layer {met5} -width {1.6} -pitch {26.64} -offset {6.66}
add_pdn_connect -grid {grid} -layers {met1 met4}
add_pdn_connect -grid {grid} -layers {met4 met5}
