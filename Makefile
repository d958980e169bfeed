# Receiver lane: build, benches and tests
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
export MPLCONFIGDIR ?= $(CURDIR)/build/matplotlib

.PHONY: all setup channel lane cases unit signoff test plots clean

all: channel

setup:
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt

build/lane/channel.spice: model/channel.py lane/make_channel.py
	$(PYTHON) lane/make_channel.py $@

channel: build/lane/channel.spice

# the whole lane on transistors at the typical corner
lane: channel
	signoff sim signoff/lane.toml lane --corner tt

# block figures of the three corners for the logic bench's cases, from the model bench's own block runs
cases: channel
	@for corner in tt ss ff; do \
		signoff sim signoff/lane.toml model --corner $$corner; \
		$(PYTHON) benches/write_cases.py $$corner || exit 1; \
	done

unit: channel
	$(PYTHON) -m pytest -q tests

# every configuration side by side, each into its own log, printed in order once all have ended
signoff: channel
	@mkdir -p build/logs
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		( signoff run $$config > build/logs/$$name.log 2>&1; echo $$? > build/logs/$$name.rc ) & \
	done; wait
	@status=0; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "== signoff run $$config"; \
		cat build/logs/$$name.log; \
		[ "$$(cat build/logs/$$name.rc 2>/dev/null)" = 0 ] || status=1; \
	done; exit $$status

test: unit signoff
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

plots: channel
	$(PYTHON) doc/plot_channel.py

clean:
	rm -rf build
