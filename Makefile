SHELL := /bin/bash
PYTHON ?= $(firstword $(wildcard .venv/bin/python) python3)
SIGNOFF ?= signoff
CONFIG := signoff/pad_channel.toml

# Prints the wall time of a step and keeps its exit code.
stage = @begin=$$(date +%s); $(2); status=$$?; echo "== stage $(1): $$(( $$(date +%s) - begin )) s"; exit $$status

.PHONY: all tables size netlists layout current pytest checks signoff test benchmark clean

all: tables size netlists layout signoff

tables:
	$(call stage,tables,$(PYTHON) -m dumpling_bias.tables)

size:
	$(call stage,size,$(PYTHON) -m dumpling_bias.bias)

netlists:
	$(call stage,netlists,$(PYTHON) -m dumpling_bias.netlist design/bias_gen.toml cells/bias_gen.spice)

layout:
	$(call stage,layout,$(PYTHON) -m dumpling_bias.layout bias_gen)

# The committed design files and netlists must be the ones just generated.
current:
	@if git rev-parse --git-dir >/dev/null 2>&1; then \
	    git diff --exit-code --stat -- design cells || { echo "design/ or cells/ differ from what the tool generates"; exit 1; }; \
	fi

pytest:
	$(call stage,pytest,$(PYTHON) -m pytest -q tests)

checks:
	$(call stage,bias_check,$(PYTHON) -m dumpling_bias.bias_check)

signoff:
	$(call stage,signoff,$(SIGNOFF) run $(CONFIG))

test: tables size netlists current layout pytest checks signoff

benchmark:
	$(PYTHON) -m dumpling_bias.table_benchmark

clean:
	rm -rf build
