# ENCODER LOGIC
PYTHON ?= python3

.PHONY: logic encoder-reset encoder-bench encoder-flow

logic: encoder-reset encoder-bench

encoder-reset:
	$(PYTHON) -m benches.encoder_logic encoder_reset

encoder-bench:
	$(PYTHON) -m benches.encoder_logic encoder_bench

# Routed encoder in build/flow, a few minutes on one thread
encoder-flow:
	$(PYTHON) -m kumlet.flow
