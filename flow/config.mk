# The logic (rtl/, top rx_logic) through OpenROAD-flow-scripts on asap7; flow/run.py sets AKITAP_ROOT and WORK_HOME.
export PLATFORM          = asap7
export DESIGN_NAME       = rx_logic
export DESIGN_NICKNAME   = akitap_logic

FLOW_SRC                 = $(AKITAP_ROOT)/flow
# the RTL list, as the logic bench reads it (comments and blank lines skipped)
export VERILOG_FILES     = $(addprefix $(AKITAP_ROOT)/,$(shell sed -e 's/\#.*//' -e '/^[[:space:]]*$$/d' $(AKITAP_ROOT)/rtl/files.f))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE          = $(FLOW_SRC)/constraint.sdc
# the SDC again after the tree (SDC_FILE is unset by then)
export AKITAP_SDC        = $(FLOW_SRC)/constraint.sdc

# corners: synthesis at the slow one; repair and reports at slow and fast
export CORNER            = WC
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES    = $(BC_NLDM_LIB_FILES)

# margins (ps): the flow's one-session timing against one corner at a time
export HOLD_SLACK_MARGIN  = 25
# setup repair to zero slack after the tree and after the global route
export SETUP_SLACK_MARGIN = 0
# the floorplan's wire-load repair: 176 CPU-s for no slack before placement
export REMOVE_ABC_BUFFERS = 1
# one tie cell for all the flops' unused set pins (repair_tie_fanout made one a flop)
export SKIP_REPAIR_TIE_FANOUT = 1
# the intermediate stages' timing reports (flow/final_report.tcl turns the final one back on)
export SKIP_REPORT_METRICS = 1
export PRE_FINAL_REPORT_TCL = $(FLOW_SRC)/final_report.tcl

# timing repair after the tree, on its propagated clocks (the APB budgets count from wclk at its port)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL      = $(FLOW_SRC)/post_cts.tcl
export POST_SYNTH_TCL    = $(FLOW_SRC)/post_synth.tcl
# the tree's buffers; a net driven by any other buffer (wclk_root) counts as built (CTS-0105) with none of them
export CTS_BUF_LIST      = BUFx16f_ASAP7_75t_R BUFx24_ASAP7_75t_R

# floorplan and placement
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
# as low as the padding allows (global placement raises it to the uniform density)
export PLACE_DENSITY     = 0.50
# a site of space each side of a cell: pin access without its neighbours' (global route's 324 -> 23 CPU-s)
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# routing: M2 left mostly to pin access (flow/global_route.tcl); the detailed router takes the global route's pin
# access (-no_pin_access: its own cost 302 CPU-s for the same access points)
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_SRC)/global_route.tcl
export DETAILED_ROUTE_ARGS  = -droute_end_iter 64 -verbose 1 -no_pin_access
