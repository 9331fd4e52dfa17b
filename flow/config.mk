# band_select on sky130hd

export DESIGN_NAME = band_select
export PLATFORM = sky130hd

export VERILOG_FILES = $(FROLOCK_ROOT)/rtl/band_select.sv
export SDC_FILE = $(FROLOCK_ROOT)/flow/band_select.sdc
export SYNTH_HDL_FRONTEND = slang

# The flow takes ABC's delay target from the first -period word of the SDC, which names a Tcl
# variable here, so the target of the faster clock (div_out) is given in ps
export ABC_CLOCK_PERIOD_IN_PS = 20000

# repair and time both Liberty corners that the block is held to
SKY130_HD_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# Cells are spread over a core of a quarter utilisation with one site of padding on either
# side, so fewer neighbouring pins compete for met1. Against 35 % utilisation and a density of
# 0.40 without padding, this took between a tenth and a third off global routing, which is
# mostly pin access, and left the detailed router's time about the same.
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.45
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Global routing computes the pin access points and keeps them in the database, so the
# detailed router takes them from there instead of spending four CPU minutes on them again.
# The arguments replace the stock ones, which are repeated here.
export DETAILED_ROUTE_ARGS = -no_pin_access -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5

# fewer global routes on met1, where most shorts of the first detailed pass lie
export FASTROUTE_TCL = $(FROLOCK_ROOT)/flow/fastroute.tcl

# skip the stock metrics, which the bench never reads
export SKIP_REPORT_METRICS = 1

# The repair after global routing changed no slack by more than 1 ps on this block, because
# the repair after the clock tree already leaves every path with margin, so it is skipped.
export SKIP_INCREMENTAL_REPAIR = 1
