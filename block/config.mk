export DESIGN_NAME = uctox_hv_ctl
export DESIGN_NICKNAME = uctox_hv_ctl
export PLATFORM = uctox_hv
export PLATFORM_DIR = $(UCTOX_ROOT)/platform/uctox_hv

export SYNTH_NETLIST_FILES = $(UCTOX_ROOT)/block/uctox_hv_ctl.v
export SDC_FILE = $(UCTOX_ROOT)/block/constraint.sdc
export PRE_FLOORPLAN_TCL = $(UCTOX_ROOT)/block/dont_touch.tcl

export DIE_AREA = 0 0 46.08 40.70
export CORE_AREA = 4.80 4.07 41.28 36.63

export DONT_BUFFER_PORTS = 1
export SKIP_REPAIR_TIE_FANOUT = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_LAST_GASP = 1
export OR_SEED = 1
