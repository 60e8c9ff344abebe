# control logic, kit's stock flow

FLOW_DIR := $(dir $(DESIGN_CONFIG))

export DESIGN_NAME = control
export DESIGN_NICKNAME = control
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_DIR)../rtl/control.sv
export SDC_FILE = $(FLOW_DIR)constraint.sdc

# Time both Liberty corners in every repair
# The slow corner is ss at 1.60 V and 100 C, below the driver's 1.62 V, and the fast one ff at 1.95 V and -40 C,
# short of its 1.98 V: no closer views come with the kit.
PDK_ROOT ?= /opt/pdk
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# A small block: a fixed die with room for one strap of each upper grid layer
export DIE_AREA = 0 0 60 60
export CORE_AREA = 10 10 50 50
export PLACE_DENSITY = 0.5
