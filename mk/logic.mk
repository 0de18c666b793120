LOGIC_BUILD := $(BUILD)/pa_ctrl
LOGIC_RTL := rtl/pa_ctrl_clock_gate.sv rtl/pa_ctrl.sv
LOGIC_CELLS = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LOGIC_LIBERTY = $(LOGIC_CELLS)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
LOGIC_SPICE = $(LOGIC_CELLS)/spice/sg13g2_stdcell.spice

.PHONY: logic test-logic logic-check-kit
all: logic

logic: $(LOGIC_BUILD)/pa_ctrl.spice $(LOGIC_BUILD)/pa_ctrl.vvp

logic-check-kit:
	@test -n "$(PDK_ROOT)" || { echo "PDK_ROOT is not set" >&2; exit 1; }
	@test -f "$(LOGIC_LIBERTY)" || { echo "missing $(LOGIC_LIBERTY)" >&2; exit 1; }
	@test -f "$(LOGIC_SPICE)" || { echo "missing $(LOGIC_SPICE)" >&2; exit 1; }

$(LOGIC_BUILD)/pa_ctrl_synth.v: $(LOGIC_RTL) scripts/synth_pa_ctrl.tcl | logic-check-kit
	mkdir -p $(LOGIC_BUILD)
	TMPDIR=/tmp LIBERTY=$(LOGIC_LIBERTY) RTL_DIR=rtl SYNTH_NETLIST=$@ \
	  yosys -q -l $(LOGIC_BUILD)/synth.log -c scripts/synth_pa_ctrl.tcl

# bias_on, drv_on, kick and slice_on switch the analog blocks and get the larger buffer
$(LOGIC_BUILD)/pa_ctrl_cells.spice: $(LOGIC_BUILD)/pa_ctrl_synth.v scripts/verilog_to_spice.tcl | logic-check-kit
	NETLIST=$< CELL_SPICE=$(LOGIC_SPICE) OUTPUT_BUFFERS="sg13g2_buf_4 ready=sg13g2_buf_2" SPICE_NETLIST=$@ \
	  yosys -q -l $(LOGIC_BUILD)/spice.log -c scripts/verilog_to_spice.tcl

$(LOGIC_BUILD)/pa_ctrl.spice: $(LOGIC_BUILD)/pa_ctrl_cells.spice scripts/spice_wire_loads.py | $(VENV_READY)
	$(PYTHON) scripts/spice_wire_loads.py $< --wire-cap 3f -o $@

# d_cosim runs the vvp file in the libvvp of ngspice's own install, which refuses a file from
# another icarus version, so the file is compiled by the iverilog beside ngspice and checked
NGSPICE_BIN = $(shell command -v ngspice)
COSIM_LIBVVP = $(dir $(NGSPICE_BIN))../lib/ngspice/libvvp.so
COSIM_IVERILOG = $(firstword $(wildcard $(dir $(NGSPICE_BIN))iverilog) iverilog)

# d_cosim runs the first root module it finds, so the root is named here
$(LOGIC_BUILD)/pa_ctrl.vvp: $(LOGIC_RTL)
	@test -f "$(COSIM_LIBVVP)" || { echo "no libvvp.so for d_cosim beside ngspice ($(COSIM_LIBVVP))" >&2; exit 1; }
	mkdir -p $(LOGIC_BUILD)
	$(COSIM_IVERILOG) -g2012 -s pa_ctrl -o $@ $(LOGIC_RTL)
	@version=$$(sed -n 's/^:ivl_version "\([^"]*\)".*/\1/p' $@); \
	  test -n "$$version" && grep -aqF "$$version" "$(COSIM_LIBVVP)" || \
	  { rm -f $@; echo "$@: icarus $$version does not match the libvvp of d_cosim ($(COSIM_LIBVVP))" >&2; exit 1; }

test-logic: | $(VENV_READY)
	PYTHONDONTWRITEBYTECODE=1 $(PYTHON) -m pytest -q -p no:cacheprovider tests/test_verilog_to_spice.py
