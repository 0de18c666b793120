.PHONY: layout-plot

PLOT_GDS := $(BUILD)/layout/pa_core.gds

# the assembled core for the datasheet
layout-plot: $(PLOT_GDS) scripts/plot_layout.py | $(VENV_READY)
	$(PYTHON) scripts/plot_layout.py $(PLOT_GDS) --out doc/plots/core.png
