# ---------------------------------------------------------------------------
# logic.mk
# Tap decoder netlist and logic tests
# ---------------------------------------------------------------------------

PDK_ROOT     ?= /opt/pdk
PYTHON       ?= python3
YOSYS        ?= yosys

HD_DIR       := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
HD_SPICE     := $(HD_DIR)/spice/sky130_fd_sc_hd.spice
KIT_LIBERTY  := $(HD_DIR)/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
LOGIC_BUILD  := build/logic
MAP_LIBERTY  := $(LOGIC_BUILD)/transistors.lib

DECODER_PORTS := T1 T2 T3 T4 T5 T6 T7 CLK RST_N SEL0 SEL1 SEL2 SEL3 SEL4 SEL5 SEL6 SEL7 \
                 DOUT0 DOUT1 DOUT2 RST_SYNC_N HOLD_SYNC_N

# Power, isolation, clock-gating and delay cells are kept out of the map,
# and so are the weak _0 drives.
DONT_USE := -dont_use *lpflow* -dont_use *probe* -dont_use *dly* -dont_use *clk* \
            -dont_use *_0 -dont_use *sdf* -dont_use *edf* -dont_use *dlx* -dont_use *dlr*

.PHONY: netlist test-logic

# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

netlist: spice/tap_decoder.spice

# The map minimises MOSFETs rather than cell area. ABC reads a copy of the
# slow Liberty view whose cell areas are MOSFET counts, and maps for area
# alone, which kept T to SEL at three gates. Constants stay on VDD and VSS,
# so the synchroniser's first D input is tied to VDD with no tie cell.
$(MAP_LIBERTY): $(KIT_LIBERTY) $(HD_SPICE) tools/transistor_liberty.py
	mkdir -p $(LOGIC_BUILD)
	$(PYTHON) tools/transistor_liberty.py $(KIT_LIBERTY) $(HD_SPICE) $@

$(LOGIC_BUILD)/tap_decoder.json $(LOGIC_BUILD)/tap_decoder.v: rtl/tap_decoder.sv mk/logic.mk $(MAP_LIBERTY)
	mkdir -p $(LOGIC_BUILD)
	TMPDIR=/tmp $(YOSYS) -q -l $(LOGIC_BUILD)/yosys.log -p " \
	    read_liberty -lib $(MAP_LIBERTY); \
	    read_slang rtl/tap_decoder.sv; \
	    synth -flatten -top tap_decoder; \
	    dfflibmap $(DONT_USE) -liberty $(MAP_LIBERTY); \
	    abc -script +strash;map,-a $(DONT_USE) -liberty $(MAP_LIBERTY); \
	    opt_clean -purge; \
	    check -assert; \
	    tee -o $(LOGIC_BUILD)/stat.txt stat -liberty $(MAP_LIBERTY); \
	    write_json $(LOGIC_BUILD)/tap_decoder.json; \
	    write_verilog -noattr $(LOGIC_BUILD)/tap_decoder.v"

spice/tap_decoder.spice: $(LOGIC_BUILD)/tap_decoder.json tools/yosys_to_spice.py
	$(PYTHON) tools/yosys_to_spice.py $< $(HD_SPICE) $@ --top tap_decoder \
	    --ports "$(DECODER_PORTS)" --command "make -f mk/logic.mk netlist"

# ---------------------------------------------------------------------------
# Tests
# ---------------------------------------------------------------------------

test-logic:
	$(PYTHON) -m pytest -q tests/logic
