BUILD := build

# one venv for every script, test and command bench. It is made from the python that has
# the kit's klayout module, and a distribution's own python3 refuses pip outside a venv
VENV := $(BUILD)/venv
PYTHON := $(VENV)/bin/python
VENV_READY := $(VENV)/.ready

.PHONY: all clean
all:

include $(sort $(wildcard mk/*.mk))

$(VENV_READY): requirements.txt
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE is not set" >&2; exit 1; }
	$(PYTHON_EXE) -m venv --system-site-packages $(VENV)
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt
	$(PYTHON) -c "import gdstk, klayout.db, numpy, matplotlib, pytest"
	touch $@

clean:
	rm -rf $(BUILD)
