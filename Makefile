# grebe-tank

PYTHON ?= python3
KIT := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(KIT)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CONFIGS := $(wildcard signoff/*.toml)
CORNER ?= tt
export TMPDIR := /tmp

RTL := rtl/wake_seq.sv
COSIM := build/rtl/wake_seq
NETLIST := build/rtl/wake_seq.spice

.PHONY: all logic wake sim test pytest signoff clean

all: logic wake

logic: $(COSIM) $(NETLIST)

# compile the sequencer for d_cosim
$(COSIM): $(RTL) rtl/wake_seq_cosim.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ rtl/wake_seq_cosim.sv $(RTL)

# synthesise the sequencer into a SPICE netlist of kit cells
$(NETLIST): $(RTL) rtl/synth.tcl rtl/netlist_spice.py
	@mkdir -p $(@D)
	LIBERTY=$(LIBERTY) yosys -q -c rtl/synth.tcl
	$(PYTHON) rtl/netlist_spice.py build/rtl/wake_seq.json wake_seq $(KIT)/spice/sg13g2_stdcell.spice $@

# one bench at one corner: make sim BENCH=osc CORNER=tt
wake: BENCH = wake
wake sim: logic
	signoff sim signoff/grebe_tank.toml $(BENCH) --corner $(CORNER) --out build/sim/$(BENCH)

test: logic pytest signoff

pytest:
	$(PYTHON) -m pytest -v tests

signoff: logic
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
