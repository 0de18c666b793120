.PHONY: crossings

# outside ci: each block's shortest bench at every crossing of the ranges, written to doc/crossings.md
crossings: all | $(VENV_READY)
	$(PYTHON) scripts/crossings.py --out $(BUILD)/crossings --doc doc/crossings.md --jobs 6
