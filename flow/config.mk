export DESIGN_NAME = th_ctrl
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/th_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/th_ctrl.sdc

# smallest cells, and flops without the unused Q_N. No three- or four-input gates, since the
# inner nodes of their stacks overshoot most at 1.32 V (a nand3b_1 reached 1.75 V in the stress
# bench at tt, against 1.57 V for the two-input mapping).
export DONT_USE_CELLS += *_2 *_4 *_8 *_16 sg13g2_and4_1 sg13g2_nand4_1 sg13g2_nor4_1 sg13g2_or4_1 \
  sg13g2_and3_1 sg13g2_nand3_1 sg13g2_nand3b_1 sg13g2_nor3_1 sg13g2_or3_1 \
  sg13g2_a221oi_1 sg13g2_a22oi_1 sg13g2_mux4_1 sg13g2_dfrbp_1
export ABC_AREA = 1

# power ring needs a core of 100 um, 20 um inside the die
export DIE_AREA  = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.6
export IO_CONSTRAINTS = $(PROJECT_ROOT)/flow/pins.tcl

# at 50 ns the placement needs no timing repair, which would only add buffers
export GPL_TIMING_DRIVEN = 0

# the ports are nets inside the macro, with a few fF on each; port buffers would only leak
export DONT_BUFFER_PORTS = 1

export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

export PRE_CTS_TCL = $(PROJECT_ROOT)/flow/pre_cts.tcl

export MAKE_TRACKS = $(PROJECT_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# fillers hold no devices; decaps are left out
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

export OR_SEED = 42
