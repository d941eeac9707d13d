# flow/config.mk: the stock OpenROAD flow (ORFS, platform sky130hd) on Peltrim's trim logic,
# rtl/pt_trim_ctrl.sv. Read by flow/run.sh as DESIGN_CONFIG; constraints in flow/pt_trim_ctrl.sdc.
#
# Reasons for the settings:
#   SYNTH_HDL_FRONTEND = slang   the RTL is SystemVerilog (enum type, always_ff); Yosys's built-in
#                                read_slang elaborates it.
#   CORNERS = slow fast          without corners the flow times and repairs the typical library
#                                alone; with both it repairs setup and hold at both at once.
#     slow: ss, 1.60 V, -40 C    the kit's library nearest the specification's ss_cold corner
#                                (1.62 V, -40 C), 20 mV below its supply. At 1.60 V the -40 C
#                                library is the slower of the two (inv_1 and dfrtp_1 tables;
#                                on the routed block, setup slack 96.15 against 96.47 ns).
#     fast: ff, 1.95 V, -40 C    the kit's highest ff supply, 30 mV below the specification's
#                                1.98 V. The chip runs from -40 to 125 C: of the two ff
#                                libraries at 1.95 V, the -40 C one left the smaller hold slack
#                                on the routed block (0.12 against 0.14 ns at 100 C, OpenSTA on
#                                the flow's final layout and SPEF).
#   HOLD_SLACK_MARGIN = 0.1 ns   hold repair aims 100 ps past zero, so that the final timing on
#                                extracted wiring, which the repair does not see, stays positive.
#   DIE_AREA / CORE_AREA         80 um square: synthesis gives 229 cells (2,285 um^2, about
#                                half of it the 43 flops), and the routed core of 69 x 68 um is
#                                64% full with taps and buffers; the 60 um square of the
#                                magnitude search alone would have started near 90%. The size
#                                holds the platform's met4 and met5 power straps (pitch about
#                                27 um) and the 39 pins at their spacing.
#   OR_SEED = 42                 the flow's one random seed (detailed routing), fixed.
#   POST_FINAL_REPORT_TCL        flow/corner_slack.tcl: the final report gives the worst slack over
#                                both corners only; the hook writes each corner's in the same
#                                session (6_finish_corners.rpt).
# LIB_FILES stays the platform's typical library; synthesis maps onto it, and OpenROAD reads the
# corners' libraries instead.

PT_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PT_ROOT     := $(abspath $(PT_FLOW_DIR)/..)
PT_SC_LIB   := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = pt_trim_ctrl
export DESIGN_NICKNAME = pt_trim_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(PT_ROOT)/rtl/pt_trim_ctrl.sv
export SDC_FILE           = $(PT_FLOW_DIR)/pt_trim_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PT_SC_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PT_SC_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN = 0.1

export DIE_AREA  = 0 0 80 80
export CORE_AREA = 5.52 5.44 74.52 73.44

export OR_SEED = 42

export POST_FINAL_REPORT_TCL = $(PT_FLOW_DIR)/corner_slack.tcl
