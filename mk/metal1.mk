.PHONY: metal1-current

METAL1 := $(BUILD)/metal1
METAL1_CORNERS := ff_hot ff_cold

# outside ci: the rf bench at both fast corners with the device currents probed, then every
# strip of the drawn core against the kit's current density limits. Fails on a peak over the limit
metal1-current: $(BUILD)/layout/pa_core.gds $(MERGED) scripts/strip_currents.py | $(VENV_READY)
	mkdir -p $(METAL1)
	for corner in $(METAL1_CORNERS); do \
	  $(PYTHON) scripts/strip_currents.py probe --corner $$corner --out $(METAL1) \
	    --currents $(METAL1)/currents_$$corner.txt > $(METAL1)/probe_$$corner.log || exit 1; \
	done
	$(PYTHON) scripts/strip_currents.py check $(BUILD)/layout/pa_core.gds \
	  --currents $(METAL1_CORNERS:%=$(METAL1)/currents_%.txt) > $(METAL1)/table.md; \
	  status=$$?; cat $(METAL1)/table.md; exit $$status
