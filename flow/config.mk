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
# setup repair left out (-3000 ps: no endpoint is that far): adapt's update is about 2.6 ns beyond the word at the
# slow corner, which no repair reaches (doc/design-notes.md); 30 passes after the tree won 50 ps. Back to 0 once
# the RTL closes.
export SETUP_SLACK_MARGIN = -3000
# the floorplan's wire-load repair: 176 CPU-s for no slack before placement
export REMOVE_ABC_BUFFERS = 1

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
export PLACE_DENSITY     = 0.60
