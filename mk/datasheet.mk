# DATASHEET
# Table and curves of doc/datasheet.rst from a finished sign-off run, for example
#   make datasheet BUILD=build RUN="CI run of 1a2b3c4"
PYTHON ?= python3
BUILD ?= build
RUN ?=

.PHONY: datasheet

datasheet: deps
	@test -n "$(RUN)" || { echo "datasheet: RUN must name the sign-off run in $(BUILD)" >&2; exit 1; }
	$(PYTHON) -m kumlet.datasheet $(BUILD) --run "$(RUN)" --out doc
