SHELL := /bin/bash
VENV := .venv
PYTHON ?= $(VENV)/bin/python
SIGNOFF ?= signoff
CONFIG := signoff/pad_channel.toml

# Prints the wall time of a step and keeps its exit code.
stage = @begin=$$(date +%s); $(2); status=$$?; echo "== stage $(1): $$(( $$(date +%s) - begin )) s"; exit $$status

.PHONY: all venv tables size size-channel netlists layout pex structure current pytest checks channel-check channel-check-tt signoff test benchmark clean

all: tables size netlists layout pex signoff

# The project's own environment is made on first use. A PYTHON given from
# outside (CI's fresh venv) is taken as it is.
venv:
	@if [ "$(PYTHON)" = "$(VENV)/bin/python" ] && ! $(PYTHON) -c "import dumpling_bias, scipy, laygo2" 2>/dev/null; then \
	    echo "== making $(VENV)"; \
	    python3.11 -m venv $(VENV) && $(VENV)/bin/pip install -q --disable-pip-version-check -e . || exit 1; \
	fi

tables: venv
	$(call stage,tables,$(PYTHON) -m dumpling_bias.tables)

size: venv
	$(call stage,size,$(PYTHON) -m dumpling_bias.bias && $(PYTHON) -m dumpling_bias.channel)

# The channel alone, on the committed bias generator. The fault on the tables resizes with it.
size-channel: venv
	$(call stage,size_channel,$(PYTHON) -m dumpling_bias.channel)

netlists: venv
	$(call stage,netlists,$(PYTHON) -m dumpling_bias.netlist design/bias_gen.toml cells/bias_gen.spice \
	    && $(PYTHON) -m dumpling_bias.netlist design/pad_channel.toml cells/pad_channel.spice)

layout: venv
	$(call stage,layout,$(PYTHON) -m dumpling_bias.layout bias_gen && $(PYTHON) -m dumpling_bias.layout pad_channel)

# Magic's extraction of the channel, its fingers merged back into the schematic's instances, is the
# netlist that sign-off simulates: finger by finger, a bench runs some 17 times longer. Couplings to
# nets outside the design's signal list go to ground, which halves a bench's time.
pex: venv
	$(call stage,pex,$(SIGNOFF) extract $(CONFIG) pad_channel -D merged="" \
	    && $(PYTHON) -m dumpling_bias.pex build/extracted/pad_channel.spice build/pex/pad_channel.spice \
	       --design design/pad_channel.toml)

structure: venv
	$(call stage,structure,$(PYTHON) -m dumpling_bias.layout.structure build/gds/bias_gen.layout.json build/gds/bias_gen.gds \
	    && $(PYTHON) -m dumpling_bias.layout.structure build/gds/pad_channel.layout.json build/gds/pad_channel.gds)

# The committed design files and netlists must be the ones just generated. Where git can't name the commit
# (no git, or no work tree) the target fails, because a silent pass would hide a stale design.
current:
	@git rev-parse --verify -q HEAD >/dev/null 2>&1 || { echo "make current: git can't tell the commit here, so design/ and cells/ can't be compared with what the tool generates" >&2; exit 1; }
	@git diff HEAD --exit-code --stat -- design cells && git ls-files --others --exclude-standard -- design cells | { ! grep .; } \
	    || { echo "design/ or cells/ differ from what the tool generates"; exit 1; }

pytest: venv
	$(call stage,pytest,$(PYTHON) -m pytest -q tests)

checks: venv
	$(call stage,bias_check,$(PYTHON) -m dumpling_bias.bias_check)
	$(call stage,channel_check,$(PYTHON) -m dumpling_bias.channel_check)
	$(call stage,holder_check,$(PYTHON) -m dumpling_bias.holder_check)

# The channel prediction check alone, on what is built, and at tt only for the faults that it must catch.
channel-check: venv
	$(call stage,channel_check,$(PYTHON) -m dumpling_bias.channel_check)

channel-check-tt: venv
	$(call stage,channel_check_tt,$(PYTHON) -m dumpling_bias.channel_check --corner tt)

signoff:
	$(call stage,signoff,$(SIGNOFF) run $(CONFIG))

test: tables size netlists current layout pex pytest checks structure signoff

benchmark: venv
	$(PYTHON) -m dumpling_bias.table_benchmark

clean:
	rm -rf build
