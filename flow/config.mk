# nyacap_seq through the kit's stock OpenROAD flow (ORFS, platform sky130hd); read by flow/run.sh as
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=build/flow/work NYACAP_ROOT=<root>
export DESIGN_NAME     = nyacap_seq
export DESIGN_NICKNAME = nyacap_seq
export PLATFORM        = sky130hd

# The product RTL itself, read by Yosys's built-in slang front end (SystemVerilog).
export VERILOG_FILES      = $(NYACAP_ROOT)/rtl/nyacap_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(NYACAP_ROOT)/flow/constraint.sdc

# 8 flops and ~10 gates: a fixed 60 um square core (utilisation a few %), wide enough for the
# platform's met4/met5 power straps and the 7 pins on its edge.
export DIE_AREA  = 0 0 80 80
export CORE_AREA = 10 10 70 70
export PLACE_DENSITY = 0.35

# Repair at both sign-off corners, not at typical only (signoff help closing): slow for setup and
# recovery, fast for hold and removal. ss at -40 C / 1.60 V is the library nearest the ss_cold corner
# (-40 C, 1.62 V); ff at -40 C / 1.95 V is the fastest ff view at light load (buf_2, least slew and
# load: 48.5 ps against 52.6 ps at 100 C), the one that binds hold; ff_hot's 1.98 V has no view.
HD_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(HD_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(HD_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
# The flow's repair aims 0.2 ns over zero hold slack, so the 5 % derate of the sign-off timing
# (flow/sta.tcl) does not eat the last picoseconds of a repaired hold path.
export HOLD_SLACK_MARGIN  = 0.2
export SETUP_SLACK_MARGIN = 0.5

export EQUIVALENCE_CHECK = 0
