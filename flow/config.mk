# The logic (rtl/, top zebra_logic) through the stock OpenROAD flow of the asap7 platform.
# flow/run.sh passes FLOW_ROOT (this project's root), WORK_HOME and FLOW_VARIANT, so every output
# lands under build/flow/ and nothing is written into the flow's own tree.

export PLATFORM    = asap7
export DESIGN_NAME = zebra_logic
export DESIGN_NICKNAME = zebra_logic

export VERILOG_FILES = $(sort $(wildcard $(FLOW_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_ROOT)/flow/zebra_logic.sdc
# the same SDC under a name of our own: the flow unsets SDC_FILE after floorplan, and the
# post-CTS hook must source it again once the tree is built
export ZEBRA_SDC = $(FLOW_ROOT)/flow/zebra_logic.sdc

# synthesis maps to the slow (SS) Liberty; ABC aims at the fastest clock, FB's 1250 ps
export CORNER = WC
export ABC_CLOCK_PERIOD_IN_PS = 1250

# repair and timing at both ends of the kit's Liberty: slow = SS, fast = FF
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# hold repaired to 20 ps beyond zero, setup to 10 ps, so that the routed block keeps a
# positive slack after the last extraction at both corners
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 10

# a small die: about 700 cells at 40 % use of the core
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60

# port budgets follow the tree: the flow's own post-CTS repair is skipped and the hook repairs
# after sourcing the SDC again with the tree built
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_ROOT)/flow/post_cts.tcl

# worst setup and hold slack at each corner alone, after the final extraction
export POST_FINAL_REPORT_TCL = $(FLOW_ROOT)/flow/corners.tcl
