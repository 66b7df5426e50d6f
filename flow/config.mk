export DESIGN_NAME = osc_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/osc_ctrl.sv
export SDC_FILE = $(DESIGN_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# the kit's own Liberty, a later revision than the platform's copy, with
# timing repaired at both corners
KIT_LIB = $(or $(PDK_ROOT),/opt/pdk)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export TYP_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# fixed die: sized by utilisation, the block leaves the power grid no room
# for its TopMetal1 straps (PDN-0185)
export DIE_AREA = 0 0 160 160
export CORE_AREA = 30 30 130 130

# the platform's tracks miss the cell grid
export MAKE_TRACKS = $(DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# no port buffers: the ports face the IP's own analog blocks, and every cell
# is simulated as transistors in each whole-circuit run
export DONT_BUFFER_PORTS = 1

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# fill only, without the platform's decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
