# the rf bench at power levels 2, 1 and 0 and the enable bench at level 0, written from the
# level 3 decks, and the model's level table at every corner and crossing (not part of ci)
.PHONY: level-decks level-table
level-decks: | $(VENV_READY)
	$(PYTHON) scripts/level_decks.py

level-table: | $(VENV_READY)
	$(PYTHON) scripts/level_table.py --out $(BUILD)/level_table --doc doc/level_table.md --jobs 4
