# ==============================================================================
# config.mk -- OpenROAD flow settings of the byte-lane logic
# ==============================================================================

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export PLATFORM           = asap7
export DESIGN_NAME        = havrix_lane
export DESIGN_NICKNAME    = havrix_lane
export VERILOG_FILES      = $(sort $(wildcard $(RTL_DIR)/havrix_*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# synthesis maps on the slow library; the flow repairs at slow and fast alike
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)

# ------------------------------------------------------------------------------
# Synthesis
# ------------------------------------------------------------------------------

# The calibration's count, compare and choose take 2.06 ns at the slow corner when the adders
# are the kit's full-adder cells, which ripple, against a 1.33 ns period. On plain gates with
# prefix adders they take 0.92 ns on SLVT cells (mapped for area, before placement). Mapping
# for speed instead costs ABC 250 CPU s against 40.
export ASAP7_USE_VT   = SLVT
export ABC_AREA       = 1
export ADDER_MAP_FILE =

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

# Detailed routing takes most of the flow's CPU time, and a looser floorplan saved a tenth of it
# on a cut-down copy of the first logic (the plan, section 4.7), for 0.8 GB more memory.
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.45

# The floorplan's setup repair meets the unbuffered reset net's recovery paths (7,800 ends at
# -865 ps) and spends 100 s on them to no effect. The net is buffered when the design is
# repaired after placement, so the floorplan only takes out the synthesis buffers.
export REMOVE_ABC_BUFFERS = 1

export POST_FLOORPLAN_TCL = $(FLOW_DIR)/floorplan_cells.tcl
export POST_PDN_TCL       = $(FLOW_DIR)/place_pins.tcl

export GPL_TIMING_DRIVEN      = 0
export GPL_ROUTABILITY_DRIVEN = 0
export ENABLE_DPO             = 0

# ------------------------------------------------------------------------------
# Timing repair
# ------------------------------------------------------------------------------

# Margins in ps, the library's unit. The repair runs on placement parasitics, and the routed
# layout of the lean logic's first cut lost 79 ps of setup slack against them at the slow corner
# (+52 ps after the repair, -27 ps routed), so setup is repaired to 100 ps.
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 100

# repair after the tree runs in post_cts.tcl, with the SDC read again on the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export HAVRIX_SDC             = $(FLOW_DIR)/constraint.sdc

# Timing is repaired once, on the built tree with HOLD_SLACK_MARGIN, and not again after global
# routing, which would run the repair on every net a second time.
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_LAST_GASP          = 1

# ------------------------------------------------------------------------------
# Routing and run cost
# ------------------------------------------------------------------------------

export MIN_ROUTING_LAYER = M2
export MAX_ROUTING_LAYER = M7

# Global routing finds the pins' access points, and nothing moves after it, so the detailed
# router takes them from the database instead of finding them again (800 CPU s on the first
# cut). The platform has no antenna diode, so no cell is added after global routing either.
export DETAILED_ROUTE_ARGS = -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access

export SKIP_REPORT_METRICS = 1

# The threaded steps take the machine's cores, held at six because the detailed router grows
# about 0.37 GB a thread (10.09 GB on eight). Sign-off sets OMP_NUM_THREADS=1 for its benches,
# and nproc obeys it, so the cores are counted without it.
MACHINE_CORES := $(shell env -u OMP_NUM_THREADS -u OMP_THREAD_LIMIT nproc)
export NUM_CORES = $(shell echo $$(( $(MACHINE_CORES) < 6 ? $(MACHINE_CORES) : 6 )))

# Idle OpenMP threads sleep, since on shared cores their spinning took global placement from
# 13 to 287 CPU s on eight threads.
export OMP_WAIT_POLICY = PASSIVE

# no drop analysis in the final report
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
