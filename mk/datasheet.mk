# outside ci: the rf bench at the band edges and into a 2:1 load at eight phases at tt, ss_hot
# and ff_cold, and the idle bench into the same loads at tt and ff_cold, recorded in
# doc/datasheet_rf.csv and doc/datasheet_idle.csv. A failed point is written and fails the target
DATASHEET_RF_CORNERS := tt,ss_hot,ff_cold
DATASHEET_IDLE_CORNERS := tt,ff_cold

.PHONY: datasheet-rf
datasheet-rf: all | $(VENV_READY)
	$(PYTHON) scripts/datasheet_rf.py --corners $(DATASHEET_RF_CORNERS) --idle-corners $(DATASHEET_IDLE_CORNERS) \
	  --out $(BUILD)/datasheet_rf --csv doc/datasheet_rf.csv --idle-csv doc/datasheet_idle.csv --jobs 3
