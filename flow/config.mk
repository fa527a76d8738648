export DESIGN_NAME = wake_seq
export DESIGN_NICKNAME = wake_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(NEMWAKELNA_ROOT)/rtl/wake_seq.sv
export SDC_FILE = $(NEMWAKELNA_ROOT)/flow/wake_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# TIMING CORNERS
# ss at -40 C is slower than at 100 C in the kit's Liberty, and ff at -40 C is the fastest
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# The off pfet_01v8_hvt of 0.42 by 0.5 um in this delay cell leaks 0.4 uA at the kit's ss
# corner and 85 C, about 10^5 times its tt figure, so hold repair does without it.
export DONT_USE_CELLS += sky130_fd_sc_hd__dlygate4sd3_1

# FLOORPLAN
# a 60 um square leaves room for the stock grid's met4 and met5 straps, 27.2 um apart
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.3

# CLOCK
# clk may reach the gate's A pin alone, so no port buffer is placed and the tree
# is built on the gated clock only
export DONT_BUFFER_PORTS = 1
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -clk_nets gated_clk \
    -buf_list sky130_fd_sc_hd__clkbuf_2
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(NEMWAKELNA_ROOT)/flow/post_cts.tcl
export WAKE_SEQ_SDC = $(NEMWAKELNA_ROOT)/flow/wake_seq.sdc
export POST_FINAL_REPORT_TCL = $(NEMWAKELNA_ROOT)/flow/final.tcl
