# SIZING TABLES
TABLES_DIR := build/tables

.PHONY: tables
tables:
	python3 -m kumlet.tables $(TABLES_DIR)
	cp $(TABLES_DIR)/lvt_gm_id.png doc/lvt_gm_id.png
