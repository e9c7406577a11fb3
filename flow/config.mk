FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))
ROOT := $(abspath $(FLOW_DIR)/..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = ctrl
export PLATFORM = sky130hd
export VERILOG_FILES = $(ROOT)/rtl/ctrl.sv
export SDC_FILE = $(FLOW_DIR)/ctrl.sdc

# the macro benches simulate the project's own gate netlist, so the flow places and routes that netlist
# as it stands, with no port buffer, tie split, clock tree or timing repair; a timing miss must then be
# fixed in the logic, where the transistor runs see it
export SYNTH_NETLIST_FILES = $(ROOT)/build/logic/ctrl.v
export DONT_BUFFER_PORTS = 1
export SKIP_REPAIR_TIE_FANOUT = 1
export PRE_CTS_TCL = $(FLOW_DIR)/clock_nets.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1

# the kit's slowest and fastest views over the macro's 1.62 to 1.98 V and -40 to 85 C, both cold
# because at 1.6 V these cells are slower cold than hot
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# a fixed die, because the stock power grid needs a core wider than its 27 um strap pitch
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55

# seed and threads
export OR_SEED = 1
export NUM_CORES = 2

# the stock final report gives only the worse corner, so this hook adds each corner's slack
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corners.tcl
