# Kumlet: build, tests and sign-off
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

include mk/encoder.mk
include mk/tables.mk
include mk/layout.mk
include mk/datasheet.mk
include mk/logic.mk

.PHONY: all deps test check signoff convert sine blocks crossings lint clean

all: deps cosim layout

# PYTHON PACKAGES
# Installed before anything imports them, and again only when the pinned list changes.
DEPS_STAMP := build/deps.stamp

deps: $(DEPS_STAMP)

$(DEPS_STAMP): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --root-user-action=ignore -r requirements.txt
	mkdir -p $(dir $@)
	touch $@

test: deps
	$(PYTHON) -m pytest -q

# The model is linted with the include file of a nominal parameter set
LINT_DIR := build/lint

lint: deps
	verilator --lint-only -Wall rtl/encoder.sv
	$(PYTHON) -m kumlet.model tests/cases/encoder_nominal.params $(LINT_DIR)
	verilator --lint-only -Wall -I$(LINT_DIR) --top-module kumlet_model rtl/kumlet_model.sv rtl/encoder.sv

# Unit tests first, then every sign-off configuration whole
check: all lint test signoff

signoff: all
	@set -e; for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config; \
	done

# Whole converter at typical on the ramp, codes plotted to build/convert.png
convert: all
	$(SIGNOFF) sim signoff/kumlet.toml conversion --corner tt
	SIGNOFF_DIR=build/signoff/kumlet.sim.conversion/spec/conversion/tt \
		$(PYTHON) -m kumlet.conversion --first 3 --count 73 --plot build/convert.png

# The whole transistor converter and the model on the same coherent sine near Nyquist
# (125 periods in 256 samples), each corner in about 25 minutes; no row uses it.
SINE_CORNERS ?= tt

sine: all
	$(SIGNOFF) sim signoff/kumlet.toml converter_sine --corner $(SINE_CORNERS)

# Block testbenches that hold no row: clock phases and the encoder's joins
blocks: all
	$(SIGNOFF) sim signoff/kumlet.toml clock_phases encoder_cosim_check --corner tt,ss_cold,ff_hot

# Each block's shortest testbench at the crossed corners, outside CI. The tables go to
# build/crossings.rst; doc/crossings.rst records them with what failed.
CROSSINGS := ss_cold_1v98,ss_hot_1v62,ff_hot_1v62,ff_cold_1v98,ff_cold_1v62,sf,fs,ss_cold_passives_low,ff_hot_passives_high

crossings: all
	-$(SIGNOFF) sim crossings/kumlet.toml startup --corner $(CROSSINGS)
	-$(SIGNOFF) sim crossings/kumlet.toml clock_phases --corner $(CROSSINGS)
	-$(SIGNOFF) sim crossings/kumlet.toml decision --corner $(CROSSINGS)
	-$(SIGNOFF) sim crossings/kumlet.toml offset --corner $(CROSSINGS) --at threshold=0,7 --samples 0
	-$(SIGNOFF) sim crossings/kumlet.toml trim --corner $(CROSSINGS) --at threshold=0,7
	$(PYTHON) -m kumlet.crossings build/signoff > build/crossings.rst

clean:
	rm -rf build
