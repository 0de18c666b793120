.PHONY: layout gds gds-pa_out gds-pa_driver extract merge
LAYOUT_GDS := $(BUILD)/layout/pa_out.gds $(BUILD)/layout/pa_driver.gds
MERGED := $(BUILD)/merged/pa_out.spice $(BUILD)/merged/pa_driver.spice

all: layout

# drawn core: gds, then magic's extraction, then parallel fingers merged
layout: gds merge

gds: $(LAYOUT_GDS)
gds-pa_out: $(BUILD)/layout/pa_out.gds
gds-pa_driver: $(BUILD)/layout/pa_driver.gds

# the kit's klayout module comes from $(PYTHON_EXE) through the venv, gdstk from the venv
$(BUILD)/layout/%.gds: layout/%.py layout/pcell.py | $(VENV_READY)
	mkdir -p $(BUILD)/layout
	$(PYTHON) layout/$*.py --out $@

# signoff writes magic's netlist to build/extracted/CELL.spice
$(BUILD)/extracted/%.spice: $(BUILD)/layout/%.gds circuits/%.spice signoff/%.toml
	signoff extract signoff/$*.toml $*
	@test -s $@ || { echo "signoff extract wrote no $@" >&2; exit 1; }

extract: $(BUILD)/extracted/pa_out.spice $(BUILD)/extracted/pa_driver.spice

merge: $(MERGED)

$(BUILD)/merged/%.spice: $(BUILD)/extracted/%.spice scripts/merge_fingers.py | $(VENV_READY)
	mkdir -p $(BUILD)/merged
	$(PYTHON) scripts/merge_fingers.py $< -o $@
