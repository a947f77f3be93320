# KHABIT channel: build, benches and sign-off

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

RTL := rtl/khabit_sequencer.sv

.PHONY: all rtl typ pytest signoff test clean

all: rtl

rtl: build/rtl/conv_top.vvp

build/rtl/conv_top.vvp: $(RTL) benches/conv_top.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -Wall -o $@ $^

# one whole conversion at typical
typ: rtl
	$(SIGNOFF) sim signoff/khabit.toml conv --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

# every configuration, whole; signoff's last line is the verdict
signoff: rtl
	@set -e; for config in $(CONFIGS); do \
		echo "== $(SIGNOFF) run $$config"; \
		$(SIGNOFF) run $$config; \
	done

test: rtl pytest signoff

clean:
	rm -rf build
