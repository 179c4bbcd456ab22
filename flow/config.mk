export DESIGN_NAME = sar_logic
export DESIGN_NICKNAME = sar_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sar_logic.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/sar_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# SYNTHESIS
# ABC's area script. Any SYNTH_OPERATIONS_ARGS replaces the stock
# Kogge-Stone adder map, so the fill's adders stay ripple-carry, which is
# smaller and fast enough at 16 MHz. -booth acts on multipliers only, and
# there are none.
export ABC_AREA = 1
export SYNTH_OPERATIONS_ARGS = -booth

# CORNERS
SKY130_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.65

# One site of padding beside every cell. Without it the latch array's pins
# left detailed routing with about 3,000 violations after its first pass,
# mostly met1 shorts, and it needed many more passes to clear them.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# The ports go to the macro's own wiring at the top level, so they take no
# buffers. Buffering them added 232 cells and about 2,300 um2, most of them on
# the trim pins, which hold still.
export DONT_BUFFER_PORTS = 1

# Pins stay off the left and right edges, where met3 pins next to the grid's
# via stacks broke met3 spacing that detailed routing could not repair.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# ROUTING
# With the stock met1 adjustment of 0.2, detailed routing ended its first pass
# with about 10,000 violations, most of them met1 shorts.
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1

# CLOCK TREE
# The default list lets CTS pick clkbuf_16, whose internal power dominated the
# logic's power at 16 MHz. Small buffers carry every sink here.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4
# CTS_ARGS replaces the stock arguments, so it repeats them. -no_insertion_delay
# leaves out the delay buffers that balanced the free-running flops against
# the gated ones: 20 clkbuf_4 on the root that toggled every cycle. The skew
# it leaves is checked by the timing repair after the tree and by the slacks.
# -dont_use_dummy_load leaves out the 58 load cells that CTS hung on the
# free-running tree to balance it, which drew 4.6 uW.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay -dont_use_dummy_load -buf_list {$(CTS_BUF_LIST)}

# TIMING REPAIR
# The stock repair after the tree keeps the constraints as read with ideal
# clocks, so it is skipped. post_cts.tcl reads the SDC again with the tree
# built and repairs.
export HOLD_SLACK_MARGIN = 0.05
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
export SAR_LOGIC_SDC = $(PROJECT_ROOT)/flow/sar_logic.sdc

export NUM_CORES = 2
