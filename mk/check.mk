.PHONY: setup setup-apt typical test test-python signoff

# debian packages, then the python packages that the project imports, into build/venv
setup: setup-apt $(VENV_READY)

setup-apt:
	apt-get update -qq
	DEBIAN_FRONTEND=noninteractive apt-get install -y -qq make >/dev/null

# the whole amplifier with its sequencer, enabled from power-down at the typical corner
typical: logic
	signoff sim signoff/pa.toml enable --corner tt --samples 0

test-python: | $(VENV_READY)
	PYTHONDONTWRITEBYTECODE=1 $(PYTHON) -m pytest -q -p no:cacheprovider tests

# only SIGNOFF PASS is a sign-off; OPEN means every failure is on signoff/pending
# the drawn blocks and the core on magic's netlist first, then the amplifier on the merged extraction of the core
SIGNOFF_CONFIGS := pa_out pa_driver pa_bias pa_startup pa_core pa

signoff: all
	@echo "open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(SIGNOFF_CONFIGS); do \
	  signoff run signoff/$$config.toml 2>&1 | tee $(BUILD)/signoff_$$config.log; \
	  tail -n 1 $(BUILD)/signoff_$$config.log | grep -Eq '^SIGNOFF (PASS|OPEN)' || \
	    { echo "signoff/$$config.toml: verdict is not PASS or OPEN" >&2; exit 1; }; \
	done

test: test-python signoff

# datasheet plot, from the enable runs that the last signoff run left in build/
.PHONY: plots
plots: | $(VENV_READY)
	$(PYTHON) scripts/plot_enable.py --out doc/plots/enable.png
	$(PYTHON) scripts/plot_model.py --out doc/plots/model.png
	$(PYTHON) scripts/plot_levels.py --out doc/plots/levels.png

# outside ci: the rf bench against available input power at tt and the two extreme corners,
# recorded in doc/drive_sweep.csv and doc/plots/drive_sweep.png
.PHONY: drive-sweep
drive-sweep: all | $(VENV_READY)
	$(PYTHON) scripts/sweep_drive.py --out $(BUILD)/sweep --csv doc/drive_sweep.csv --plot doc/plots/drive_sweep.png --jobs 3
