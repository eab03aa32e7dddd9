# Keep every instance as written, because the flow would otherwise remove
# buffers, resize gates and buffer the ports. A dont_touch instance takes no
# new connection, so the supplies are joined first.
source $::env(PLATFORM_DIR)/global_connect.tcl
set_dont_touch [get_cells *]
puts "dont_touch: [llength [get_cells *]] instances"
