# mgs_ctrl through OpenROAD-flow-scripts, platform sky130hd (flow/run.sh passes this file as
# DESIGN_CONFIG and sets PROJECT_ROOT).  The RTL is read from rtl/ as it stands at run time.
export DESIGN_NAME     = mgs_ctrl
export DESIGN_NICKNAME = mgs_ctrl
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/mgs_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
# MGS_SKY130HD: the RTL's clock gates as the platform's integrated clock-gating cell
# OPENROAD_CLKGATE (with OPENROAD_CLKGATE defined, the platform's file for it, read with the
# RTL, makes it the kit's latch-based gate sky130_fd_sc_hd__dlclkp_1), and the cells on the
# comparator's path as the kit's (the comparator's AND, the decision gates and muxes, the
# ports' XORs: rtl/mgs_ctrl.sv, its header)
export VERILOG_DEFINES    = -D MGS_SKY130HD -D OPENROAD_CLKGATE
# ABC's delay target: the half-cycle paths between the two edges (the flow's own parse of the
# SDC finds no number in `-period $period`)
export ABC_CLOCK_PERIOD_IN_PS = 3125
export SDC_FILE           = $(PROJECT_ROOT)/flow/mgs_ctrl.sdc
# SDC_FILE is unset by the time POST_CTS_TCL runs: the same file under a name of our own
export MGS_SDC_FILE       = $(PROJECT_ROOT)/flow/mgs_ctrl.sdc

# Repair at both sign-off corners, not at typical alone (ss 100 C 1.60 V for setup, ff -40 C
# 1.95 V for hold; both outside the converter's 1.7..1.9 V, -40..85 C)
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN  = 0.05

# Small die that follows the logic's size: 40% core utilisation, no fixed outline
# No buffers on the ports: the comparator's decisions reach the decision flops through one
# selection, and the half-cycle outputs leave through their XOR, without a port buffer's
# 0.3..0.5 ns at the slow corner (the block's neighbours are the core's switch drivers)
export DONT_BUFFER_PORTS = 1

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60
export TNS_END_PERCENT  = 100

# Port budgets count from the mean clock arrival once the tree exists: repair after the SDC is
# read again with the tree built (flow/post_cts.tcl), not in the flow's own CTS repair
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_ROOT)/flow/post_cts.tcl
