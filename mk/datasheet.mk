# outside ci: the rf bench at the band edges, into a 2:1 load at four phases, and its
# harmonics at tt, ss_hot and ff_cold, recorded in doc/datasheet_rf.csv
DATASHEET_RF_CORNERS := tt,ss_hot,ff_cold

.PHONY: datasheet-rf
datasheet-rf: all | $(VENV_READY)
	$(PYTHON) scripts/datasheet_rf.py --corners $(DATASHEET_RF_CORNERS) --out $(BUILD)/datasheet_rf --csv doc/datasheet_rf.csv --jobs 3
