# gm/ID tables at tt, 27 C

GMID_DIR ?= build/gmid
GMID_DEVICES := nfet_01v8 pfet_01v8 nfet_01v8_lvt pfet_01v8_lvt
GMID_TABLES := $(foreach device,$(GMID_DEVICES),$(GMID_DIR)/$(device)_tt_27C.csv)

.PHONY: gmid
gmid: $(GMID_TABLES)

# one run of the script writes all four tables
$(GMID_TABLES) &: scripts/gmid.py
	python3 scripts/gmid.py tables --corner tt --temp 27 --out $(GMID_DIR)
