# ==============================================================================
# Makefile -- dewrx build, benches and sign-off
# ==============================================================================
PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
VVP     := build/rtl/dewrx_seq.vvp

.PHONY: all rtl decode test unit signoff blocks clean

all: rtl

# ------------------------------------------------------------------------------
# Sequencer for d_cosim
# ------------------------------------------------------------------------------
rtl: $(VVP)

$(VVP): rtl/dewrx_seq.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $<

# ------------------------------------------------------------------------------
# Receiver runs
# ------------------------------------------------------------------------------
decode: rtl
	signoff sim signoff/dewrx.toml decode --corner tt --samples 0
	$(PYTHON) benches/rxmeasure.py decode --pattern tests/cases/pattern12.spice --first 4 \
	    --table build/signoff/dewrx.sim.decode/spec/decode/tt/decode.dat --power --levels --show

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test: unit signoff

unit: rtl
	$(PYTHON) -m pytest -q tests

signoff: rtl
	@status=0; for config in $(CONFIGS); do \
	    signoff run $$config || status=1; \
	done; \
	echo "Pending list (signoff/pending):"; sed 's/^/  /' signoff/pending; \
	exit $$status

clean:
	rm -rf build
