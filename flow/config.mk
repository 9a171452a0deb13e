# ----------------------------------------------------------------------------
# config.mk: stock OpenROAD flow settings of the sequencer on sky130hd
# ----------------------------------------------------------------------------
FLOW_DIR            := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR         := $(abspath $(FLOW_DIR)/..)
SC_LIB_DIR          := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME          = sequencer
export DESIGN_NICKNAME      = sequencer
export PLATFORM             = sky130hd

export VERILOG_FILES        = $(PROJECT_DIR)/rtl/sequencer.sv $(PROJECT_DIR)/rtl/clock_gate.sv
# maps rtl/clock_gate.sv to the kit's sky130_fd_sc_hd__dlclkp_1
export VERILOG_DEFINES      = -D OPENROAD_CLKGATE
export SDC_FILE             = $(FLOW_DIR)constraint.sdc
export SYNTH_HDL_FRONTEND   = slang

# timing is loose at 97.66 ns, so synthesis maps for area
export ABC_AREA             = 1

# ---- floorplan -------------------------------------------------------------
export CORE_UTILIZATION     = 35
export CORE_ASPECT_RATIO    = 1
export CORE_MARGIN          = 2
export PLACE_DENSITY        = 0.55

# ---- clock tree ----------------------------------------------------------------
# The default tree of clkbuf_16 drew 72 uW at 10.24 MHz, half the sequencer's power.
# clkbuf_4 draws 47 uW and keeps the clock-pin slew near 140 ps at tt.
export CTS_BUF_LIST         = sky130_fd_sc_hd__clkbuf_4

# ---- corners -------------------------------------------------------------------
# Slow is the kit's 1.60 V view at 100 C and fast its 1.95 V view at -40 C, the nearest
# views outside the macro's 1.7 to 1.9 V and 0 to 60 C, so both bound the range.
export CORNERS              = slow fast
export SLOW_LIB_FILES       = $(SC_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES       = $(SC_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN    = 0.1
export SETUP_SLACK_MARGIN   = 0.1
