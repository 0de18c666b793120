.PHONY: layout-plot

PLOT_GDS := $(BUILD)/layout/pa_driver.gds $(BUILD)/layout/pa_out.gds

# drawn core for the datasheet, driver on the left as the signal flows
layout-plot: $(PLOT_GDS) scripts/plot_layout.py | $(VENV_READY)
	$(PYTHON) scripts/plot_layout.py $(PLOT_GDS) --out doc/plots/core.png
