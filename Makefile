# ==============================================================================
# Makefile -- dewrx build, benches and sign-off
# ==============================================================================
PYTHON  ?= python3
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
VVP     := build/rtl/dewrx_seq.vvp
PYTHON_EXE   ?= python3
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: all rtl flow seq-netlist layout extract layout-png decode mismatch crossings decode64 ber plots test unit signoff blocks clean

all: rtl

# ------------------------------------------------------------------------------
# Sequencer for d_cosim
# ------------------------------------------------------------------------------
rtl: $(VVP)

$(VVP): rtl/dewrx_seq.sv verif/dewrx_seq_cosim.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# ------------------------------------------------------------------------------
# Sequencer flow
# ------------------------------------------------------------------------------
# ORFS rebuilds on a changed RTL but not on its own settings, so a changed
# setting starts the flow afresh.
FLOW_INPUTS := rtl/dewrx_seq.sv flow/config.mk flow/constraint.sdc flow/make_tracks.tcl flow/fastroute.tcl
SEQ_NETLIST := build/flow/results/ihp-sg13g2/dewrx_seq/base/6_final.v
SEQ_PORTS   := vdd vss clk sym pd cmp win dump data valid ready

build/flow/inputs.stamp: $(FLOW_INPUTS)
	rm -rf build/flow
	@mkdir -p $(dir $@)
	touch $@

flow: build/flow/inputs.stamp
	flow/seq_flow.sh

# The gate-level view for the pdown bench; signoff compares the committed
# ip/dewrx_seq_gl.spice with this one.
seq-netlist: flow
	$(PYTHON) flow/netlist_to_spice.py $(SEQ_NETLIST) build/flow/dewrx_seq_gl.spice --ports "$(SEQ_PORTS)"

# ------------------------------------------------------------------------------
# Core layout
# ------------------------------------------------------------------------------
# The kit's PCell library writes and deletes fixed names in the temporary
# folder, so two layout runs at once (parallel fault builds) each get their own.
layout:
	scratch=$$(mktemp -d) && TMPDIR=$$scratch $(PYTHON_EXE) layout/core.py build/layout; \
	status=$$?; rm -rf $$scratch; exit $$status

# Magic's extraction comes from signoff on a copy of each configuration without
# the extracted key; reduce.py merges its fingers into the schematic's devices.
CORE := dewrx_squarer dewrx_integrator

extract: layout
	@mkdir -p build/magic
	@for cell in $(CORE); do \
	    grep -v '^extracted' signoff/$$cell.toml > build/magic/$$cell.toml && \
	    signoff extract build/magic/$$cell.toml $$cell && \
	    $(PYTHON) layout/reduce.py build/extracted/$$cell.spice build/reduced/$$cell.spice || exit 1; \
	done

layout-png: layout
	$(PYTHON_EXE) layout/plot.py build/layout doc

# ------------------------------------------------------------------------------
# Receiver runs
# ------------------------------------------------------------------------------
decode: rtl extract
	signoff sim signoff/dewrx.toml decode --corner tt --samples 0
	$(PYTHON) benches/rxmeasure.py decode --pattern tests/cases/pattern12.spice --first 4 \
	    --table build/signoff/dewrx.sim.decode/spec/decode/tt/decode.dat --power --levels --show

# ------------------------------------------------------------------------------
# Records outside CI
# ------------------------------------------------------------------------------
# Mismatch at the extreme corners; the locked mismatch rows run at tt in CI.
mismatch: rtl extract
	@mkdir -p build/mismatch
	signoff sim signoff/dewrx.toml decode --corner slow,fast --samples 10 \
	    --out build/mismatch/decode | tee build/mismatch/decode.log
	signoff sim signoff/dewrx.toml noinput --corner slow,fast --samples 20 \
	    --out build/mismatch/noinput | tee build/mismatch/noinput.log

# Crossings of process, supply and temperature that the corners leave out, and
# the passives taken to the opposite extreme of the transistors through a copy
# of the configuration whose res and cap settings are exchanged.
CROSSINGS     := slow:vdd=1.32 slow:temp=70 fast:vdd=1.08 fast:temp=0
CROSS_BENCHES := lna kick sq_gain int_charge pre_gain cmp_delay loops headroom decode

build/crossings/dewrx.toml: signoff/dewrx.toml signoff/dewrx.limits.toml
	@mkdir -p $(dir $@)
	sed -E '/^(res|cap) /{s/wcs/swap/;s/bcs/wcs/;s/swap/bcs/}' signoff/dewrx.limits.toml \
	    > build/crossings/dewrx.limits.toml
	sed 's|signoff/dewrx.limits.toml|build/crossings/dewrx.limits.toml|' signoff/dewrx.toml > $@

crossings: rtl extract build/crossings/dewrx.toml
	@for crossing in $(CROSSINGS); do \
	    corner=$${crossing%%:*}; at=$${crossing#*:}; \
	    folder=build/crossings/$$corner-$$(echo $$at | tr = -); \
	    signoff sim signoff/dewrx.toml $(CROSS_BENCHES) --corner $$corner --samples 0 \
	        --at $$at --out $$folder | tee $$folder.log; \
	done
	signoff sim build/crossings/dewrx.toml $(CROSS_BENCHES) --corner slow,fast --samples 0 \
	    --out build/crossings/passives | tee build/crossings/passives.log

# 64-symbol decode at every corner, about 11 CPU minutes each
decode64: rtl extract
	@mkdir -p build/decode64
	signoff sim signoff/dewrx.toml decode64 --corner tt,slow,fast --samples 0 -j 3 \
	    --out build/decode64/run | tee build/decode64/decode64.log

# Bit error rate from the model at every corner
ber: rtl extract
	@mkdir -p build/ber
	signoff sim signoff/dewrx.toml model --corner tt,slow,fast --samples 0 -j 3 \
	    --out build/ber/run | tee build/ber/model.log
	$(PYTHON) model/ber.py build/ber/run doc/ber.png | tee build/ber/table.md

# ------------------------------------------------------------------------------
# Datasheet plots
# ------------------------------------------------------------------------------
plots: rtl extract
	signoff sim signoff/dewrx.toml lna waves --corner tt,slow,fast --samples 0 -j 2 --out build/plots
	$(PYTHON) doc/plots.py build/plots

# ------------------------------------------------------------------------------
# Tests and sign-off
# ------------------------------------------------------------------------------
test: unit signoff

unit: rtl
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, since the receiver's pdown bench alone
# holds one core for most of its run; each log is printed whole afterwards.
signoff: rtl extract seq-netlist
	@mkdir -p build/logs; status=0; pids=""; \
	for config in $(CONFIGS); do \
	    signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/logs/$$(basename $$config .toml).log; done; \
	echo "Pending list (signoff/pending):"; sed 's/^/  /' signoff/pending; \
	exit $$status

clean:
	rm -rf build
