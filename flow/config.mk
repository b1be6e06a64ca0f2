# ---------------------------------------------------------------------------
# config.mk
# Stock flow settings of the tap decoder
# ---------------------------------------------------------------------------

export DESIGN_NAME        = tap_decoder
export DESIGN_NICKNAME    = tap_decoder
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/tap_decoder.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc

# Area mapping, as for the transistor netlist. The speed script merged the
# select gates with the DOUT encoder and left 0.07 ns of select slack at the
# slow corner, against 0.56 ns with this setting.
export ABC_AREA           = 1

# ---------------------------------------------------------------------------
# Corners
# ---------------------------------------------------------------------------
# The flow repairs every corner listed here, so both extremes are loaded.
# They are the kit's Liberty views nearest to slow_cold (ss, 1.62 V, -40 C)
# and fast_hot (ff, 1.98 V, 125 C), which has no ff view above 100 C. Setup
# repair aims 0.4 ns past zero, because the select path loses part of its
# margin to the routed wires.

PDK_ROOT                  ?= /opt/pdk
CELL_LIBRARY              := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(CELL_LIBRARY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES     = $(CELL_LIBRARY)/sky130_fd_sc_hd__ff_100C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.4

# ---------------------------------------------------------------------------
# Floorplan
# ---------------------------------------------------------------------------
# About thirty cells. The core holds two met4 straps of the stock grid and
# leaves room on the edges for the twenty-two pins.

export DIE_AREA           = 0 0 60 60
export CORE_AREA          = 5.52 5.44 54.74 54.4
export PLACE_DENSITY      = 0.5

# ---------------------------------------------------------------------------
# Placement and threads
# ---------------------------------------------------------------------------
# The stock port buffer is a delay cell (clkdlybuf4s15_1), which took about
# 0.9 ns of the 2 ns select budget at the slow corner, so the ports get plain
# buffers. One thread matches the one core that sign-off gives a command.

export BUFFER_PORTS_ARGS  = -buffer_cell sky130_fd_sc_hd__buf_2
export NUM_CORES          = 1
