# grebe-tank

PYTHON ?= python3
KLAYOUT_PYTHON ?= $(PYTHON_EXE)
KIT := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY := $(KIT)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
export TMPDIR := /tmp

RTL := rtl/wake_seq.sv
COSIM := build/rtl/wake_seq
NETLIST := build/rtl/wake_seq.spice

.PHONY: all logic layout model flow sweeps wake sim plots test pytest signoff crossings clean

all: logic model wake

logic: $(COSIM) $(NETLIST)

# draw the core and the trim bank
layout: build/layout/osc_loop.gds build/layout/trim_bank.gds

# The kit's PCell library writes its preprocessed modules into the temporary folder and
# deletes them; a folder of each build's own keeps two builds from deleting each other's.
build/layout/%.gds: layout/%.py layout/common.py
	@mkdir -p $(@D)/tmp_$*
	TMPDIR=$(CURDIR)/$(@D)/tmp_$* $(KLAYOUT_PYTHON) layout/$*.py

# compile the core's Verilog-A model for ngspice
model: build/model/grebe_core.osdi

build/model/grebe_core.osdi: model/grebe_core.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# the sequencer through the kit's OpenROAD flow, slow and fast corners
flow:
	bash flow/run.sh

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
wake sim: logic layout model
	signoff sim signoff/grebe_tank.toml $(BENCH) --corner $(CORNER) --samples 0 --out build/sim/$(BENCH)

# datasheet plots from the last sign-off run
# the model's supply and temperature curves at each corner, from the last sign-off run's fitted cards
sweeps: model
	$(PYTHON) -m grebe.sweeps build/signoff/grebe_tank/spec/model doc/model_sweeps.csv
	$(PYTHON) scripts/plot_sweeps.py doc/model_sweeps.csv doc/model_sweeps.png

plots: layout
	$(KLAYOUT_PYTHON) scripts/plot_layout.py build/layout/osc_loop.gds doc/osc_loop_layout.png
	$(KLAYOUT_PYTHON) scripts/plot_layout.py build/layout/trim_bank.gds doc/trim_bank_layout.png
	$(PYTHON) scripts/plot_pvt.py build/signoff/grebe_tank doc/freq_swing_pvt.png
	$(PYTHON) scripts/plot_wake.py build/signoff/grebe_tank/spec/wake/tt/wake.raw doc/wake_tt.png \
		"Wake bench at tt (extracted core): release, fast start, DET, READY and CLK_OUT"
	$(PYTHON) scripts/trim_codes.py build/signoff/grebe_tank doc/trim_codes.csv doc/trim_codes.rst doc/trim_codes.png

test: logic model pytest signoff

pytest: model
	$(PYTHON) -m pytest -v tests

signoff: logic layout model
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

# each block's shortest bench at the crossings of the ranges, outside CI
crossings: logic layout
	crossings/run.sh

clean:
	rm -rf build
