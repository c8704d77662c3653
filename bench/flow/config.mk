# ----------------------------------------------------------------------------
# config.mk: stock OpenROAD flow set-up of sb_ctrl, asap7 LVT
# ----------------------------------------------------------------------------
# Read by $(FLOW_HOME)/Makefile as DESIGN_CONFIG (bench/flow/run.py passes the absolute path).
SB_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/../..)

export PLATFORM         = asap7
export DESIGN_NAME      = sb_ctrl
export DESIGN_NICKNAME  = sb_ctrl

# cells: low-Vt, the analog blocks' devices
export ASAP7_USE_VT     = LVT

# RTL: SystemVerilog through Yosys's read_slang, in the order of the Makefile's RTL_SRCS
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES    = $(addprefix $(SB_ROOT)/rtl/,sb_sync2.sv sb_rstsync.sv sb_wraps.sv sb_refwd.sv \
                            sb_regs.sv sb_lockdet.sv sb_refloss.sv sb_cal.sv sb_seq.sv sb_ctrl.sv)
export SDC_FILE         = $(SB_ROOT)/bench/flow/sb_ctrl.sdc

# corners: synthesis maps at the slow one; placement, tree and routing repair both
export CORNER           = WC
export CORNERS          = slow fast
export SLOW_LIB_FILES   = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES   = $(BC_NLDM_LIB_FILES)

# margins (ps): hold repaired to 20 ps so the fast corner keeps it after routing's detours
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 0

# floorplan: 30% of core, placed at 45% density: room for hold buffers and routing on M2-M7
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.45

# run time: two threads at most (CI machine of two cores); bench/flow/run.py passes nproc, at most 2
export NUM_CORES       ?= 2
export SKIP_LAST_GASP   = 1
