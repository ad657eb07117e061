# ----------------------------------------------------------------------------
# Makefile  builds, tests and signs off agorom
# ----------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
export PDK_ROOT
TMPDIR   ?= /tmp
export TMPDIR

TCLSH    ?= tclsh
YOSYS    ?= yosys
SIGNOFF  ?= signoff

GENERATED = spice/agorom_col0.spice spice/agorom_array.spice
SEQUENCER = build/spice/agorom_seq.spice

.PHONY: all array array-check seq layout layout-png read seq-quick crossings check signoff clean

WAKE_TT   = build/signoff/agorom.sim.wake/spec/wake/tt

all: array seq read

# ---- ROM columns -----------------------------------------------------------
array: $(GENERATED)

$(GENERATED) &: rom/code.hex scripts/gen_array.tcl scripts/rom.tcl
	$(TCLSH) scripts/gen_array.tcl

# the committed columns equal a fresh run of their generator
array-check:
	mkdir -p build/array
	$(TCLSH) scripts/gen_array.tcl rom/code.hex build/array
	cmp build/array/agorom_col0.spice spice/agorom_col0.spice
	cmp build/array/agorom_array.spice spice/agorom_array.spice

# ---- sequencer -------------------------------------------------------------
SEQ_FLOW    = build/flow
SEQ_NETLIST = $(SEQ_FLOW)/agorom_seq.v
SEQ_INPUTS  = rtl/agorom_seq.sv flow/config.mk flow/agorom_seq.sdc flow/seq_flow.tcl
KIT_VERILOG = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

seq: $(SEQUENCER)

# synthesis to a routed block in ORFS, then every placed cell as SPICE
$(SEQ_NETLIST): $(SEQ_INPUTS)
	$(TCLSH) flow/seq_flow.tcl $(SEQ_FLOW)

$(SEQUENCER): $(SEQ_NETLIST) rtl/agorom_seq.sv scripts/verilog2spice.tcl
	mkdir -p build/spice
	$(TCLSH) scripts/verilog2spice.tcl $(SEQ_NETLIST) rtl/agorom_seq.sv $@

# quick Icarus check of the RTL and of the routed netlist
seq-quick: $(SEQ_NETLIST)
	mkdir -p build/seq_quick
	for source in rtl/agorom_seq.sv $(SEQ_NETLIST); do \
	    iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s seq_quick_tb -o build/seq_quick/run.vvp \
	        tests/cases/seq_quick_tb.sv $$source \
	        $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v || exit 1; \
	    vvp -n build/seq_quick/run.vvp | tee build/seq_quick/run.log; \
	    grep -q '^failures = 0$$' build/seq_quick/run.log || exit 1; \
	    grep -q '^unknown_outputs = 0$$' build/seq_quick/run.log || exit 1; \
	done

# ---- drawn column ----------------------------------------------------------
MAGIC    ?= magic
MAGICRC   = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE ?= python3

layout: build/layout/agorom_col0.gds

build/layout/agorom_col0.gds: layout/agorom_col0.tcl rom/code.hex scripts/rom.tcl
	mkdir -p build/layout
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/agorom_col0.tcl < /dev/null > build/layout/magic.log 2>&1 \
	    || { tail -20 build/layout/magic.log; exit 1; }
	test -s $@ || { tail -20 build/layout/magic.log; exit 1; }

# small picture of the column for the datasheet
layout-png: build/layout/agorom_col0.gds
	$(PYTHON_EXE) scripts/layout_png.py $< doc/agorom_col0.png

# ---- wake and read at tt ---------------------------------------------------
read: array seq layout
	$(SIGNOFF) sim signoff/agorom.toml wake --corner tt
	$(TCLSH) benches/wake_check.tcl -words $(WAKE_TT)/wake.dat

# ---- crossings, outside CI ---------------------------------------------------
crossings: array seq layout
	$(TCLSH) scripts/crossings.tcl

# ---- tests and sign-off ----------------------------------------------------
check: array-check seq seq-quick layout
	$(TCLSH) tests/run.tcl
	$(MAKE) --no-print-directory signoff

# Both configurations run even when the first fails, and either failing
# fails the target.
signoff: array seq layout
	status=0; \
	$(SIGNOFF) run signoff/column.toml || status=1; \
	$(SIGNOFF) run signoff/agorom.toml || status=1; \
	exit $$status

clean:
	rm -rf build
