# lna_decoder in the stock OpenROAD flow
FLOW_DIR := $(dir $(DESIGN_CONFIG))
KIT_LIB := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = lna_decoder
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(FLOW_DIR)../rtl/lna_decoder.sv
export SDC_FILE = $(FLOW_DIR)lna_decoder.sdc
export SYNTH_HDL_FRONTEND = slang

# The flow places and routes the gates that the Makefile synthesized, which
# the logic bench and lna_top simulate, and skips its own synthesis. We keep
# the ports unbuffered, since port buffers would add five cells that no
# simulation sees.
export SYNTH_NETLIST_FILES = $(FLOW_DIR)../build/lna_decoder_gates.v
export DONT_BUFFER_PORTS = 1
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)keep_netlist.tcl

# One thread, as each sign-off worker holds one core
export NUM_CORES = 1

# Liberty
# The flow repairs against the same kit views that the sign-off timing reads.
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# Five cells would fit in a few microns. The die is the smallest on which
# the fill meets every density rule, from the trials in doc/sizing.rst.
export DIE_AREA = 0 0 85 85
export CORE_AREA = 10 10 75 75
export MAKE_TRACKS = $(FLOW_DIR)tracks.tcl
export PDN_TCL = $(FLOW_DIR)pdn.tcl
export PRE_IO_PLACEMENT_TCL = $(FLOW_DIR)io.tcl
export PWR_NETS_VOLTAGES = vdd 1.2
export GND_NETS_VOLTAGES = vss 0.0

# Routing and fill
export FASTROUTE_TCL = $(FLOW_DIR)fastroute.tcl
# The platform's default fill cells include decap_4 and decap_8, whose
# diffusion and poly carry the block's Activ and GatPoly density.
export USE_FILL = 1
