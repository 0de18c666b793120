.PHONY: layout gds gds-pa_out gds-pa_driver gds-pa_bias gds-pa_startup gds-pa_core extract merge
BLOCKS := pa_out pa_driver pa_bias pa_startup
BLOCK_GDS := $(BLOCKS:%=$(BUILD)/layout/%.gds)
LAYOUT_GDS := $(BLOCK_GDS) $(BUILD)/layout/pa_core.gds
MERGED := $(BUILD)/merged/pa_core.spice

all: layout

# drawn blocks and the core that places them: gds, then magic's extraction of the core,
# then its parallel fingers merged
layout: gds merge

gds: $(LAYOUT_GDS)
gds-pa_out: $(BUILD)/layout/pa_out.gds
gds-pa_driver: $(BUILD)/layout/pa_driver.gds
gds-pa_bias: $(BUILD)/layout/pa_bias.gds
gds-pa_startup: $(BUILD)/layout/pa_startup.gds
gds-pa_core: $(BUILD)/layout/pa_core.gds

# the kit's klayout module comes from $(PYTHON_EXE) through the venv, gdstk from the venv
$(BUILD)/layout/%.gds: layout/%.py layout/pcell.py | $(VENV_READY)
	mkdir -p $(BUILD)/layout
	$(PYTHON) layout/$*.py --out $@

# the core reads the blocks' gds and draws the wires between them
$(BUILD)/layout/pa_core.gds: $(BLOCK_GDS)

# signoff writes magic's netlist to build/extracted/CELL.spice
$(BUILD)/extracted/%.spice: $(BUILD)/layout/%.gds signoff/%.toml
	signoff extract signoff/$*.toml $*
	@test -s $@ || { echo "signoff extract wrote no $@" >&2; exit 1; }

$(BUILD)/extracted/pa_core.spice: $(BLOCKS:%=circuits/%.spice) circuits/pa_core.spice

extract: $(BUILD)/extracted/pa_core.spice

merge: $(MERGED)

$(BUILD)/merged/%.spice: $(BUILD)/extracted/%.spice scripts/merge_fingers.py | $(VENV_READY)
	mkdir -p $(BUILD)/merged
	$(PYTHON) scripts/merge_fingers.py $< -o $@
