.PHONY: tables sizing test-model

all: tables sizing

MODEL_TABLES := $(BUILD)/tables/gmid_sg13_hv_nmos.csv $(BUILD)/tables/gmid_sg13_lv_nmos.csv \
	$(BUILD)/tables/gmid_sg13_lv_pmos.csv $(BUILD)/tables/inverter_delay.csv

tables: $(MODEL_TABLES)

$(MODEL_TABLES) &: scripts/device_tables.py | $(VENV_READY)
	$(PYTHON) scripts/device_tables.py --out $(BUILD)/tables

sizing: $(BUILD)/sizing/sizing.json

$(BUILD)/sizing/sizing.json: scripts/size_output.py scripts/device_tables.py model/pa_model.py | $(VENV_READY)
	$(PYTHON) scripts/size_output.py --out $(BUILD)/sizing

test-model: | $(VENV_READY)
	$(PYTHON) -m pytest -q tests/test_pa_model.py
