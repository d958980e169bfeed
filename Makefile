# Receiver lane: build, benches and tests
PYTHON ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
export MPLCONFIGDIR ?= $(CURDIR)/build/matplotlib

.PHONY: all setup channel lane unit signoff test plots clean

all: channel

setup:
	$(PYTHON) -m pip install --no-cache-dir --quiet -r requirements.txt

build/lane/channel.spice: model/channel.py lane/make_channel.py
	$(PYTHON) lane/make_channel.py $@

channel: build/lane/channel.spice

# the whole lane on transistors at the typical corner
lane: channel
	signoff sim signoff/lane.toml lane --corner tt

unit: channel
	$(PYTHON) -m pytest -q tests

signoff: channel
	@for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

test: unit signoff
	@echo "== open items (signoff/pending)"
	@cat signoff/pending

plots: channel
	$(PYTHON) doc/plot_channel.py

clean:
	rm -rf build
