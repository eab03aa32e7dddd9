# OpenROAD-flow-scripts platform for the uctox_hv thick-oxide cells
export PROCESS = 130

# Views come from this project's build, so `make drawn library` must run first.
export UCTOX_ROOT ?= $(realpath $(PLATFORM_DIR)/../..)
export UCTOX_BUILD ?= $(UCTOX_ROOT)/build
export UCTOX_CORNER ?= tt_025C_3v30

# Tech and cells
export TECH_LEF = $(UCTOX_BUILD)/views/lef/uctox_hv.tlef
export SC_LEF = $(UCTOX_BUILD)/platform/uctox_hv_cells.lef
export LIB_FILES = $(sort $(wildcard $(UCTOX_BUILD)/views/lib/$(UCTOX_CORNER)/uctox_hv__*.lib)) $(ADDITIONAL_LIBS)
export GDS_FILES = $(sort $(wildcard $(UCTOX_BUILD)/platform/gds/uctox_hv__*.gds)) $(ADDITIONAL_GDS)

# fill_1 closes the one-site gaps that detailed placement leaves, and
# `make block` fails on any gap that filler placement leaves open.
export FILL_CELLS ?= uctox_hv__fill_8 uctox_hv__fill_4 uctox_hv__fill_3 uctox_hv__fill_2 uctox_hv__fill_1

# Synthesis
export DONT_USE_CELLS ?=
export TIEHI_CELL_AND_PORT = uctox_hv__conb_1 HI
export TIELO_CELL_AND_PORT = uctox_hv__conb_1 LO
export MIN_BUF_CELL_AND_PORTS = uctox_hv__buf_2 A X
export ABC_DRIVER_CELL = uctox_hv__buf_2
export ABC_LOAD_IN_FF = 5

# Floorplan
export PLACE_SITE = uctox_hv_site
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
export MAKE_TRACKS ?= $(PLATFORM_DIR)/make_tracks.tcl
export TAP_CELL_NAME = uctox_hv__tapvpwrvgnd_1
export TAPCELL_TCL ?= $(PLATFORM_DIR)/tapcell.tcl
export PDN_TCL ?= $(PLATFORM_DIR)/pdn.tcl

# Place and route
export PLACE_DENSITY ?= 0.50
export MIN_ROUTING_LAYER ?= met1
export MIN_CLK_ROUTING_LAYER ?= met3
export MAX_ROUTING_LAYER ?= met5
export SET_RC_TCL ?= $(PLATFORM_DIR)/setRC.tcl

# KLayout's technology and layer map for the GDS merge are the kit's, copied
# into build at run time.
export KLAYOUT_TECH_FILE ?= $(UCTOX_BUILD)/platform/uctox_hv.lyt
export GDS_LAYER_MAP ?= $(UCTOX_BUILD)/platform/uctox_hv.map

# Supplies
export PWR_NETS_VOLTAGES ?= VPWR 3.3
export GND_NETS_VOLTAGES ?= VGND 0.0
export IR_DROP_LAYER ?= met1
