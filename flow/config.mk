# ----------------------------------------------------------------------------
# config.mk: ORFS settings of the sequencer on sky130hd
# ----------------------------------------------------------------------------

SKY130HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design

export DESIGN_NAME        = sequencer
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(SEQUENCER_ROOT)/rtl/sequencer.sv
export SDC_FILE           = $(SEQUENCER_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement

# The met4 and met5 straps of the platform grid sit 27 um apart. A 60 um
# core holds two of each and puts the cells at about 50 % utilisation. The
# pins' keep-out raises the least density that global placement accepts to
# 0.54, so the target sits above it.
export DIE_AREA       = 0 0 80 80
export CORE_AREA      = 10 10 70 70
export PLACE_DENSITY  = 0.60

# Repair

export HOLD_SLACK_MARGIN  = 0.10
export SETUP_SLACK_MARGIN = 0.10
export TNS_END_PERCENT    = 100

# Clock tree

# The 38 flip-flops at 10 MHz need no strong tree, and every clock buffer's
# charge is drawn from VCCD on each edge, so the tree is built of the small
# clock buffer alone and without the dummy loads that balance it.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load \
                  -buf_list sky130_fd_sc_hd__clkbuf_1 -root_buf sky130_fd_sc_hd__clkbuf_2
